* Systematic offset of the common-centroid pair

* Set the bias
* Both devices see 0.7 V on the gate, 0.6 V on the drain and grounded sources,
* each through its own source so that its current can be read. The control block
* steps the gates to 0.701 V, and it cannot read parameters, so the values stand as numbers.
Vgate_a ga 0 0.7
Vgate_b gb 0 0.7
Vdrain_a da 0 0.6
Vdrain_b db 0 0.6
Vsource_a sa 0 0
Vsource_b sb 0 0
Vbulk b 0 0

xdut ga da sa gb db sb b tc_centroid_pair_middle

.control
op
let current_a = -i(vdrain_a)
let current_b = -i(vdrain_b)

* Read each device's gm from a gate step
* The second operating point opens a plot of its own, op2, so the first one's vectors are named through op1.
alter vgate_a dc = 0.701
alter vgate_b dc = 0.701
op
let current_a = op1.current_a
let current_b = op1.current_b
let gm_a = (-i(vdrain_a) - current_a) / 1m
let gm_b = (-i(vdrain_b) - current_b) / 1m

* Refer the current difference to the gates
* A positive figure means A conducts more, as if its gate stood higher by that much.
let systematic_mv = (current_a - current_b) / ((gm_a + gm_b) / 2) * 1e3
let current_a_ua = current_a * 1e6
let current_b_ua = current_b * 1e6
print current_a_ua current_b_ua systematic_mv
.endc
