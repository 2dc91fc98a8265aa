* Flip-probability bench

* Size the noise and the timing
* nt is a fifth of the corner's tau. Each noise source is a Gaussian trrandom value held for
* nt, which has the density of a trnoise source of the same rms and repeats with its seed,
* while trnoise draws anew in every ngspice run. The clock rises half an nt off the sources'
* breakpoints, since a clock corner on one of them stops ngspice with "Timestep too small".
* The window turns the node current sources on while CLK is high.
.param nt=8p lead=0.45n edge=24p
.param voltage_noise=0 current_noise=0 window_width=50m
.param level=0

* Fix the noise seed
.option seed=1

* Supply the latch with noisy precharge rails
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vlevel_a level_a 0 {vdd + level / 2}
Vlevel_b level_b 0 {vdd - level / 2}
Vclk CLK 0 PULSE(0 {vdd} {lead + nt / 2} {edge} {edge} 10n 20n)
xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load QA alone with the counter's input and wiring
Cqa QA 0 10f

* Add the rail and node noise sources
.include flip_sources.inc

* Sense the node difference for the early stop
Bdecision decision 0 V = (v(a) - v(b)) / {vdd}

* Switch a differential current on at release for the sensor axis
* Vsensor's value in V is the current dI in A, half into A and half out of B while CLK is high.
Vsensor sensor 0 dc 0
Bsensor_a 0 A I = v(sensor) / 2 * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))
Bsensor_b B 0 I = v(sensor) / 2 * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))

.control
set numdgt=12
save v(a) v(b) v(qa) v(qb) v(prea) v(preb) v(decision)

* Run the decisions that flip.py writes into flip_cycles.inc
.include flip_cycles.inc
.endc
