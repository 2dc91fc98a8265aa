* Known currents for the energy split

* Hold the latch's nodes still
* Sources hold A, B, F, NA and NB, so every device from VDD carries a steady current that the clock does
* not move. At A the PMOS pair conducts less than the NMOS pair, and at B more. Some devices are
* drawn with drain and source swapped, as the extracted netlist draws them.
.subckt latch VDD VSS CLK PREA PREB A B QA QB
Vhold_a A VSS 0.45
Vhold_b B VSS 0.75
Vhold_f F VSS 0.02
Vhold_na NA VSS 0.6
Vhold_nb NB VSS 0.55
XP1 A B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2 VDD A B VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN1 A B F VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 F A B VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF F CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPA A CLK PREA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPB PREB CLK B VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPA1 NA A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA1 NA A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPA2 QA NA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNA2 QA NA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPB1 VDD B NB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNB1 NB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPB2 QB NB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNB2 VSS NB QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD2 F F F VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
