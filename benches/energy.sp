* Energy bench

* Set the clock and the input
* 16 cycles of 62.5 ns at 16 MHz. CLK is high for 4 ns at half swing from 1 ns into each
* cycle, with edges of 25 ps. PREA - PREB is +din in even cycles and -din in odd ones,
* changing halfway through the precharge. The control block repeats period, lead, pulse
* and edge.
.param period=62.5n lead=1n pulse=4n edge=25p din=1m tinput=1n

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

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs alike
Cqa QA 0 5f
Cqb QB 0 5f

.control
* Simulate 16 cycles at 21 ps maximum step
* At 10 ps ngspice stopped with "Timestep too small" at a clock edge. 20, 21 and 23 ps ran
* at all five corners, and 21 ps agreed within 0.1 % at tt with a 5 ps run of a smooth clock.
set numdgt=6
let cycles = 16
let stop = 62.5n * cycles
tran 10p $&stop 0 21p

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
