* Trip voltage of the latch and threshold of its PMOS pair

* Set the PMOS finger and its bias
* The threshold is read at |Vds| = VDD/2, where the pair sits during regeneration.
.param pmos_w=1.1u pmos_l=0.13u

Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd}
Vclk CLK 0 {vdd}

* Tie A to B, so that both inverters settle at their trip voltage
xdut VDD VSS CLK PREA PREB A B QA QB latch
Vtie A B 0
Cqa QA 0 5f
Cqb QB 0 5f

* Bias one PMOS finger of the pair alone
Vsource ps 0 {vdd}
Vgate pg 0 {vdd - 0.4}
Vdrain pd 0 {vdd / 2}
xprobe pd pg ps ps sg13_lv_pmos w={pmos_w} l={pmos_l} ng=1

.control
op
let trip_v = v(a)
let pmos_vth_v = abs(@n.xprobe.nsg13_lv_pmos[vth])
print trip_v pmos_vth_v
.endc
