v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse generator} -300 -560 0 0 0.6 0.6 {}
T {Each rising CK edge gives a CLK pulse of about 4 ns, ended by the rd delay, and an STB rising about 2.4 ns in, set by the rs delay. EN is retimed while CK is low.} -300 -510 0 0 0.3 0.3 {}
T {ports} -300 -420 0 0 0.3 0.3 {}
T {clock buffer} -20 -420 0 0 0.3 0.3 {}
T {EN retiming latch, transparent while CK is low} 440 -420 0 0 0.3 0.3 {}
T {RC delays} 1140 -420 0 0 0.3 0.3 {}
T {threshold inverters} 1560 -420 0 0 0.3 0.3 {}
T {pulse gate, NAND3} 2260 -420 0 0 0.3 0.3 {}
T {CLK driver} 2960 -420 0 0 0.3 0.3 {}
T {strobe gate and driver} 3660 -420 0 0 0.3 0.3 {}
N -20 -180 -40 -180 {lab=CK}
N 20 -210 20 -230 {lab=VDD}
N 20 -150 20 -130 {lab=ckn}
N -20 0 -40 0 {lab=CK}
N 20 -30 20 -50 {lab=ckn}
N 20 30 20 50 {lab=VSS}
N 200 -180 180 -180 {lab=ckn}
N 240 -210 240 -230 {lab=VDD}
N 240 -150 240 -130 {lab=ckb}
N 200 0 180 0 {lab=ckn}
N 240 -30 240 -50 {lab=ckb}
N 240 30 240 50 {lab=VSS}
N 460 -300 440 -300 {lab=EN}
N 500 -330 500 -350 {lab=VDD}
N 500 -270 500 -250 {lab=e1}
N 460 -180 440 -180 {lab=ckb}
N 500 -210 500 -230 {lab=e1}
N 500 -150 500 -130 {lab=enn}
N 460 0 440 0 {lab=ckn}
N 500 -30 500 -50 {lab=enn}
N 500 30 500 50 {lab=e2}
N 460 120 440 120 {lab=EN}
N 500 90 500 70 {lab=e2}
N 500 150 500 170 {lab=VSS}
N 680 -180 660 -180 {lab=enn}
N 720 -210 720 -230 {lab=VDD}
N 720 -150 720 -130 {lab=enr}
N 680 0 660 0 {lab=enn}
N 720 -30 720 -50 {lab=enr}
N 720 30 720 50 {lab=VSS}
N 900 -300 880 -300 {lab=enr}
N 940 -330 940 -350 {lab=VDD}
N 940 -270 940 -250 {lab=f1}
N 900 -180 880 -180 {lab=ckn}
N 940 -210 940 -230 {lab=f1}
N 940 -150 940 -130 {lab=enn}
N 900 0 880 0 {lab=ckb}
N 940 -30 940 -50 {lab=enn}
N 940 30 940 50 {lab=f2}
N 900 120 880 120 {lab=enr}
N 940 90 940 70 {lab=f2}
N 940 150 940 170 {lab=VSS}
N 1180 -210 1180 -230 {lab=ckb}
N 1180 -150 1180 -130 {lab=rd}
N 1180 -30 1180 -50 {lab=rd}
N 1180 30 1180 50 {lab=VSS}
N 1340 -210 1340 -230 {lab=ckb}
N 1340 -150 1340 -130 {lab=rs}
N 1340 -30 1340 -50 {lab=rs}
N 1340 30 1340 50 {lab=VSS}
N 1580 -180 1560 -180 {lab=rd}
N 1620 -210 1620 -230 {lab=VDD}
N 1620 -150 1620 -130 {lab=ddn}
N 1580 0 1560 0 {lab=rd}
N 1620 -30 1620 -50 {lab=ddn}
N 1620 30 1620 50 {lab=VSS}
N 1800 -180 1780 -180 {lab=rs}
N 1840 -210 1840 -230 {lab=VDD}
N 1840 -150 1840 -130 {lab=dsn}
N 1800 0 1780 0 {lab=rs}
N 1840 -30 1840 -50 {lab=dsn}
N 1840 30 1840 50 {lab=VSS}
N 2020 -180 2000 -180 {lab=dsn}
N 2060 -210 2060 -230 {lab=VDD}
N 2060 -150 2060 -130 {lab=ds}
N 2020 0 2000 0 {lab=dsn}
N 2060 -30 2060 -50 {lab=ds}
N 2060 30 2060 50 {lab=VSS}
N 2280 -180 2260 -180 {lab=ckb}
N 2320 -210 2320 -230 {lab=VDD}
N 2320 -150 2320 -130 {lab=pn}
N 2500 -180 2480 -180 {lab=ddn}
N 2540 -210 2540 -230 {lab=VDD}
N 2540 -150 2540 -130 {lab=pn}
N 2720 -180 2700 -180 {lab=enr}
N 2760 -210 2760 -230 {lab=VDD}
N 2760 -150 2760 -130 {lab=pn}
N 2500 0 2480 0 {lab=ckb}
N 2540 -30 2540 -50 {lab=pn}
N 2540 30 2540 50 {lab=a1}
N 2500 120 2480 120 {lab=ddn}
N 2540 90 2540 70 {lab=a1}
N 2540 150 2540 170 {lab=a2}
N 2500 240 2480 240 {lab=enr}
N 2540 210 2540 190 {lab=a2}
N 2540 270 2540 290 {lab=VSS}
N 2980 -180 2960 -180 {lab=pn}
N 3020 -210 3020 -230 {lab=VDD}
N 3020 -150 3020 -130 {lab=p}
N 2980 0 2960 0 {lab=pn}
N 3020 -30 3020 -50 {lab=p}
N 3020 30 3020 50 {lab=VSS}
N 3200 -180 3180 -180 {lab=p}
N 3240 -210 3240 -230 {lab=VDD}
N 3240 -150 3240 -130 {lab=pd}
N 3200 0 3180 0 {lab=p}
N 3240 -30 3240 -50 {lab=pd}
N 3240 30 3240 50 {lab=VSS}
N 3420 -180 3400 -180 {lab=pd}
N 3460 -210 3460 -230 {lab=VDD}
N 3460 -150 3460 -130 {lab=CLK}
N 3420 0 3400 0 {lab=pd}
N 3460 -30 3460 -50 {lab=CLK}
N 3460 30 3460 50 {lab=VSS}
N 3680 -180 3660 -180 {lab=p}
N 3720 -210 3720 -230 {lab=VDD}
N 3720 -150 3720 -130 {lab=sn}
N 3900 -180 3880 -180 {lab=ds}
N 3940 -210 3940 -230 {lab=VDD}
N 3940 -150 3940 -130 {lab=sn}
N 3790 0 3770 0 {lab=p}
N 3830 -30 3830 -50 {lab=sn}
N 3830 30 3830 50 {lab=b1}
N 3790 120 3770 120 {lab=ds}
N 3830 90 3830 70 {lab=b1}
N 3830 150 3830 170 {lab=VSS}
N 4120 -180 4100 -180 {lab=sn}
N 4160 -210 4160 -230 {lab=VDD}
N 4160 -150 4160 -130 {lab=STB}
N 4120 0 4100 0 {lab=sn}
N 4160 -30 4160 -50 {lab=STB}
N 4160 30 4160 50 {lab=VSS}
C {lab_pin.sym} -40 -180 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 -230 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -130 2 0 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -180 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=Mck1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 20 -50 2 0 {name=l6 lab=ckn}
C {lab_pin.sym} 20 50 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mck1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -180 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 240 -230 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 240 -130 2 0 {name=l11 lab=ckb}
C {lab_pin.sym} 240 -180 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -180 0 0 {name=Mck2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 240 -50 2 0 {name=l14 lab=ckb}
C {lab_pin.sym} 240 50 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 240 0 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=Mck2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -300 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 500 -350 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -250 2 0 {name=l19 lab=e1}
C {lab_pin.sym} 500 -300 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=Mi1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -180 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 500 -230 2 0 {name=l22 lab=e1}
C {lab_pin.sym} 500 -130 2 0 {name=l23 lab=enn}
C {lab_pin.sym} 500 -180 2 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -180 0 0 {name=Mi2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 0 0 0 {name=l25 lab=ckn}
C {lab_pin.sym} 500 -50 2 0 {name=l26 lab=enn}
C {lab_pin.sym} 500 50 2 0 {name=l27 lab=e2}
C {lab_pin.sym} 500 0 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mi3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 120 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 500 70 2 0 {name=l30 lab=e2}
C {lab_pin.sym} 500 170 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 500 120 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=Mi4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -180 0 0 {name=l33 lab=enn}
C {lab_pin.sym} 720 -230 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -130 2 0 {name=l35 lab=enr}
C {lab_pin.sym} 720 -180 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=Menp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 0 0 0 {name=l37 lab=enn}
C {lab_pin.sym} 720 -50 2 0 {name=l38 lab=enr}
C {lab_pin.sym} 720 50 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 0 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Menn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=enr}
C {lab_pin.sym} 940 -350 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 940 -250 2 0 {name=l43 lab=f1}
C {lab_pin.sym} 940 -300 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=Mf1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -180 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 940 -230 2 0 {name=l46 lab=f1}
C {lab_pin.sym} 940 -130 2 0 {name=l47 lab=enn}
C {lab_pin.sym} 940 -180 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -180 0 0 {name=Mf2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 0 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 940 -50 2 0 {name=l50 lab=enn}
C {lab_pin.sym} 940 50 2 0 {name=l51 lab=f2}
C {lab_pin.sym} 940 0 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=Mf3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 120 0 0 {name=l53 lab=enr}
C {lab_pin.sym} 940 70 2 0 {name=l54 lab=f2}
C {lab_pin.sym} 940 170 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 940 120 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=Mf4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -230 2 0 {name=l57 lab=ckb}
C {lab_pin.sym} 1180 -130 2 0 {name=l58 lab=rd}
C {sg13g2_pr/rppd.sym} 1180 -180 0 0 {name=Rd
w=0.5e-6
l=52e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 -50 2 0 {name=l59 lab=rd}
C {lab_pin.sym} 1180 50 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=Cd
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1340 -230 2 0 {name=l61 lab=ckb}
C {lab_pin.sym} 1340 -130 2 0 {name=l62 lab=rs}
C {sg13g2_pr/rppd.sym} 1340 -180 0 0 {name=Rs
w=0.5e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1340 -50 2 0 {name=l63 lab=rs}
C {lab_pin.sym} 1340 50 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 0 0 0 {name=Cs
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 -180 0 0 {name=l65 lab=rd}
C {lab_pin.sym} 1620 -230 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 -130 2 0 {name=l67 lab=ddn}
C {lab_pin.sym} 1620 -180 2 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=Mddp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 0 0 0 {name=l69 lab=rd}
C {lab_pin.sym} 1620 -50 2 0 {name=l70 lab=ddn}
C {lab_pin.sym} 1620 50 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 0 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mddn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -180 0 0 {name=l73 lab=rs}
C {lab_pin.sym} 1840 -230 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1840 -130 2 0 {name=l75 lab=dsn}
C {lab_pin.sym} 1840 -180 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -180 0 0 {name=Mdsp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l77 lab=rs}
C {lab_pin.sym} 1840 -50 2 0 {name=l78 lab=dsn}
C {lab_pin.sym} 1840 50 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1840 0 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=Mdsn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -180 0 0 {name=l81 lab=dsn}
C {lab_pin.sym} 2060 -230 2 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2060 -130 2 0 {name=l83 lab=ds}
C {lab_pin.sym} 2060 -180 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -180 0 0 {name=Mds2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 0 0 0 {name=l85 lab=dsn}
C {lab_pin.sym} 2060 -50 2 0 {name=l86 lab=ds}
C {lab_pin.sym} 2060 50 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2060 0 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=Mds2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -180 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 2320 -230 2 0 {name=l90 lab=VDD}
C {lab_pin.sym} 2320 -130 2 0 {name=l91 lab=pn}
C {lab_pin.sym} 2320 -180 2 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=Ma1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 -180 0 0 {name=l93 lab=ddn}
C {lab_pin.sym} 2540 -230 2 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2540 -130 2 0 {name=l95 lab=pn}
C {lab_pin.sym} 2540 -180 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -180 0 0 {name=Ma2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2700 -180 0 0 {name=l97 lab=enr}
C {lab_pin.sym} 2760 -230 2 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2760 -130 2 0 {name=l99 lab=pn}
C {lab_pin.sym} 2760 -180 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -180 0 0 {name=Ma3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 0 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 2540 -50 2 0 {name=l102 lab=pn}
C {lab_pin.sym} 2540 50 2 0 {name=l103 lab=a1}
C {lab_pin.sym} 2540 0 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=Ma4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 120 0 0 {name=l105 lab=ddn}
C {lab_pin.sym} 2540 70 2 0 {name=l106 lab=a1}
C {lab_pin.sym} 2540 170 2 0 {name=l107 lab=a2}
C {lab_pin.sym} 2540 120 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=Ma5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 240 0 0 {name=l109 lab=enr}
C {lab_pin.sym} 2540 190 2 0 {name=l110 lab=a2}
C {lab_pin.sym} 2540 290 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2540 240 2 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 240 0 0 {name=Ma6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 -180 0 0 {name=l113 lab=pn}
C {lab_pin.sym} 3020 -230 2 0 {name=l114 lab=VDD}
C {lab_pin.sym} 3020 -130 2 0 {name=l115 lab=p}
C {lab_pin.sym} 3020 -180 2 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -180 0 0 {name=Mp1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2960 0 0 0 {name=l117 lab=pn}
C {lab_pin.sym} 3020 -50 2 0 {name=l118 lab=p}
C {lab_pin.sym} 3020 50 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 0 2 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Mp1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -180 0 0 {name=l121 lab=p}
C {lab_pin.sym} 3240 -230 2 0 {name=l122 lab=VDD}
C {lab_pin.sym} 3240 -130 2 0 {name=l123 lab=pd}
C {lab_pin.sym} 3240 -180 2 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -180 0 0 {name=Mp2p
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 0 0 0 {name=l125 lab=p}
C {lab_pin.sym} 3240 -50 2 0 {name=l126 lab=pd}
C {lab_pin.sym} 3240 50 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3240 0 2 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 0 0 0 {name=Mp2n
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3400 -180 0 0 {name=l129 lab=pd}
C {lab_pin.sym} 3460 -230 2 0 {name=l130 lab=VDD}
C {lab_pin.sym} 3460 -130 2 0 {name=l131 lab=CLK}
C {lab_pin.sym} 3460 -180 2 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -180 0 0 {name=Mp3p
l=0.13u
w=7u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3400 0 0 0 {name=l133 lab=pd}
C {lab_pin.sym} 3460 -50 2 0 {name=l134 lab=CLK}
C {lab_pin.sym} 3460 50 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3460 0 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 0 0 0 {name=Mp3n
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3660 -180 0 0 {name=l137 lab=p}
C {lab_pin.sym} 3720 -230 2 0 {name=l138 lab=VDD}
C {lab_pin.sym} 3720 -130 2 0 {name=l139 lab=sn}
C {lab_pin.sym} 3720 -180 2 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -180 0 0 {name=Mb1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3880 -180 0 0 {name=l141 lab=ds}
C {lab_pin.sym} 3940 -230 2 0 {name=l142 lab=VDD}
C {lab_pin.sym} 3940 -130 2 0 {name=l143 lab=sn}
C {lab_pin.sym} 3940 -180 2 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -180 0 0 {name=Mb2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 0 0 0 {name=l145 lab=p}
C {lab_pin.sym} 3830 -50 2 0 {name=l146 lab=sn}
C {lab_pin.sym} 3830 50 2 0 {name=l147 lab=b1}
C {lab_pin.sym} 3830 0 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3810 0 0 0 {name=Mb3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 120 0 0 {name=l149 lab=ds}
C {lab_pin.sym} 3830 70 2 0 {name=l150 lab=b1}
C {lab_pin.sym} 3830 170 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3830 120 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3810 120 0 0 {name=Mb4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4100 -180 0 0 {name=l153 lab=sn}
C {lab_pin.sym} 4160 -230 2 0 {name=l154 lab=VDD}
C {lab_pin.sym} 4160 -130 2 0 {name=l155 lab=STB}
C {lab_pin.sym} 4160 -180 2 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -180 0 0 {name=Ms1p
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4100 0 0 0 {name=l157 lab=sn}
C {lab_pin.sym} 4160 -50 2 0 {name=l158 lab=STB}
C {lab_pin.sym} 4160 50 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} 4160 0 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 0 0 0 {name=Ms1n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -280 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -280 -300 0 0 {name=p3 lab=CK}
C {ipin.sym} -280 -270 0 0 {name=p4 lab=EN}
C {opin.sym} -280 -240 0 0 {name=p5 lab=CLK}
C {opin.sym} -280 -210 0 0 {name=p6 lab=STB}
