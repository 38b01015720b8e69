* Netlist for VEE on default
* the resistors of em_VEE.rpt

* Resistive network
R0 Node_Metal4_10000_5000 Node_Metal4_10000_10000 R=1.250000e-01
R1 Node_Metal1_10000_0 Node_Metal2_10000_0 R=1.333333e+00

* Sinks
* Sink for x1/VEE
I0 ITermNode_Metal1_10000_0 0 DC 2.000e-03

* Sources
V0 Node_Metal4_10000_10000 0 DC 0.000000

* Footer
.OPTION NUMDGT=6
.OP
.END
