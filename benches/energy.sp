* Energy bench

* Set the clock and the input
* 16 cycles of 62.5 ns at 16 MHz. CLK is high for 4 ns at half swing from 1 ns into each
* cycle, with edges of 25 ps. PREA - PREB is +din in even cycles and -din in odd ones,
* changing halfway through the precharge. The control block repeats period, lead, pulse
* and edge.
.param period=62.5n lead=1n pulse=4n edge=25p din=1m tinput=1n

* Set the maximum step, 10 ps in CI
* A 21 ps step read up to 0.9 % below a 2 ps run, and 10 ps reads within 0.2 % of it at every
* corner (make energy-step).
.param max_step=10p
.csparam max_step={max_step}

* Alternate the input without breakpoints
* Over 16 cycles, PULSE edges on the rails beside the clock's stopped ngspice with
* "Timestep too small" at some clock edges, so the rails follow a smooth function of time.
.func input_phase() {time - floor(time / (2 * period)) * 2 * period}
.func input_sign() {1 - tanh((input_phase() - period / 2) / tinput) + tanh((input_phase() - 3 * period / 2) / tinput)}

* Supply the latch
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Bprea PREA 0 V = {vdd} + {din} / 2 * input_sign()
Bpreb PREB 0 V = {vdd} - {din} / 2 * input_sign()
Vclk CLK 0 PULSE(0 {vdd} {lead - edge / 2} {edge} {edge} {pulse - edge} {period})

* Split the clock's flat phases with breakpoints at odd femtoseconds
* Equal steps of 2 or 10 ps through a flat phase landed attoseconds short of the next clock
* corner, and ngspice stopped on the step to it with "Timestep too small". These corners lie 25 fs
* off the clock's 50 fs grid, which leaves at least 25 fs before every corner at any step in
* whole 0.1 ps.
.param break_high=3.000025n break_low=30.000025n break_ramp=0.5p
Vbreaks breaks 0 PULSE(0 1 {break_high} {break_ramp} {break_ramp} {break_low - break_high - break_ramp} {period})

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs alike
Cqa QA 0 5f
Cqb QB 0 5f

.control
set numdgt=6
let cycles = 16
let stop = 62.5n * cycles

* Simulate 16 cycles
tran 10p $&stop 0 $&max_step

* Integrate the power from VDD and the precharge rails over whole cycles
let p_vdd = -v(vdd) * i(vsupply)
let p_pre = -v(prea) * i(bprea) - v(preb) * i(bpreb)
meas tran e_vdd integ p_vdd from=0 to=$&stop
meas tran e_pre integ p_pre from=0 to=$&stop

* Integrate the charge into CLK from the start of each rising edge to the start of its fall
* The clock's driver draws this charge from VDD, so it costs the charge times VDD.
let phase = time - floor(time / 62.5n) * 62.5n
let high = (phase ge 0.9875n) and (phase lt 4.9875n)
let i_clk_high = -i(vclk) * high
meas tran q_clk integ i_clk_high from=0 to=$&stop

* Print the energy per decision and its parts, in fJ
let energy_vdd_fj = e_vdd / cycles * 1e15
let energy_pre_fj = e_pre / cycles * 1e15
let energy_clk_fj = q_clk * v(vdd)[0] / cycles * 1e15
let energy_fj = energy_vdd_fj + energy_pre_fj + energy_clk_fj
print energy_vdd_fj
print energy_pre_fj
print energy_clk_fj
print energy_fj
.endc
