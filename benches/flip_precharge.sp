* Flip bench precharge noise and capacitance

* Hold the latch in precharge
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 dc {vdd} ac 1
Vpreb PREB 0 {vdd}
Vclk CLK 0 0
xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load QA with the counter's input and wiring
Cqa QA 0 10f

* Drive between the nodes, then into A alone
Idrive A B dc 0 ac 1
Idrive_a 0 A dc 0 ac 0

.control
set numdgt=6
op

* Read the capacitance between A and B at 100 MHz
* 100 MHz lies well below the nodes' corner, where the admittance is that of lumped
* capacitors across the precharge switches. Idrive draws its current out of A, so the
* admittance is -1 / v(a, b).
ac lin 1 100meg 100meg
let capacitance_ff = -imag(1 / (v(a) - v(b))) / (2 * pi * 1e8) * 1e15
print capacitance_ff

* Read the precharge switch's conductance at A
alter @idrive[acmag] = 0
alter @idrive_a[acmag] = 1
ac lin 1 100meg 100meg
let conductance_us = real(1 / v(a)) * 1e6
print conductance_us

* Refer the noise at A to PREA at 100 MHz
noise v(a) vprea lin 1 100meg 100meg
let voltage_density = inoise_spectrum
print voltage_density
.endc
