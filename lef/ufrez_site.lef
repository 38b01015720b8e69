VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ufrez_cml
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 30.24 ;
END ufrez_cml

END LIBRARY
