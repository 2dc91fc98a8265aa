* Flip bench growth weight

* Release two copies with opposite inputs
* The difference of their A - B cancels the cell's own offset and leaves the growth g(t)
* of a small input, with g = 1 at release. A current injected at time s counts at the
* release as 1 / g(s) of itself, so the weight W, the integral of 1 / g^2, scales the
* variance of a noise current.
.param lead=0.45n edge=24p nt=8p input=0.5m
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {lead + nt / 2} {edge} {edge} 10n 20n)
Vprea_plus prea_plus 0 {vdd + input / 2}
Vpreb_plus preb_plus 0 {vdd - input / 2}
Vprea_minus prea_minus 0 {vdd - input / 2}
Vpreb_minus preb_minus 0 {vdd + input / 2}
xplus VDD VSS CLK prea_plus preb_plus a_plus b_plus qa_plus qb_plus latch
xminus VDD VSS CLK prea_minus preb_minus a_minus b_minus qa_minus qb_minus latch

* Load each QA alone with the counter's input and wiring
Cqa_plus qa_plus 0 10f
Cqa_minus qa_minus 0 10f

.control
set numdgt=6
save v(a_plus) v(b_plus) v(a_minus) v(b_minus) v(clk)
tran 1p 1.4n 0 1p

* Weigh from the release until the growth passes 1000
* A constant current switched on at release counts as the integral of 1 / g.
let growth = (v(a_plus) - v(b_plus) - v(a_minus) + v(b_minus)) / (2 * 0.5m)
let inverse = 1 / growth
let inverse_square = inverse * inverse
meas tran release when v(clk)=0.6 rise=1
meas tran grown when growth=1000 rise=1
meas tran weight integ inverse_square from=release to=grown
meas tran integral integ inverse from=release to=grown
let growth_weight_ps = weight * 1e12
let growth_integral_ps = integral * 1e12
print growth_weight_ps growth_integral_ps
.endc
