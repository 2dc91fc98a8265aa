* Synthetic regeneration waveform

* Shape the waveform
* V(A) - V(B) = sign * (min(v0 * exp(t / tau0), vcap) - excursion * g(t)), where g is a
* unit Gaussian at 60 ps that models an early swing the other way. The common mode
* settles from cm_final + cm_step towards cm_final with time constant cm_tau.
.param tau0=45p v0=1e-4 vcap=1 sign=1 excursion=0
.param cm_final=0.47 cm_step=0.5 cm_tau=100p

* Drive the two nodes
Bdiff diff 0 V = {sign} * (min({v0} * exp(time / {tau0}), {vcap}) - {excursion} * exp(-((time - 60p) / 15p)^2))
Bcommon common 0 V = {cm_final} + {cm_step} * exp(-time / {cm_tau})
Ba a 0 V = v(common) + v(diff) / 2
Bb b 0 V = v(common) - v(diff) / 2

* Measure as the regen bench does
.control
tran 1p 600p 0 1p
.include ../../benches/regen_window.inc
.endc
