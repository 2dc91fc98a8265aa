* Ratio error of the mirror array

* Feed the reference and hold every output at its drain voltage
* The middle test cell mirrors 1:1:2:4, so the outputs should carry 1, 2 and 4 times
* the reference. Each output's current is read through a 0 V source.
.param reference=20u

Iref 0 d0 {reference}
Vbulk b 0 0
Vsource s 0 0
Ehold1 h1 0 d0 0 1
Ehold2 h2 0 d0 0 1
Ehold3 h3 0 d0 0 1
Vsense1 h1 d1 0
Vsense2 h2 d2 0
Vsense3 h3 d3 0

xdut d0 d1 d2 d3 s b tc_mirror_array_middle

.control
op

* Form each output's error against its ratio, in per cent
* The reference current is 20 uA, as the parameter above sets it.
let error_1_pct = (i(vsense1) / (1 * 20u) - 1) * 100
let error_2_pct = (i(vsense2) / (2 * 20u) - 1) * 100
let error_3_pct = (i(vsense3) / (4 * 20u) - 1) * 100
print error_1_pct error_2_pct error_3_pct

* Keep the error of largest size, with its sign
let ratio_error_pct = error_1_pct
if abs(error_2_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_2_pct
end
if abs(error_3_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_3_pct
end
print ratio_error_pct
.endc
