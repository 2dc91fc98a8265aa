* Regeneration waveform for the hand model comparison

* Set the input, the sensor current and the bench capacitors
* PREA - PREB = dvin. The current di is drawn from A from the release on, as
* the thesis gates its sensor off during precharge. ca and cb unbalance the nodes.
.param dvin=1e-3 di=0 ca=0 cb=0

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd - dvin}

* Release after 200 ps of precharge
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load the outputs alike, as the regeneration bench does
Cqa QA 0 5f
Cqb QB 0 5f

* Draw the sensor current with the clock edge
Isense A 0 PWL(0 0 200p 0 225p {di})

* Add the bench capacitors
Cxa A 0 {ca}
Cxb B 0 {cb}

.control
tran 1p 1.5n 0 1p
wrdata hand_model.txt v(a) v(b)
.endc
