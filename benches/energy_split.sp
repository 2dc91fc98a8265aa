* Energy split bench

* Run the energy bench
* Its control block runs first, since ngspice runs control blocks in the order they come, and
* prints the bench's own four figures.
.include energy.sp

* Save and sum the device currents
* python -m maglatchlib.energy_split writes this file into the run folder from the latch netlist.
* It saves each device's channel current and orientation, and defines by class the currents
* i_buffers and i_pair from VDD, i_pmos_a, i_pmos_b into each node from the PMOS pair,
* i_nmos_a, i_nmos_b out of each node into the NMOS pair, and i_prea, i_preb from each rail.
.include energy_split_devices.inc

.control
set numdgt=6
let decisions = 16
let stop = 62.5n * decisions
let supply = v(vdd)[0]

* Integrate each part over whole cycles
* The crowbar is the current that passes through both halves of the pair at once, for each node
* the smaller of the PMOS current in and the NMOS current out while both flow that way.
let least_a = (i_pmos_a + i_nmos_a - abs(i_pmos_a - i_nmos_a)) / 2
let least_b = (i_pmos_b + i_nmos_b - abs(i_pmos_b - i_nmos_b)) / 2
let i_crowbar = (least_a + abs(least_a)) / 2 + (least_b + abs(least_b)) / 2
let i_vdd = -i(vsupply)
let p_precharge = v(prea) * i_prea + v(preb) * i_preb
meas tran q_vdd integ i_vdd from=0 to=$&stop
meas tran q_buffers integ i_buffers from=0 to=$&stop
meas tran q_pair integ i_pair from=0 to=$&stop
meas tran q_crowbar integ i_crowbar from=0 to=$&stop
meas tran e_precharge integ p_precharge from=0 to=$&stop

* Integrate the clock's charge in each high phase
let clock_phase = time - floor(time / 62.5n) * 62.5n
let clock_high = (clock_phase ge 0.9875n) and (clock_phase lt 4.9875n)
let i_clock = -i(vclk) * clock_high
meas tran q_clock integ i_clock from=0 to=$&stop

* Read each decision's node levels while CLK is high
* The higher node is the winner, whose lowest level is the common mode of the dip. The lower node
* is the loser, whose lowest level is where its recharge starts.
let node_high = (v(a) + v(b)) / 2 + abs(v(a) - v(b)) / 2
let node_low = (v(a) + v(b)) / 2 - abs(v(a) - v(b)) / 2
let node_difference = v(a) - v(b)
let winner_sum = 0
let loser_sum = 0
let a_wins = 0
let k = 0
while k < decisions
  let from = k * 62.5n + 1n
  let to = k * 62.5n + 5n
  meas tran winner_low min node_high from=$&from to=$&to
  meas tran loser_low min node_low from=$&from to=$&to
  meas tran difference find node_difference at=$&to
  let winner_sum = winner_sum + winner_low
  let loser_sum = loser_sum + loser_low
  let a_wins = a_wins + (difference gt 0)
  let k = k + 1
end

* Print the parts per decision in fJ and the levels in V
let split_vdd_fj = q_vdd * supply / decisions * 1e15
let split_pre_fj = e_precharge / decisions * 1e15
let split_clk_fj = q_clock * supply / decisions * 1e15
let split_fj = split_vdd_fj + split_pre_fj + split_clk_fj
let buffers_fj = q_buffers * supply / decisions * 1e15
let pair_fj = q_pair * supply / decisions * 1e15
let crowbar_fj = q_crowbar * supply / decisions * 1e15
let winner_low_v = winner_sum / decisions
let loser_low_v = loser_sum / decisions
let a_wins_count = a_wins
print split_vdd_fj
print split_pre_fj
print split_clk_fj
print split_fj
print buffers_fj
print pair_fj
print crowbar_fj
print winner_low_v
print loser_low_v
print a_wins_count
.endc
