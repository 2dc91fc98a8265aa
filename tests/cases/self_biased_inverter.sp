* Self-biased inverter

* Tie the output to the input
* The operating point then sits at the switching threshold, a second route to it.
.param n_width=0.3u n_length=0.13u p_width=0.3u p_length=0.13u

Vsupply vdd 0 {vdd}
xn io io 0 0 sg13_lv_nmos w={n_width} l={n_length} ng=1
xp io io vdd vdd sg13_lv_pmos w={p_width} l={p_length} ng=1

.control
op
let tied_v = v(io)
print tied_v
.endc
