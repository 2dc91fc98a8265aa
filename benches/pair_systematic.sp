* Systematic offset of the common-centroid pair

* Use the pair as a differential pair
* An ideal 100 uA tail feeds the joined sources, and equal 4 kOhm loads from VDD feed
* the drains. The gates sit at 0.7 V common mode, A at +vd/2 and B at -vd/2.
Vsupply vdd 0 {vdd}
Vbulk b 0 0
Itail tail 0 100u
Rload_a vdd da 4k
Rload_b vdd db 4k
Vcommon cm 0 0.7
Vd vd 0 0
Egate_a ga cm vd 0 0.5
Egate_b gb cm vd 0 -0.5

xdut ga da tail gb db tail b tc_centroid_pair_middle

.control

* Search 5 mV either side in 24 halvings
* The vectors live in the constant plot, which destroy all keeps between operating points.
let span = 5m
let steps = 24

* Read the outputs at both window ends
* Each sign goes to a shell variable before destroy all, which removes the operating point's plot.
let lo = -span
let hi = span
set level = $&lo
alter vd dc = $level
op
set low_sign = -1
if v(da) > v(db)
  set low_sign = 1
end
destroy all
set level = $&hi
alter vd dc = $level
op
set high_sign = -1
if v(da) > v(db)
  set high_sign = 1
end
destroy all

* Bisect only between opposite signs
if $low_sign > 0
  if $high_sign < 0
    repeat $&steps
      let mid = (lo + hi) / 2
      set level = $&mid
      alter vd dc = $level
      op
      set sign = -1
      if v(da) > v(db)
        set sign = 1
      end
      destroy all
      if $sign > 0
        let lo = mid
      else
        let hi = mid
      end
    end
    let systematic_mv = (lo + hi) / 2 * 1e3
    print systematic_mv
  end
end
.endc
