* Behavioural latch for the load shift bench

* Decide at once
* QA is high when PREA - PREB exceeds latch_offset and QB is its complement. Within
* latch_deadband of the offset both sit at half the supply, which stands for no decision.
.param latch_offset=0 latch_deadband=0
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Bqa QA VSS V = V(VDD) * (V(PREA) - V(PREB) - latch_offset > latch_deadband ? 1 : (V(PREA) - V(PREB) - latch_offset < -latch_deadband ? 0 : 0.5))
Bqb QB VSS V = V(VDD) - V(QA)
Ra A VSS 1meg
Rb B VSS 1meg
.ends
