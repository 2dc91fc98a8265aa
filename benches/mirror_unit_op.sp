* Operating point of one mirror unit

* Feed one diode-connected unit with the unit current
.param unit_width=1u unit_length=0.5u unit_current=20u

Iunit 0 d {unit_current}
xunit d d 0 0 sg13_lv_nmos w={unit_width} l={unit_length} ng=1

.control
op
let unit_gm = @n.xunit.nsg13_lv_nmos[gm]
let unit_gmb = @n.xunit.nsg13_lv_nmos[gmb]
print unit_gm unit_gmb
.endc
