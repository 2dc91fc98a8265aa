* Behavioural latch for the offset and load shift benches

* Decide at once
* QA is high when PREA - PREB exceeds latch_offset and QB is its complement. Within
* latch_deadband of the offset both sit at half the supply, which stands for no decision.
* A and B sit at the supply while CLK is low and follow QA and QB while it is high, so that
* a decision read at the nodes comes at the release and agrees with the outputs.
.param latch_offset=0 latch_deadband=0
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Bqa QA VSS V = V(VDD) * (V(PREA) - V(PREB) - latch_offset > latch_deadband ? 1 : (V(PREA) - V(PREB) - latch_offset < -latch_deadband ? 0 : 0.5))
Bqb QB VSS V = V(VDD) - V(QA)
Ba A VSS V = V(CLK) > V(VDD) / 2 ? V(QA) : V(VDD)
Bb B VSS V = V(CLK) > V(VDD) / 2 ? V(QB) : V(VDD)
.ends
