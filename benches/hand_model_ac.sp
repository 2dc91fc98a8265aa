* Node capacitance and gain of the latch at its trip voltage

* Set the bias and the probe frequency
* The nodes sit at the trip voltage with the pair enabled and the precharge
* switches off. The probe drives A and B in antiphase, as regeneration does.
.param trip=0.6 frequency=4.5e9 ca=0 cb=0

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd}
Vclk CLK 0 {vdd}

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load the outputs and nodes as the transient bench does
Cqa QA 0 5f
Cqb QB 0 5f
Cxa A 0 {ca}
Cxb B 0 {cb}

* Drive the nodes in antiphase
Va A 0 DC {trip} AC 0.5
Vb B 0 DC {trip} AC 0.5 180

.ac lin 1 {frequency} {frequency}

.control
run

* Read each node's differential capacitance and gain
* The source current of A is j w (C_A to ground + 2 C_AB) / 2 for a 0.5 V
* drive, and its real part is (H1 - g0) / 2, so both double.
let omega = 2 * pi * frequency
let node_a_ff = real(-2 * imag(i(va)) / omega * 1e15)
let node_b_ff = real(2 * imag(i(vb)) / omega * 1e15)
let gain_a_ms = real(2 * real(i(va)) * 1e3)
let gain_b_ms = real(-2 * real(i(vb)) * 1e3)
print node_a_ff node_b_ff gain_a_ms gain_b_ms
.endc
