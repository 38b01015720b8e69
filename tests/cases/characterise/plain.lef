MACRO known_term
  CLASS CORE ;
  SIZE 20.160 BY 30.240 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
  END A
  PIN A_N
    DIRECTION INOUT ;
    USE SIGNAL ;
  END A_N
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
  END VCC
  PIN VEE
    DIRECTION INOUT ;
  END VEE
END known_term
