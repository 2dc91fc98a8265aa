* Operating point of the balanced pair

* Bias the pair as the offset bench does, with no input
* The planted copy's device A reports its gm and gds there.
Vsupply vdd 0 {vdd}
Vbulk b 0 0
Itail tail 0 100u
Rload_a vdd da 4k
Rload_b vdd db 4k
Vgate_a ga 0 0.7
Vgate_b gb 0 0.7

xdut ga da tail gb db tail b tc_centroid_pair_middle

.control
op
let gm_a = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gds_a = @n.xdut.xm1.nsg13_lv_nmos[gds]
print gm_a gds_a
.endc
