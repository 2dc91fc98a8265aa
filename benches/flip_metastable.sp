* Flip bench metastable noise and capacitance

* Hold the latch at its metastable point
* CLK is high, and a noiseless 1 S conductance between A and B holds both nodes at the
* trip voltage. It adds to the real part of the admittance between them only.
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd}
Vclk CLK 0 {vdd}
xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load QA with the counter's input and wiring
Cqa QA 0 10f

* Tie the nodes and drive between them
Gtie A B A B 1
Idrive A B dc 0 ac 1

.control
set numdgt=6
op
let trip_v = v(a)
print trip_v

* Read the capacitance between A and B at 1 GHz
* Idrive draws its current out of A, so the admittance is -1 / v(a, b).
ac lin 1 1g 1g
let capacitance_ff = -imag(1 / (v(a) - v(b))) / (2 * pi * 1e9) * 1e15
print capacitance_ff

* Refer the noise to a current between A and B at 1 GHz, above the flicker corner
noise v(a, b) idrive lin 1 1g 1g
let current_density = inoise_spectrum
print current_density
.endc
