v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -420 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -360 -60 0 0 {name=p_nbias lab=nbias}
C {devices/iopin.sym} -360 -30 0 0 {name=p_vneg lab=vneg}
C {devices/opin.sym} -360 0 0 0 {name=p_phase lab=phase}
C {devices/opin.sym} -360 30 0 0 {name=p_phase_b lab=phase_b}
C {devices/iopin.sym} -360 60 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 90 0 0 {name=p_vss lab=vss}
T {mode} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -20 0 0 {name=Mmode_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -50 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 10 1 0 {name=l2 sig_type=std_logic lab=nbias_b}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l3 sig_type=std_logic lab=nbias}
N 60 -20 90 -20 {lab=vdd}
C {devices/lab_pin.sym} 90 -20 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {near-minimum inverter:} 160 -40 0 0 0.2 0.2 {layer=4}
T {drives three small gates} 160 -25 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 0 {name=Mmode_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 90 3 0 {name=l5 sig_type=std_logic lab=nbias_b}
C {devices/lab_pin.sym} 60 150 1 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 sig_type=std_logic lab=nbias}
N 60 120 90 120 {lab=vss}
C {devices/lab_pin.sym} 90 120 2 0 {name=l8 sig_type=std_logic lab=vss}
T {near-minimum inverter} 160 100 0 0 0.2 0.2 {layer=4}
T {divider} 420 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -20 0 0 {name=Mdivider_switch
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -50 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 10 1 0 {name=l10 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l11 sig_type=std_logic lab=nbias_b}
N 480 -20 510 -20 {lab=vdd}
C {devices/lab_pin.sym} 510 -20 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {hv: with nbias low its drain follows vneg,} 580 -40 0 0 0.2 0.2 {layer=4}
T {up to 1.98 V below vdd until the pump ties vneg to vss.} 580 -25 0 0 0.2 0.2 {layer=4}
T {Drain-body then reaches 1.98 V, shown against 3.0 V:} 580 -10 0 0 0.2 0.2 {layer=4}
T {the card's 1.6 V drain-body line contradicts} 580 5 0 0 0.2 0.2 {layer=4}
T {its own 3.3 V drain-source rating with body at source.} 580 20 0 0 0.2 0.2 {layer=4}
T {2u: 7 mV drop at 1 uA, the trip moves 3.5 mV} 580 35 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 480 160 0 0 {name=Rtop1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1
}
C {devices/lab_pin.sym} 480 130 3 0 {name=l13 sig_type=std_logic lab=divider_top}
C {devices/lab_pin.sym} 480 190 1 0 {name=l14 sig_type=std_logic lab=divider_middle}
T {three equal units of about 610 kOhm,} 520 150 0 0 0.2 0.2 {layer=4}
T {1.8 MOhm string: 1 uA at tt} 520 165 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 480 300 0 0 {name=Rtop2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1
}
C {devices/lab_pin.sym} 480 270 3 0 {name=l15 sig_type=std_logic lab=divider_middle}
C {devices/lab_pin.sym} 480 330 1 0 {name=l16 sig_type=std_logic lab=tap}
T {same unit, so the tap sits} 520 290 0 0 0.2 0.2 {layer=4}
T {one third of the way from vneg} 520 305 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 480 440 0 0 {name=Rbottom
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1
}
C {devices/lab_pin.sym} 480 410 3 0 {name=l17 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 480 470 1 0 {name=l18 sig_type=std_logic lab=vneg}
T {same unit: the tap crosses vss} 520 430 0 0 0.2 0.2 {layer=4}
T {at vneg = -vdd/2} 520 445 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=Cspeedup
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 410 3 0 {name=l19 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 720 470 1 0 {name=l20 sig_type=std_logic lab=vneg}
T {about 50 fF across Rbottom: the tap follows} 760 430 0 0 0.2 0.2 {layer=4}
T {a step of vneg at once, so the comparator} 760 445 0 0 0.2 0.2 {layer=4}
T {answers a 50 mV step in 17 ns, not 31 ns, at tt} 760 460 0 0 0.2 0.2 {layer=4}
T {bias} 1200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -20 0 0 {name=Mbias
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -50 3 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 10 1 0 {name=l22 sig_type=std_logic lab=bias_gate}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l23 sig_type=std_logic lab=bias_gate}
N 1260 -20 1290 -20 {lab=vdd}
C {devices/lab_pin.sym} 1290 -20 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {0.9 uA at tt, 0.5 at ss_cold, 1.6 at ff_hot;} 1360 -40 0 0 0.2 0.2 {layer=4}
T {long, so the mirror copies it closely} 1360 -25 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rhigh.sym} 1260 120 0 0 {name=Rbias
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1
}
C {devices/lab_pin.sym} 1260 90 3 0 {name=l25 sig_type=std_logic lab=bias_gate}
C {devices/lab_pin.sym} 1260 150 1 0 {name=l26 sig_type=std_logic lab=bias_foot}
T {divider unit: (vdd - vsg) / 610 kOhm} 1300 110 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 280 0 0 {name=Mbias_switch
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 250 3 0 {name=l27 sig_type=std_logic lab=bias_foot}
C {devices/lab_pin.sym} 1260 310 1 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l29 sig_type=std_logic lab=nbias}
N 1260 280 1290 280 {lab=vss}
C {devices/lab_pin.sym} 1290 280 2 0 {name=l30 sig_type=std_logic lab=vss}
T {cuts the bias with nbias low} 1360 260 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 440 0 0 {name=Mbias_off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 410 3 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 470 1 0 {name=l32 sig_type=std_logic lab=bias_gate}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l33 sig_type=std_logic lab=nbias}
N 1260 440 1290 440 {lab=vdd}
C {devices/lab_pin.sym} 1290 440 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {holds the mirror off with nbias low} 1360 420 0 0 0.2 0.2 {layer=4}
T {comparator} 1800 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -20 0 0 {name=Mtail
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -50 3 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 10 1 0 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l37 sig_type=std_logic lab=bias_gate}
N 1860 -20 1890 -20 {lab=vdd}
C {devices/lab_pin.sym} 1890 -20 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {twice Mbias: 1.6 uA at tt} 1960 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 160 0 0 {name=Minput
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 130 3 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1860 190 1 0 {name=l40 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l41 sig_type=std_logic lab=tap}
N 1860 160 1890 160 {lab=tail}
C {devices/lab_pin.sym} 1890 160 2 0 {name=l42 sig_type=std_logic lab=tail}
T {body at the tail: no body effect, and the gate} 1960 140 0 0 0.2 0.2 {layer=4}
T {may fall to vneg while the tail is off} 1960 155 0 0 0.2 0.2 {layer=4}
T {without 1.6 V from gate to body} 1960 170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 160 0 0 {name=Mreference
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 130 3 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2260 190 1 0 {name=l44 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 2220 160 0 0 {name=l45 sig_type=std_logic lab=vss}
N 2260 160 2290 160 {lab=tail}
C {devices/lab_pin.sym} 2290 160 2 0 {name=l46 sig_type=std_logic lab=tail}
T {matches Minput} 2360 140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 340 0 0 {name=Mmirror
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 310 3 0 {name=l47 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1860 370 1 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 340 0 0 {name=l49 sig_type=std_logic lab=mirror}
N 1860 340 1890 340 {lab=vss}
C {devices/lab_pin.sym} 1890 340 2 0 {name=l50 sig_type=std_logic lab=vss}
T {weak inversion near 0.3 V keeps the input pair} 1960 320 0 0 0.2 0.2 {layer=4}
T {saturated with its gates at vss} 1960 335 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 340 0 0 {name=Mmirror_out
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 310 3 0 {name=l51 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 2260 370 1 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 340 0 0 {name=l53 sig_type=std_logic lab=mirror}
N 2260 340 2290 340 {lab=vss}
C {devices/lab_pin.sym} 2290 340 2 0 {name=l54 sig_type=std_logic lab=vss}
T {matches Mmirror} 2360 320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 340 0 0 {name=Mgain
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 310 3 0 {name=l55 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 2660 370 1 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 340 0 0 {name=l57 sig_type=std_logic lab=stage1}
N 2660 340 2690 340 {lab=vss}
C {devices/lab_pin.sym} 2690 340 2 0 {name=l58 sig_type=std_logic lab=vss}
T {twice Mmirror for twice its current:} 2760 320 0 0 0.2 0.2 {layer=4}
T {equal density, no systematic offset} 2760 335 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 160 0 0 {name=Mgain_load
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 130 3 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 190 1 0 {name=l60 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l61 sig_type=std_logic lab=bias_gate}
N 2660 160 2690 160 {lab=vdd}
C {devices/lab_pin.sym} 2690 160 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {twice Mbias; draws nothing while} 2760 140 0 0 0.2 0.2 {layer=4}
T {stage2 is high and the ring stopped} 2760 155 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -20 0 0 {name=Mhold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -50 3 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 10 1 0 {name=l64 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l65 sig_type=std_logic lab=nbias}
N 2660 -20 2690 -20 {lab=vdd}
C {devices/lab_pin.sym} 2690 -20 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {stage2 high (stop) with nbias low} 2760 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 520 0 0 {name=Mtail_clamp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 490 3 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1860 550 1 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l69 sig_type=std_logic lab=nbias_b}
N 1860 520 1890 520 {lab=vss}
C {devices/lab_pin.sym} 1890 520 2 0 {name=l70 sig_type=std_logic lab=vss}
T {holds the tail at vss with nbias low: the tap} 1960 500 0 0 0.2 0.2 {layer=4}
T {may still sit at vneg, and the floating tail} 1960 515 0 0 0.2 0.2 {layer=4}
T {would follow it below vss through Minput} 1960 530 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=Mclamp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 490 3 0 {name=l71 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 2260 550 1 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l73 sig_type=std_logic lab=nbias_b}
N 2260 520 2290 520 {lab=vss}
C {devices/lab_pin.sym} 2290 520 2 0 {name=l74 sig_type=std_logic lab=vss}
T {stage1 low with nbias low,} 2360 500 0 0 0.2 0.2 {layer=4}
T {so Mgain draws nothing} 2360 515 0 0 0.2 0.2 {layer=4}
T {run and latch} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 800 0 0 {name=Mrun_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 770 3 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 830 1 0 {name=l76 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 800 0 0 {name=l77 sig_type=std_logic lab=stage2}
N 60 800 90 800 {lab=vdd}
C {devices/lab_pin.sym} 90 800 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {minimum: restores stage2} 160 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 940 0 0 {name=Mrun_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 910 3 0 {name=l79 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 60 970 1 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 940 0 0 {name=l81 sig_type=std_logic lab=stage2}
N 60 940 90 940 {lab=vss}
C {devices/lab_pin.sym} 90 940 2 0 {name=l82 sig_type=std_logic lab=vss}
T {minimum} 160 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1100 0 0 {name=Mrun_b_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1070 3 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1130 1 0 {name=l84 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l85 sig_type=std_logic lab=run}
N 60 1100 90 1100 {lab=vdd}
C {devices/lab_pin.sym} 90 1100 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {minimum} 160 1080 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1240 0 0 {name=Mrun_b_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1210 3 0 {name=l87 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 60 1270 1 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l89 sig_type=std_logic lab=run}
N 60 1240 90 1240 {lab=vss}
C {devices/lab_pin.sym} 90 1240 2 0 {name=l90 sig_type=std_logic lab=vss}
T {minimum} 160 1220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=Mclock_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 770 3 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 830 1 0 {name=l92 sig_type=std_logic lab=ring0_b}
C {devices/lab_pin.sym} 420 800 0 0 {name=l93 sig_type=std_logic lab=ring0}
N 460 800 490 800 {lab=vdd}
C {devices/lab_pin.sym} 490 800 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {minimum: light load on ring0} 560 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 940 0 0 {name=Mclock_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 910 3 0 {name=l95 sig_type=std_logic lab=ring0_b}
C {devices/lab_pin.sym} 460 970 1 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 940 0 0 {name=l97 sig_type=std_logic lab=ring0}
N 460 940 490 940 {lab=vss}
C {devices/lab_pin.sym} 490 940 2 0 {name=l98 sig_type=std_logic lab=vss}
T {minimum} 560 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1100 0 0 {name=Mpass_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1070 3 0 {name=l99 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 460 1130 1 0 {name=l100 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l101 sig_type=std_logic lab=ring0}
N 460 1100 490 1100 {lab=vss}
C {devices/lab_pin.sym} 490 1100 2 0 {name=l102 sig_type=std_logic lab=vss}
T {open while ring0 is high, which is the ring's} 560 1080 0 0 0.2 0.2 {layer=4}
T {rest state: enable changes only between} 560 1095 0 0 0.2 0.2 {layer=4}
T {whole pulses, and the ring stops only at rest} 560 1110 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1240 0 0 {name=Mpass_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1210 3 0 {name=l103 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 460 1270 1 0 {name=l104 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l105 sig_type=std_logic lab=ring0_b}
N 460 1240 490 1240 {lab=vdd}
C {devices/lab_pin.sym} 490 1240 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {minimum} 560 1220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=Menable_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 770 3 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 830 1 0 {name=l108 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 820 800 0 0 {name=l109 sig_type=std_logic lab=latch}
N 860 800 890 800 {lab=vdd}
C {devices/lab_pin.sym} 890 800 2 0 {name=l110 sig_type=std_logic lab=vdd}
T {minimum} 960 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 940 0 0 {name=Menable_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 910 3 0 {name=l111 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 860 970 1 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 940 0 0 {name=l113 sig_type=std_logic lab=latch}
N 860 940 890 940 {lab=vss}
C {devices/lab_pin.sym} 890 940 2 0 {name=l114 sig_type=std_logic lab=vss}
T {minimum} 960 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=Mfeedback_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1070 3 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1130 1 0 {name=l116 sig_type=std_logic lab=latch_feedback}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l117 sig_type=std_logic lab=enable}
N 860 1100 890 1100 {lab=vdd}
C {devices/lab_pin.sym} 890 1100 2 0 {name=l118 sig_type=std_logic lab=vdd}
T {minimum} 960 1080 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1240 0 0 {name=Mfeedback_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1210 3 0 {name=l119 sig_type=std_logic lab=latch_feedback}
C {devices/lab_pin.sym} 860 1270 1 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l121 sig_type=std_logic lab=enable}
N 860 1240 890 1240 {lab=vss}
C {devices/lab_pin.sym} 890 1240 2 0 {name=l122 sig_type=std_logic lab=vss}
T {minimum} 960 1220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=Mkeep_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1370 3 0 {name=l123 sig_type=std_logic lab=latch_feedback}
C {devices/lab_pin.sym} 860 1430 1 0 {name=l124 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l125 sig_type=std_logic lab=ring0_b}
N 860 1400 890 1400 {lab=vss}
C {devices/lab_pin.sym} 890 1400 2 0 {name=l126 sig_type=std_logic lab=vss}
T {closes the latch while ring0 is low} 960 1380 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1540 0 0 {name=Mkeep_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1510 3 0 {name=l127 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 860 1570 1 0 {name=l128 sig_type=std_logic lab=latch_feedback}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l129 sig_type=std_logic lab=ring0}
N 860 1540 890 1540 {lab=vdd}
C {devices/lab_pin.sym} 890 1540 2 0 {name=l130 sig_type=std_logic lab=vdd}
T {minimum} 960 1520 0 0 0.2 0.2 {layer=4}
T {ring} 1200 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=Mnand_p_enable
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 770 3 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 830 1 0 {name=l132 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l133 sig_type=std_logic lab=enable}
N 1260 800 1290 800 {lab=vdd}
C {devices/lab_pin.sym} 1290 800 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {as the ring's pmos} 1360 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 960 0 0 {name=Mnand_p_loop
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 930 3 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 990 1 0 {name=l136 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l137 sig_type=std_logic lab=ring4}
N 1260 960 1290 960 {lab=vdd}
C {devices/lab_pin.sym} 1290 960 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {as the ring's pmos} 1360 940 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1120 0 0 {name=Mnand_n_enable
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1090 3 0 {name=l139 sig_type=std_logic lab=ring0}
C {devices/lab_pin.sym} 1260 1150 1 0 {name=l140 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l141 sig_type=std_logic lab=enable}
N 1260 1120 1290 1120 {lab=vss}
C {devices/lab_pin.sym} 1290 1120 2 0 {name=l142 sig_type=std_logic lab=vss}
T {twice the ring's nmos:} 1360 1100 0 0 0.2 0.2 {layer=4}
T {two in series} 1360 1115 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1260 0 0 {name=Mnand_n_loop
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1230 3 0 {name=l143 sig_type=std_logic lab=nand_stack}
C {devices/lab_pin.sym} 1260 1290 1 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1260 0 0 {name=l145 sig_type=std_logic lab=ring4}
N 1260 1260 1290 1260 {lab=vss}
C {devices/lab_pin.sym} 1290 1260 2 0 {name=l146 sig_type=std_logic lab=vss}
T {twice the ring's nmos} 1360 1240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 800 0 0 {name=Mring1_p
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 770 3 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 830 1 0 {name=l148 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l149 sig_type=std_logic lab=ring0}
N 1660 800 1690 800 {lab=vdd}
C {devices/lab_pin.sym} 1690 800 2 0 {name=l150 sig_type=std_logic lab=vdd}
T {L = 1.4u sets the stage delay: 64 MHz at ss_hot,} 1760 780 0 0 0.2 0.2 {layer=4}
T {the slowest corner, 93 at tt, 135 at ff_cold;} 1760 795 0 0 0.2 0.2 {layer=4}
T {p twice n for an even duty} 1760 810 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 940 0 0 {name=Mring1_n
l=1.4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 910 3 0 {name=l151 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} 1660 970 1 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 940 0 0 {name=l153 sig_type=std_logic lab=ring0}
N 1660 940 1690 940 {lab=vss}
C {devices/lab_pin.sym} 1690 940 2 0 {name=l154 sig_type=std_logic lab=vss}
T {as Mring1_p} 1760 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 800 0 0 {name=Mring2_p
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 770 3 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 830 1 0 {name=l156 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l157 sig_type=std_logic lab=ring1}
N 2060 800 2090 800 {lab=vdd}
C {devices/lab_pin.sym} 2090 800 2 0 {name=l158 sig_type=std_logic lab=vdd}
T {as Mring1_p} 2160 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 940 0 0 {name=Mring2_n
l=1.4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 910 3 0 {name=l159 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} 2060 970 1 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 940 0 0 {name=l161 sig_type=std_logic lab=ring1}
N 2060 940 2090 940 {lab=vss}
C {devices/lab_pin.sym} 2090 940 2 0 {name=l162 sig_type=std_logic lab=vss}
T {as Mring1_p} 2160 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 800 0 0 {name=Mring3_p
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 770 3 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 830 1 0 {name=l164 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l165 sig_type=std_logic lab=ring2}
N 2460 800 2490 800 {lab=vdd}
C {devices/lab_pin.sym} 2490 800 2 0 {name=l166 sig_type=std_logic lab=vdd}
T {as Mring1_p} 2560 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 940 0 0 {name=Mring3_n
l=1.4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 910 3 0 {name=l167 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 2460 970 1 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 940 0 0 {name=l169 sig_type=std_logic lab=ring2}
N 2460 940 2490 940 {lab=vss}
C {devices/lab_pin.sym} 2490 940 2 0 {name=l170 sig_type=std_logic lab=vss}
T {as Mring1_p} 2560 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 800 0 0 {name=Mring4_p
l=1.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 770 3 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 830 1 0 {name=l172 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l173 sig_type=std_logic lab=ring3}
N 2860 800 2890 800 {lab=vdd}
C {devices/lab_pin.sym} 2890 800 2 0 {name=l174 sig_type=std_logic lab=vdd}
T {as Mring1_p} 2960 780 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 940 0 0 {name=Mring4_n
l=1.4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 910 3 0 {name=l175 sig_type=std_logic lab=ring4}
C {devices/lab_pin.sym} 2860 970 1 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 940 0 0 {name=l177 sig_type=std_logic lab=ring3}
N 2860 940 2890 940 {lab=vss}
C {devices/lab_pin.sym} 2890 940 2 0 {name=l178 sig_type=std_logic lab=vss}
T {as Mring1_p} 2960 920 0 0 0.2 0.2 {layer=4}
T {outputs} 1640 1120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1220 0 0 {name=Mdrive_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1190 3 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1250 1 0 {name=l180 sig_type=std_logic lab=phase_drive}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l181 sig_type=std_logic lab=ring1}
N 1660 1220 1690 1220 {lab=vdd}
C {devices/lab_pin.sym} 1690 1220 2 0 {name=l182 sig_type=std_logic lab=vdd}
T {small: restores the slow ring edge} 1760 1200 0 0 0.2 0.2 {layer=4}
T {for the output stages} 1760 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1360 0 0 {name=Mdrive_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1330 3 0 {name=l183 sig_type=std_logic lab=phase_drive}
C {devices/lab_pin.sym} 1660 1390 1 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l185 sig_type=std_logic lab=ring1}
N 1660 1360 1690 1360 {lab=vss}
C {devices/lab_pin.sym} 1690 1360 2 0 {name=l186 sig_type=std_logic lab=vss}
T {small} 1760 1340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1220 0 0 {name=Mphase_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 1190 3 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 1250 1 0 {name=l188 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l189 sig_type=std_logic lab=phase_drive}
N 2060 1220 2090 1220 {lab=vdd}
C {devices/lab_pin.sym} 2090 1220 2 0 {name=l190 sig_type=std_logic lab=vdd}
T {50 fF of pump input: 0.36 ns edges} 2160 1200 0 0 0.2 0.2 {layer=4}
T {at ss_hot, phase low at rest} 2160 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1360 0 0 {name=Mphase_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 1330 3 0 {name=l191 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 2060 1390 1 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1360 0 0 {name=l193 sig_type=std_logic lab=phase_drive}
N 2060 1360 2090 1360 {lab=vss}
C {devices/lab_pin.sym} 2090 1360 2 0 {name=l194 sig_type=std_logic lab=vss}
T {half the pmos} 2160 1340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1220 0 0 {name=Mphase_b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 1190 3 0 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 1250 1 0 {name=l196 sig_type=std_logic lab=phase_b}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l197 sig_type=std_logic lab=phase}
N 2460 1220 2490 1220 {lab=vdd}
C {devices/lab_pin.sym} 2490 1220 2 0 {name=l198 sig_type=std_logic lab=vdd}
T {as Mphase_p; phase_b high at rest,} 2560 1200 0 0 0.2 0.2 {layer=4}
T {0.1 to 0.3 ns after phase} 2560 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1360 0 0 {name=Mphase_b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 1330 3 0 {name=l199 sig_type=std_logic lab=phase_b}
C {devices/lab_pin.sym} 2460 1390 1 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1360 0 0 {name=l201 sig_type=std_logic lab=phase}
N 2460 1360 2490 1360 {lab=vss}
C {devices/lab_pin.sym} 2490 1360 2 0 {name=l202 sig_type=std_logic lab=vss}
T {half the pmos} 2560 1340 0 0 0.2 0.2 {layer=4}
