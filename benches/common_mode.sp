* Lowest common mode of the latch during regeneration

* Set a small input
* The common mode is lowest while the nodes regenerate, before |A - B| reaches 100 mV.
.param dvin=1e-4

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd - dvin}
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch
Cqa QA 0 5f
Cqb QB 0 5f

.control
tran 1p 1.5n 0 1p

* Find the common mode's minimum before the decision
let difference = abs(v(a) - v(b))
let common = (v(a) + v(b)) / 2
meas tran decided when difference=0.1 rise=last
meas tran common_low min common from=0.25n to=decided
let common_low_v = common_low
print common_low_v
.endc
