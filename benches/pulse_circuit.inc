* Pulse generator and its load

* Clock the cell at 16 MHz
* Edges of 0.5 ns, the first rising edge 5 ns in, high for half the period.
.param period=62.5n edge=0.5n first=5n
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vck CK 0 PULSE(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})

xdut VDD VSS CK EN CLK STB pulse_gen

* Load CLK with four latches and 10 fF of wiring
* The latches have a supply of their own, so that Vsupply feeds the pulse generator alone.
* PREB sits 10 mV under PREA, so that every decision is quick and alike.
Vlatch VDDL 0 {vdd}
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd - 0.01}
xload1 VDDL VSS CLK PREA PREB A1 B1 QA1 QB1 latch
xload2 VDDL VSS CLK PREA PREB A2 B2 QA2 QB2 latch
xload3 VDDL VSS CLK PREA PREB A3 B3 QA3 QB3 latch
xload4 VDDL VSS CLK PREA PREB A4 B4 QA4 QB4 latch
Cwiring CLK 0 10f

* Load STB with the counter's clock input and its wiring
Cstrobe STB 0 5f
