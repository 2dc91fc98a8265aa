* Linear stand-in for the latch with known node capacitance and gain

* Give each node 20 fF to ground and 5 fF to the other
* In antiphase a node sees 20 + 2 x 5 = 30 fF. Each node draws H1 = 1 mS times
* the other node's voltage and loses g0 = 0.2 mS to ground, so H1 - g0 = 0.8 mS.
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Cag A VSS 20f
Cbg B VSS 20f
Cab A B 5f
Ga A VSS B VSS 1m
Gb B VSS A VSS 1m
Ra A VSS 5k
Rb B VSS 5k
.ends
