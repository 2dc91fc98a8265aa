* Switching threshold of one inverter

* Set the inverter's devices
* The sweep runs to 1.2 V, since a control block cannot read the vdd parameter.
.param n_width=0.3u n_length=0.13u p_width=0.3u p_length=0.13u

Vsupply vdd 0 {vdd}
Vin in 0 0
xn out in 0 0 sg13_lv_nmos w={n_width} l={n_length} ng=1
xp out in vdd vdd sg13_lv_pmos w={p_width} l={p_length} ng=1

.control
dc vin 0 1.2 1m

* Find where the output equals the input
let difference = v(out) - v(in)
meas dc threshold when difference=0
let threshold_v = threshold
print threshold_v
.endc
