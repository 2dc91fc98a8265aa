* Linear nodes for the node capacitance bench

* Load A and B with known capacitors
* The bench holds the other node at VDD and sweeps F with the measured one, so A reads
* 10 + 3 = 13 fF and B 25 + 3 = 28 fF; the capacitors to F do not count.
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Ca A VSS 10f
Cb B VSS 25f
Cab A B 3f
Caf A F 4f
Cbf B F 2f
Cf F VSS 1f
Rqa QA VSS 1meg
Rqb QB VSS 1meg
.ends
