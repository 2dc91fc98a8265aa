* Levels of the output chains in one decision

* Set the input
* PREA - PREB = dvin > 0 lets A win, unless a systematic offset outweighs it.
.param dvin=1e-3

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd - dvin}
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 4n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch
Cqa QA 0 5f
Cqb QB 0 5f

.control
tran 2p 3n 0 2p

* Read the winner's chain and the loser's output
* NA is the first stage's output on A's side; the netlist names it xdut.na.
meas tran na_peak max v(xdut.na) from=0.2n to=3n
meas tran qa_low min v(qa) from=0.2n to=3n
meas tran qb_fall when v(qb)=0.6 fall=1
let winner_na_v = na_peak
let winner_qa_v = qa_low
let loser_output_ps = (qb_fall - 0.2125n) * 1e12
print winner_na_v winner_qa_v loser_output_ps
.endc
