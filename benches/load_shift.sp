* Load shift bench

* Set the input and the load
* PREA - PREB = d + dfine, plus dplant when QA is loaded, so that a test can plant a known shift.
.param d=0 dfine=0 loaded=0 cload=10f dplant=0

* Tighten the solver's tolerances
* The solver's error, not the search's 10 nV resolution, limits the figure, so the tolerances are tighter than the defaults.
.option reltol=1e-4 abstol=1e-14 vntol=1e-7

* Supply the latch
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd + (d + dfine + loaded * dplant) / 2}
Vpreb PREB 0 {vdd - (d + dfine + loaded * dplant) / 2}

* Release after 2 ns of precharge
Vclk CLK 0 PULSE(0 {vdd} 2n 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load QA alone
* The counter reads only QA. A capacitor of 1e-21 F stands for no load.
Cqa QA 0 {loaded * cload + 1e-21}

.control
* Set the window, the step count, the decision time and step, and the printed digits
let span = 5m
let steps = 20
let decide_stop = 6.025n
let decide_step = 2p
set numdgt=10

* Search with QA loaded, then with neither output loaded
foreach qa_loaded 1 0
  alterparam loaded = $qa_loaded

  .include bisect.inc
  echo qa_loaded $qa_loaded gives winners $low_end and $high_end at the window ends

  * Print the offset of a complete search
  if $found > 0
    let offset_mv = (lo + hi) / 2 * 1000
    if $qa_loaded > 0
      let offset_loaded_mv = offset_mv
      print offset_loaded_mv
      set have_loaded = 1
    else
      let offset_unloaded_mv = offset_mv
      print offset_unloaded_mv
      set have_unloaded = 1
    end
  end
end

* Print the shift of two complete searches
if $?have_loaded
  if $?have_unloaded
    let load_shift_mv = offset_loaded_mv - offset_unloaded_mv
    print load_shift_mv
  end
end
.endc
