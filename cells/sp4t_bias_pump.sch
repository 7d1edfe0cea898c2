v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -420 -760 0 0 0.35 0.35 {}
C {devices/ipin.sym} -360 -700 0 0 {name=p_phase lab=phase}
C {devices/ipin.sym} -360 -670 0 0 {name=p_phase_b lab=phase_b}
C {devices/ipin.sym} -360 -640 0 0 {name=p_nbias lab=nbias}
C {devices/iopin.sym} -360 -610 0 0 {name=p_vneg lab=vneg}
C {devices/iopin.sym} -360 -580 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 -550 0 0 {name=p_vss lab=vss}
T {phase buffers} 0 -760 0 0 0.35 0.35 {}
T {The second stage is kept small on purpose: its slow edge lets each clamp follow its bottom plate, which otherwise steps} 0 -730 0 0 0.25 0.25 {}
T {up to vdd - |vneg| above vss and forward-biases the clamp's drain junction.} 0 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=Mp_pre1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -650 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -590 1 0 {name=l2 sig_type=std_logic lab=predrive1}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l3 sig_type=std_logic lab=phase}
N 20 -620 50 -620 {lab=vdd}
C {devices/lab_pin.sym} 50 -620 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {2.5u: 2.5x the nmos} 120 -640 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 120 -625 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=Mn_pre1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -510 3 0 {name=l5 sig_type=std_logic lab=predrive1}
C {devices/lab_pin.sym} 20 -450 1 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l7 sig_type=std_logic lab=phase}
N 20 -480 50 -480 {lab=vss}
C {devices/lab_pin.sym} 50 -480 2 0 {name=l8 sig_type=std_logic lab=vss}
T {1u: about 7 fF of input} 120 -500 0 0 0.2 0.2 {layer=4}
T {on the oscillator} 120 -485 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -620 0 0 {name=Mp_drive1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -650 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -590 1 0 {name=l10 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l11 sig_type=std_logic lab=predrive1}
N 520 -620 550 -620 {lab=vdd}
C {devices/lab_pin.sym} 550 -620 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {2.5x the nmos} 620 -640 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 620 -625 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -480 0 0 {name=Mn_drive1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -510 3 0 {name=l13 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 520 -450 1 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l15 sig_type=std_logic lab=predrive1}
N 520 -480 550 -480 {lab=vss}
C {devices/lab_pin.sym} 550 -480 2 0 {name=l16 sig_type=std_logic lab=vss}
T {about 1.5 ns edge into the} 620 -500 0 0 0.2 0.2 {layer=4}
T {1 pF plate at ss_cold} 620 -485 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=Mp_pre2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -650 3 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -590 1 0 {name=l18 sig_type=std_logic lab=predrive2}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l19 sig_type=std_logic lab=phase_b}
N 1020 -620 1050 -620 {lab=vdd}
C {devices/lab_pin.sym} 1050 -620 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {2.5u: 2.5x the nmos} 1120 -640 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 1120 -625 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=Mn_pre2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -510 3 0 {name=l21 sig_type=std_logic lab=predrive2}
C {devices/lab_pin.sym} 1020 -450 1 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l23 sig_type=std_logic lab=phase_b}
N 1020 -480 1050 -480 {lab=vss}
C {devices/lab_pin.sym} 1050 -480 2 0 {name=l24 sig_type=std_logic lab=vss}
T {1u: about 7 fF of input} 1120 -500 0 0 0.2 0.2 {layer=4}
T {on the oscillator} 1120 -485 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -620 0 0 {name=Mp_drive2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -650 3 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -590 1 0 {name=l26 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l27 sig_type=std_logic lab=predrive2}
N 1520 -620 1550 -620 {lab=vdd}
C {devices/lab_pin.sym} 1550 -620 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {2.5x the nmos} 1620 -640 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 1620 -625 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=Mn_drive2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -510 3 0 {name=l29 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 1520 -450 1 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l31 sig_type=std_logic lab=predrive2}
N 1520 -480 1550 -480 {lab=vss}
C {devices/lab_pin.sym} 1550 -480 2 0 {name=l32 sig_type=std_logic lab=vss}
T {about 1.5 ns edge into the} 1620 -500 0 0 0.2 0.2 {layer=4}
T {1 pF plate at ss_cold} 1620 -485 0 0 0.2 0.2 {layer=4}
T {flying capacitors} 0 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 40 -150 0 0 {name=Cfly1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -180 3 0 {name=l33 sig_type=std_logic lab=drive1}
C {devices/lab_pin.sym} 40 -120 1 0 {name=l34 sig_type=std_logic lab=n1}
T {26u square, 1.0 pF: with 64 pF on vneg a stroke} 160 -170 0 0 0.2 0.2 {layer=4}
T {moves it by 10 mV or less, and 1 pF at 110 MHz} 160 -155 0 0 0.2 0.2 {layer=4}
T {from both sides gives over 95 uA into -0.5 V} 160 -140 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 540 -150 0 0 {name=Cfly2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -180 3 0 {name=l35 sig_type=std_logic lab=drive2}
C {devices/lab_pin.sym} 540 -120 1 0 {name=l36 sig_type=std_logic lab=n2}
T {as Cfly1} 660 -170 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 -150 0 0 {name=Cwire1
m=1
value=15f
}
C {devices/lab_pin.sym} 1040 -180 3 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1040 -120 1 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load and} 1160 -170 0 0 0.2 0.2 {layer=4}
T {bottom-plate parasitic} 1160 -155 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1390 -150 0 0 {name=Cwire2
m=1
value=15f
}
C {devices/lab_pin.sym} 1390 -180 3 0 {name=l39 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1390 -120 1 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load and} 1510 -170 0 0 0.2 0.2 {layer=4}
T {bottom-plate parasitic} 1510 -155 0 0 0.2 0.2 {layer=4}
T {clamps to vss} 0 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 130 0 0 {name=Mclamp1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 100 3 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 160 1 0 {name=l42 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l43 sig_type=std_logic lab=n2}
N 60 130 90 130 {lab=vss}
C {devices/lab_pin.sym} 90 130 2 0 {name=l44 sig_type=std_logic lab=vss}
T {bottom plate back near vss} 160 110 0 0 0.2 0.2 {layer=4}
T {within a half period at ss_cold} 160 125 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 130 0 0 {name=Mclamp2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 100 3 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 160 1 0 {name=l46 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 130 0 0 {name=l47 sig_type=std_logic lab=n1}
N 560 130 590 130 {lab=vss}
C {devices/lab_pin.sym} 590 130 2 0 {name=l48 sig_type=std_logic lab=vss}
T {as Mclamp1} 660 110 0 0 0.2 0.2 {layer=4}
T {transfer devices in isolated p-wells} 0 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 420 0 0 {name=Mtransfer1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 390 3 0 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 60 450 1 0 {name=l50 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 20 420 0 0 {name=l51 sig_type=std_logic lab=n2}
N 60 420 90 420 {lab=well1}
C {devices/lab_pin.sym} 90 420 2 0 {name=l52 sig_type=std_logic lab=well1}
T {bottom plate to vneg within} 160 400 0 0 0.2 0.2 {layer=4}
T {a half period at ss_cold, body at source} 160 415 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 0 {name=Mwell1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 390 3 0 {name=l53 sig_type=std_logic lab=well1}
C {devices/lab_pin.sym} 560 450 1 0 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 420 0 0 {name=l55 sig_type=std_logic lab=vneg}
N 560 420 590 420 {lab=well1}
C {devices/lab_pin.sym} 590 420 2 0 {name=l56 sig_type=std_logic lab=well1}
T {1u: well to n1 while n1 is} 660 400 0 0 0.2 0.2 {layer=4}
T {below vneg; loads only the well} 660 415 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=Mwell1_vneg
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 390 3 0 {name=l57 sig_type=std_logic lab=well1}
C {devices/lab_pin.sym} 1060 450 1 0 {name=l58 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l59 sig_type=std_logic lab=n1}
N 1060 420 1090 420 {lab=well1}
C {devices/lab_pin.sym} 1090 420 2 0 {name=l60 sig_type=std_logic lab=well1}
T {1u: well to vneg while vneg} 1160 400 0 0 0.2 0.2 {layer=4}
T {is below n1; loads only the well} 1160 415 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 1540 430 0 0 {name=Dwell1
model=isolbox
l=10u
w=12u
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 370 3 0 {name=l61 sig_type=std_logic lab=well1}
N 1540 430 1510 430 {lab=vdd}
C {devices/lab_pin.sym} 1510 430 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 490 1 0 {name=l63 sig_type=std_logic lab=vss}
T {12u x 10u: the transfer device,} 1660 410 0 0 0.2 0.2 {layer=4}
T {its two well switches and two ties} 1660 425 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 640 0 0 {name=Mtransfer2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 610 3 0 {name=l64 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 60 670 1 0 {name=l65 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 20 640 0 0 {name=l66 sig_type=std_logic lab=n1}
N 60 640 90 640 {lab=well2}
C {devices/lab_pin.sym} 90 640 2 0 {name=l67 sig_type=std_logic lab=well2}
T {bottom plate to vneg within} 160 620 0 0 0.2 0.2 {layer=4}
T {a half period at ss_cold, body at source} 160 635 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 640 0 0 {name=Mwell2_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 610 3 0 {name=l68 sig_type=std_logic lab=well2}
C {devices/lab_pin.sym} 560 670 1 0 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 640 0 0 {name=l70 sig_type=std_logic lab=vneg}
N 560 640 590 640 {lab=well2}
C {devices/lab_pin.sym} 590 640 2 0 {name=l71 sig_type=std_logic lab=well2}
T {1u: well to n2 while n2 is} 660 620 0 0 0.2 0.2 {layer=4}
T {below vneg; loads only the well} 660 635 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=Mwell2_vneg
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 610 3 0 {name=l72 sig_type=std_logic lab=well2}
C {devices/lab_pin.sym} 1060 670 1 0 {name=l73 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l74 sig_type=std_logic lab=n2}
N 1060 640 1090 640 {lab=well2}
C {devices/lab_pin.sym} 1090 640 2 0 {name=l75 sig_type=std_logic lab=well2}
T {1u: well to vneg while vneg} 1160 620 0 0 0.2 0.2 {layer=4}
T {is below n2; loads only the well} 1160 635 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 1540 650 0 0 {name=Dwell2
model=isolbox
l=10u
w=12u
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 590 3 0 {name=l76 sig_type=std_logic lab=well2}
N 1540 650 1510 650 {lab=vdd}
C {devices/lab_pin.sym} 1510 650 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 710 1 0 {name=l78 sig_type=std_logic lab=vss}
T {12u x 10u: the transfer device,} 1660 630 0 0 0.2 0.2 {layer=4}
T {its two well switches and two ties} 1660 645 0 0 0.2 0.2 {layer=4}
T {reservoir} 0 800 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 40 910 0 0 {name=Creservoir
model=cap_cmim
w=87e-6
l=87e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 40 880 3 0 {name=l79 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 40 940 1 0 {name=l80 sig_type=std_logic lab=vss}
T {87u square: 11.4 pF, 10.2 pF at the ff corners,} 160 890 0 0 0.2 0.2 {layer=4}
T {drawn above the MOS capacitors} 160 905 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 910 0 0 {name=Mreservoir1
l=4u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 880 3 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 940 1 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 910 0 0 {name=l83 sig_type=std_logic lab=vneg}
N 460 910 490 910 {lab=vss}
C {devices/lab_pin.sym} 490 910 2 0 {name=l84 sig_type=std_logic lab=vss}
T {1000 um2 in 25 fingers of 10 by 4 um:} 560 890 0 0 0.2 0.2 {layer=4}
T {10.5 pF at ss_cold with -0.54 V on its gate,} 560 905 0 0 0.2 0.2 {layer=4}
T {12.5 at ff_cold with -0.66 V (inversion under} 560 920 0 0 0.2 0.2 {layer=4}
T {an n-well at vss); 4u long keeps the} 560 935 0 0 0.2 0.2 {layer=4}
T {channel's RC near 1 ns} 560 950 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 910 0 0 {name=Mreservoir2
l=4u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 880 3 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 940 1 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 910 0 0 {name=l87 sig_type=std_logic lab=vneg}
N 860 910 890 910 {lab=vss}
C {devices/lab_pin.sym} 890 910 2 0 {name=l88 sig_type=std_logic lab=vss}
T {as Mreservoir1} 960 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 910 0 0 {name=Mreservoir3
l=4u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 880 3 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 940 1 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l91 sig_type=std_logic lab=vneg}
N 1260 910 1290 910 {lab=vss}
C {devices/lab_pin.sym} 1290 910 2 0 {name=l92 sig_type=std_logic lab=vss}
T {as Mreservoir1} 1360 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 910 0 0 {name=Mreservoir4
l=4u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 880 3 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 940 1 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l95 sig_type=std_logic lab=vneg}
N 1660 910 1690 910 {lab=vss}
C {devices/lab_pin.sym} 1690 910 2 0 {name=l96 sig_type=std_logic lab=vss}
T {as Mreservoir1} 1760 890 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 910 0 0 {name=Mreservoir5
l=4u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 880 3 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 940 1 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l99 sig_type=std_logic lab=vneg}
N 2060 910 2090 910 {lab=vss}
C {devices/lab_pin.sym} 2090 910 2 0 {name=l100 sig_type=std_logic lab=vss}
T {as Mreservoir1} 2160 890 0 0 0.2 0.2 {layer=4}
T {tie switch and its level shifter} 0 1060 0 0 0.35 0.35 {}
T {The shifter's pmos (n-well at vdd, drain down to vneg) and its nmos (p-well at vneg, drain up to vdd) see vdd - vneg from drain to body:} 0 1090 0 0 0.25 0.25 {}
T {1.98 V at ff_cold with vneg at -vdd/2, about 2.5 V with vneg left open. They are held to the hv 3.0 V, because the card's 1.6 V} 0 1110 0 0 0.25 0.25 {}
T {drain-body figure contradicts its own 3.3 V drain-source rating with the body at the source. The tie switch shares the p-well at vneg.} 0 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1220 0 0 {name=Mp_nbias
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1190 3 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1250 1 0 {name=l102 sig_type=std_logic lab=nbias_b}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l103 sig_type=std_logic lab=nbias}
N 60 1220 90 1220 {lab=vdd}
C {devices/lab_pin.sym} 90 1220 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {1u: static, minimum} 160 1200 0 0 0.2 0.2 {layer=4}
T {drive for the shifter} 160 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1360 0 0 {name=Mn_nbias
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1330 3 0 {name=l105 sig_type=std_logic lab=nbias_b}
C {devices/lab_pin.sym} 60 1390 1 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l107 sig_type=std_logic lab=nbias}
N 60 1360 90 1360 {lab=vss}
C {devices/lab_pin.sym} 90 1360 2 0 {name=l108 sig_type=std_logic lab=vss}
T {0.5u: static, minimum} 160 1340 0 0 0.2 0.2 {layer=4}
T {drive for the shifter} 160 1355 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1220 0 0 {name=Mp_shift1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1190 3 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 1250 1 0 {name=l110 sig_type=std_logic lab=tie_gate}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l111 sig_type=std_logic lab=nbias}
N 560 1220 590 1220 {lab=vdd}
C {devices/lab_pin.sym} 590 1220 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {4u: with only vdd of drive, flips} 660 1200 0 0 0.2 0.2 {layer=4}
T {the latch at ss_cold with vneg at -1 V} 660 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1220 0 0 {name=Mp_shift2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1190 3 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1250 1 0 {name=l114 sig_type=std_logic lab=tie_gate_b}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l115 sig_type=std_logic lab=nbias_b}
N 1060 1220 1090 1220 {lab=vdd}
C {devices/lab_pin.sym} 1090 1220 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {4u: with only vdd of drive, flips} 1160 1200 0 0 0.2 0.2 {layer=4}
T {the latch at ss_cold with vneg at -1 V} 1160 1215 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1440 0 0 {name=Mn_shift1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1410 3 0 {name=l117 sig_type=std_logic lab=tie_gate}
C {devices/lab_pin.sym} 560 1470 1 0 {name=l118 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 520 1440 0 0 {name=l119 sig_type=std_logic lab=tie_gate_b}
N 560 1440 590 1440 {lab=vneg}
C {devices/lab_pin.sym} 590 1440 2 0 {name=l120 sig_type=std_logic lab=vneg}
T {0.3u x 4u: long, so that the pmos} 660 1420 0 0 0.2 0.2 {layer=4}
T {overpowers it; the latch only holds} 660 1435 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=Mn_shift2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1410 3 0 {name=l121 sig_type=std_logic lab=tie_gate_b}
C {devices/lab_pin.sym} 1060 1470 1 0 {name=l122 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l123 sig_type=std_logic lab=tie_gate}
N 1060 1440 1090 1440 {lab=vneg}
C {devices/lab_pin.sym} 1090 1440 2 0 {name=l124 sig_type=std_logic lab=vneg}
T {0.3u x 4u: long, so that the pmos} 1160 1420 0 0 0.2 0.2 {layer=4}
T {overpowers it; the latch only holds} 1160 1435 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1440 0 0 {name=Mtie
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 1410 3 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 1470 1 0 {name=l126 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l127 sig_type=std_logic lab=tie_gate}
N 1560 1440 1590 1440 {lab=vneg}
C {devices/lab_pin.sym} 1590 1440 2 0 {name=l128 sig_type=std_logic lab=vneg}
T {20u ng=4: about 290 ohm at ss_cold,} 1660 1420 0 0 0.2 0.2 {layer=4}
T {14 mV under 50 uA with nbias low} 1660 1435 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 2040 1450 0 0 {name=Dtie_well
model=isolbox
l=10u
w=12u
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 1390 3 0 {name=l129 sig_type=std_logic lab=vneg}
N 2040 1450 2010 1450 {lab=vdd}
C {devices/lab_pin.sym} 2010 1450 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 1510 1 0 {name=l131 sig_type=std_logic lab=vss}
T {12u x 10u: the shifter's nmos} 2160 1430 0 0 0.2 0.2 {layer=4}
T {and the tie switch} 2160 1445 0 0 0.2 0.2 {layer=4}
T {hold with nbias low} 0 1700 0 0 0.4 0.4 {}
T {Each flying node and its p-well is tied to vneg while nbias is low, so that none of them floats on} 0 1730 0 0 0.2 0.2 {layer=4}
T {junction leakage. In the mode tie_gate sits at vneg: Mwell1_tie then acts as Mwell1_n, and Mn1_tie as a diode into n1.} 0 1750 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1840 0 0 {name=Mn1_tie
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1810 3 0 {name=l132 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 1870 1 0 {name=l133 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 140 1840 0 0 {name=l134 sig_type=std_logic lab=tie_gate}
N 180 1840 210 1840 {lab=well1}
C {devices/lab_pin.sym} 210 1840 2 0 {name=l135 sig_type=std_logic lab=well1}
T {hv: tie_gate reaches vdd while} 280 1820 0 0 0.2 0.2 {layer=4}
T {n1 is still near -vdd} 280 1835 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1840 0 0 {name=Mwell1_tie
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1810 3 0 {name=l136 sig_type=std_logic lab=well1}
C {devices/lab_pin.sym} 680 1870 1 0 {name=l137 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l138 sig_type=std_logic lab=tie_gate}
N 680 1840 710 1840 {lab=well1}
C {devices/lab_pin.sym} 710 1840 2 0 {name=l139 sig_type=std_logic lab=well1}
T {as Mn1_tie} 780 1820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1840 0 0 {name=Mn2_tie
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1810 3 0 {name=l140 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 1870 1 0 {name=l141 sig_type=std_logic lab=vneg}
C {devices/lab_pin.sym} 1140 1840 0 0 {name=l142 sig_type=std_logic lab=tie_gate}
N 1180 1840 1210 1840 {lab=well2}
C {devices/lab_pin.sym} 1210 1840 2 0 {name=l143 sig_type=std_logic lab=well2}
T {as Mn1_tie} 1280 1820 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1840 0 0 {name=Mwell2_tie
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1810 3 0 {name=l144 sig_type=std_logic lab=well2}
C {devices/lab_pin.sym} 1680 1870 1 0 {name=l145 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1640 1840 0 0 {name=l146 sig_type=std_logic lab=tie_gate}
N 1680 1840 1710 1840 {lab=well2}
C {devices/lab_pin.sym} 1710 1840 2 0 {name=l147 sig_type=std_logic lab=well2}
T {as Mn1_tie} 1780 1820 0 0 0.2 0.2 {layer=4}
