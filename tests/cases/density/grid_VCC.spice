* Netlist for VCC on default
* the resistors of em_VCC.rpt, one of them end for end, and one to a terminal node

* Resistive network
R0 Node_Metal4_2000_5000 Node_Metal4_2000_10000 R=1.250000e-01
R1 Node_Metal4_30000_10000 Node_Metal4_30000_5000 R=1.250000e-01
R2 Node_Metal1_2000_30240 Node_Metal2_2100_30240 R=1.333333e+00
R3 Node_Metal1_5000_30240 Node_Metal1_9000_30240 R=2.142857e-01
R4 Node_Metal1_9000_30240 ITermNode_Metal1_9000_30240 R=1.000000e-03
R5 Node_Metal4_2000_20000 Node_Metal5_2000_20000 R=8.333333e-01

* Sinks
* Sink for x1/VCC
I0 ITermNode_Metal1_9000_30240 0 DC 2.000e-03

* Sources
V0 Node_Metal5_2000_20000 0 DC 3.300000

* Footer
.OPTION NUMDGT=6
.OP
.END
