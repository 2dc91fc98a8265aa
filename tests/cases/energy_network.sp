* Linear network in place of the latch

* Load the rails with known elements
* Per cycle of 62.5 ns, the clock's capacitor costs clock_cap * VDD^2 and each resistor
* VDD^2 / R * 62.5 ns, to within the 1 mV input on PREA and PREB.
.param clock_cap=10f vdd_res=2meg prea_res=4meg preb_res=12meg
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Cclock CLK VSS {clock_cap}
Rvdd VDD VSS {vdd_res}
Rprea PREA VSS {prea_res}
Rpreb PREB VSS {preb_res}

* Give the other ports a path to VSS
* Nothing drives them, so these draw no energy.
Ra A VSS 1meg
Rb B VSS 1meg
Rqa QA VSS 1meg
Rqb QB VSS 1meg
.ends
