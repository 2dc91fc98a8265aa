* Offset bench, full-length search

* Keep the search that the offset rows used up to commit 1fa8dbc
* maglatchlib.offset_compare and tests/test_offset.py hold the offset bench against it.

* Set the input
* PREA - PREB = d + dfine, which the search sets.
.param d=0 dfine=0

* Supply the latch
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd + (d + dfine) / 2}
Vpreb PREB 0 {vdd - (d + dfine) / 2}

* Release after 200 ps of precharge
* Each reset starts from the operating point, which already holds the nodes at their rails.
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs alike
Cqa QA 0 5f
Cqb QB 0 5f

.control
* Search 20 steps within +-300 mV, deciding at the end of a 4 ns evaluation
* A maximum step of 5 ps moved one sample's offset by 3 uV from 2 ps, at half the time.
let span = 300m
let steps = 20
let decide_stop = 4.225n
let decide_step = 5p
set numdgt=10
.include bisect.inc

* Print the offset of a complete search
if $found > 0
  let offset_mv = (lo + hi) / 2 * 1000
  print offset_mv
end
.endc
