* Flip bench noise sources

* Carry the precharge switches' noise on the rails
* A trrandom source keeps its last value into the next transient's operating point. Each
* rail's noise is therefore held off at time zero, so that every decision starts its precharge
* settled at its level. It is also held off once CLK stands within 0.1 V of VDD, when the
* switches whose channel noise it stands for are off. All four sources share one grid of nt,
* since breakpoints a hair apart cost about 20 timepoints each or stop the run.
Vrail_a rail_a 0 dc 0 trrandom(2 {nt} 0 {voltage_noise})
Vrail_b rail_b 0 dc 0 trrandom(2 {nt} 0 {voltage_noise})
Brail_a PREA level_a V = time > 0 ? v(rail_a) * 0.5 * (1 - tanh((v(clk) - {vdd - 0.1}) / 20m)) : 0
Brail_b PREB level_b V = time > 0 ? v(rail_b) * 0.5 * (1 - tanh((v(clk) - {vdd - 0.1}) / 20m)) : 0

* Inject the channel noise of the regenerating pairs while CLK is high
Vsource_a source_a 0 dc 0 trrandom(2 {nt} 0 {current_noise})
Vsource_b source_b 0 dc 0 trrandom(2 {nt} 0 {current_noise})
Bnoise_a 0 A I = v(source_a) * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))
Bnoise_b 0 B I = v(source_b) * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))
