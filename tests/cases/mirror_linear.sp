* Linear stand-in for the mirror array

* Load the reference with 10 kOhm and draw each output's current from its voltage
* With 20 uA in, D0 sits at 0.2 V, and output k carries its ratio times 20 uA
* times (1 + error_k / 100).
.param error_1=0 error_2=0 error_3=0
.subckt tc_mirror_array_middle D0 D1 D2 D3 S B
Rreference D0 S 10k
G1 D1 S D0 S {1 * (1 + error_1 / 100) / 10k}
G2 D2 S D0 S {2 * (1 + error_2 / 100) / 10k}
G3 D3 S D0 S {4 * (1 + error_3 / 100) / 10k}
.ends
