* Regeneration time constant bench

* Set the input
* PREA - PREB = dvin, which a systematic offset may outweigh, so either node may win.
.param dvin=1e-4

* Supply the latch
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd - dvin}

* Release after 200 ps of precharge
* The operating point already holds both nodes at their rails, so a short precharge does.
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs alike
* The figure belongs to the cell, so neither node carries the counter's extra load here.
.param cqa=5f cqb=5f
Cqa QA 0 {cqa}
Cqb QB 0 {cqb}

* Simulate at 1 ps maximum step
.control
tran 1p 1.5n 0 1p
.include regen_window.inc
.endc
