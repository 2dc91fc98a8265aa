* Foot junction charge bench

* Ramp F over its swing in the energy bench
* python -m maglatchlib.foot_junction writes foot_junction_dummies.inc into the run folder. For
* each drain or source on F it holds two devices of that device's size, with drain, gate and
* source tied: one on fe with the extracted junction and one on fd with the copy's. Their gates
* are alike, so the difference of the two charges is the junctions' alone.
.param f_low=0 f_high=1
Vf f 0 PWL(0 {f_low} 1u {f_high})
Vextracted f fe 0
Vdrawn f fd 0
.include foot_junction_dummies.inc

.control
set numdgt=8
tran 1n 1u
meas tran q_extracted integ i(vextracted) from=0 to=1u
meas tran q_drawn integ i(vdrawn) from=0 to=1u
let charge_fc = (q_extracted - q_drawn) * 1e15
print charge_fc
.endc
