* Flip bench noise sources

* Carry the precharge switches' noise on the rails
* Each rail source stands between its level node and PREA or PREB.
Vnoise_a PREA level_a dc 0 trrandom(2 {nt} 0 {voltage_noise})
Vnoise_b PREB level_b dc 0 trrandom(2 {nt} 0 {voltage_noise})

* Inject the channel noise of the regenerating pairs while CLK is high
Vsource_a source_a 0 dc 0 trrandom(2 {nt} 0 {current_noise})
Vsource_b source_b 0 dc 0 trrandom(2 {nt} 0 {current_noise})
Bnoise_a 0 A I = v(source_a) * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))
Bnoise_b 0 B I = v(source_b) * 0.5 * (1 + tanh((v(clk) - {vdd / 2}) / {window_width}))
