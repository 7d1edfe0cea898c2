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
T {up to vdd - |vneg| above vss and forward-biases the clamp's drain junction (0.47 V at ff_hot with a stage four times wider, 0.32 V here).} 0 -710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=Mp_pre1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mn_pre1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -620 -20 -500 {lab=phase}
N -60 -560 -20 -560 {lab=phase}
C {devices/lab_pin.sym} -60 -560 0 0 {name=l1 sig_type=std_logic lab=phase}
N 20 -590 20 -530 {lab=predrive1}
N 20 -560 100 -560 {lab=predrive1}
C {devices/lab_pin.sym} 100 -560 2 0 {name=l2 sig_type=std_logic lab=predrive1}
N 20 -650 20 -670 {lab=vdd}
C {devices/lab_pin.sym} 20 -670 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 -620 50 -620 {lab=vdd}
C {devices/lab_pin.sym} 50 -620 2 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 -470 20 -450 {lab=vss}
C {devices/lab_pin.sym} 20 -450 1 0 {name=l5 sig_type=std_logic lab=vss}
N 20 -500 50 -500 {lab=vss}
C {devices/lab_pin.sym} 50 -500 2 0 {name=l6 sig_type=std_logic lab=vss}
T {2.5u: 2.5x the nmos} 110 -665 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 110 -650 0 0 0.2 0.2 {layer=4}
T {1u: about 7 fF of input} 110 -470 0 0 0.2 0.2 {layer=4}
T {on the oscillator} 110 -455 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -620 0 0 {name=Mp_drive1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=Mn_drive1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -620 480 -500 {lab=predrive1}
N 440 -560 480 -560 {lab=predrive1}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l7 sig_type=std_logic lab=predrive1}
N 520 -590 520 -530 {lab=drive1}
N 520 -560 600 -560 {lab=drive1}
C {devices/lab_pin.sym} 600 -560 2 0 {name=l8 sig_type=std_logic lab=drive1}
N 520 -650 520 -670 {lab=vdd}
C {devices/lab_pin.sym} 520 -670 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 520 -620 550 -620 {lab=vdd}
C {devices/lab_pin.sym} 550 -620 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 520 -470 520 -450 {lab=vss}
C {devices/lab_pin.sym} 520 -450 1 0 {name=l11 sig_type=std_logic lab=vss}
N 520 -500 550 -500 {lab=vss}
C {devices/lab_pin.sym} 550 -500 2 0 {name=l12 sig_type=std_logic lab=vss}
T {5u: 2.5x the nmos} 610 -665 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 610 -650 0 0 0.2 0.2 {layer=4}
T {2u: 2 ns edge into the} 610 -470 0 0 0.2 0.2 {layer=4}
T {2 pF plate at ss_cold} 610 -455 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=Mp_pre2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=Mn_pre2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -620 980 -500 {lab=phase_b}
N 940 -560 980 -560 {lab=phase_b}
C {devices/lab_pin.sym} 940 -560 0 0 {name=l13 sig_type=std_logic lab=phase_b}
N 1020 -590 1020 -530 {lab=predrive2}
N 1020 -560 1100 -560 {lab=predrive2}
C {devices/lab_pin.sym} 1100 -560 2 0 {name=l14 sig_type=std_logic lab=predrive2}
N 1020 -650 1020 -670 {lab=vdd}
C {devices/lab_pin.sym} 1020 -670 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 1020 -620 1050 -620 {lab=vdd}
C {devices/lab_pin.sym} 1050 -620 2 0 {name=l16 sig_type=std_logic lab=vdd}
N 1020 -470 1020 -450 {lab=vss}
C {devices/lab_pin.sym} 1020 -450 1 0 {name=l17 sig_type=std_logic lab=vss}
N 1020 -500 1050 -500 {lab=vss}
C {devices/lab_pin.sym} 1050 -500 2 0 {name=l18 sig_type=std_logic lab=vss}
T {2.5u: 2.5x the nmos} 1110 -665 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 1110 -650 0 0 0.2 0.2 {layer=4}
T {1u: about 7 fF of input} 1110 -470 0 0 0.2 0.2 {layer=4}
T {on the oscillator} 1110 -455 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -620 0 0 {name=Mp_drive2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=Mn_drive2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 -620 1480 -500 {lab=predrive2}
N 1440 -560 1480 -560 {lab=predrive2}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l19 sig_type=std_logic lab=predrive2}
N 1520 -590 1520 -530 {lab=drive2}
N 1520 -560 1600 -560 {lab=drive2}
C {devices/lab_pin.sym} 1600 -560 2 0 {name=l20 sig_type=std_logic lab=drive2}
N 1520 -650 1520 -670 {lab=vdd}
C {devices/lab_pin.sym} 1520 -670 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1520 -620 1550 -620 {lab=vdd}
C {devices/lab_pin.sym} 1550 -620 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 1520 -470 1520 -450 {lab=vss}
C {devices/lab_pin.sym} 1520 -450 1 0 {name=l23 sig_type=std_logic lab=vss}
N 1520 -500 1550 -500 {lab=vss}
C {devices/lab_pin.sym} 1550 -500 2 0 {name=l24 sig_type=std_logic lab=vss}
T {5u: 2.5x the nmos} 1610 -665 0 0 0.2 0.2 {layer=4}
T {for balanced edges} 1610 -650 0 0 0.2 0.2 {layer=4}
T {2u: 2 ns edge into the} 1610 -470 0 0 0.2 0.2 {layer=4}
T {2 pF plate at ss_cold} 1610 -455 0 0 0.2 0.2 {layer=4}
T {flying capacitors} 0 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 40 -150 0 0 {name=Cfly1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 40 -180 40 -200 {lab=drive1}
C {devices/lab_pin.sym} 40 -200 3 0 {name=l25 sig_type=std_logic lab=drive1}
N 40 -120 40 -100 {lab=n1}
C {devices/lab_pin.sym} 40 -100 1 0 {name=l26 sig_type=std_logic lab=n1}
T {36.5u square, 2.0 pF: 80 uS at 40 MHz} 120 -165 0 0 0.2 0.2 {layer=4}
T {with the other side, twice the 40 uA at ss_cold} 120 -150 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 540 -150 0 0 {name=Cfly2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 540 -180 540 -200 {lab=drive2}
C {devices/lab_pin.sym} 540 -200 3 0 {name=l27 sig_type=std_logic lab=drive2}
N 540 -120 540 -100 {lab=n2}
C {devices/lab_pin.sym} 540 -100 1 0 {name=l28 sig_type=std_logic lab=n2}
T {36.5u square, 2.0 pF: 80 uS at 40 MHz} 620 -165 0 0 0.2 0.2 {layer=4}
T {with the other side, twice the 40 uA at ss_cold} 620 -150 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 -150 0 0 {name=Cwire1
m=1
value=20f
}
N 1040 -180 1040 -200 {lab=n1}
C {devices/lab_pin.sym} 1040 -200 3 0 {name=l29 sig_type=std_logic lab=n1}
N 1040 -120 1040 -100 {lab=vss}
C {devices/lab_pin.sym} 1040 -100 1 0 {name=l30 sig_type=std_logic lab=vss}
T {estimated wire load and} 1060 -160 0 0 0.2 0.2 {layer=4}
T {bottom-plate parasitic} 1060 -145 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1390 -150 0 0 {name=Cwire2
m=1
value=20f
}
N 1390 -180 1390 -200 {lab=n2}
C {devices/lab_pin.sym} 1390 -200 3 0 {name=l31 sig_type=std_logic lab=n2}
N 1390 -120 1390 -100 {lab=vss}
C {devices/lab_pin.sym} 1390 -100 1 0 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load and} 1410 -160 0 0 0.2 0.2 {layer=4}
T {bottom-plate parasitic} 1410 -145 0 0 0.2 0.2 {layer=4}
T {clamps to vss} 0 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 130 0 0 {name=Mclamp1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 0 130 20 130 {lab=n2}
C {devices/lab_pin.sym} 0 130 0 0 {name=l33 sig_type=std_logic lab=n2}
N 60 100 60 80 {lab=vss}
C {devices/lab_pin.sym} 60 80 3 0 {name=l34 sig_type=std_logic lab=vss}
N 60 160 60 180 {lab=n1}
C {devices/lab_pin.sym} 60 180 1 0 {name=l35 sig_type=std_logic lab=n1}
N 60 130 90 130 {lab=vss}
C {devices/lab_pin.sym} 90 130 2 0 {name=l36 sig_type=std_logic lab=vss}
T {10u ng=2: bottom plate back within} 110 85 0 0 0.2 0.2 {layer=4}
T {50 mV of vss in a half period at ss_cold} 110 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 130 0 0 {name=Mclamp2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 130 520 130 {lab=n1}
C {devices/lab_pin.sym} 500 130 0 0 {name=l37 sig_type=std_logic lab=n1}
N 560 100 560 80 {lab=vss}
C {devices/lab_pin.sym} 560 80 3 0 {name=l38 sig_type=std_logic lab=vss}
N 560 160 560 180 {lab=n2}
C {devices/lab_pin.sym} 560 180 1 0 {name=l39 sig_type=std_logic lab=n2}
N 560 130 590 130 {lab=vss}
C {devices/lab_pin.sym} 590 130 2 0 {name=l40 sig_type=std_logic lab=vss}
T {10u ng=2: bottom plate back within} 610 85 0 0 0.2 0.2 {layer=4}
T {50 mV of vss in a half period at ss_cold} 610 100 0 0 0.2 0.2 {layer=4}
T {transfer devices in isolated p-wells} 0 300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 420 0 0 {name=Mtransfer1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 420 20 420 {lab=n2}
C {devices/lab_pin.sym} 0 420 0 0 {name=l41 sig_type=std_logic lab=n2}
N 60 390 60 370 {lab=n1}
C {devices/lab_pin.sym} 60 370 3 0 {name=l42 sig_type=std_logic lab=n1}
N 60 450 60 470 {lab=vneg}
C {devices/lab_pin.sym} 60 470 1 0 {name=l43 sig_type=std_logic lab=vneg}
N 60 420 90 420 {lab=well1}
C {devices/lab_pin.sym} 90 420 2 0 {name=l44 sig_type=std_logic lab=well1}
T {10u ng=2: bottom plate to vneg within} 110 375 0 0 0.2 0.2 {layer=4}
T {a half period at ss_cold, body at source} 110 390 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 0 {name=Mwell1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 420 520 420 {lab=vneg}
C {devices/lab_pin.sym} 500 420 0 0 {name=l45 sig_type=std_logic lab=vneg}
N 560 390 560 370 {lab=well1}
C {devices/lab_pin.sym} 560 370 3 0 {name=l46 sig_type=std_logic lab=well1}
N 560 450 560 470 {lab=n1}
C {devices/lab_pin.sym} 560 470 1 0 {name=l47 sig_type=std_logic lab=n1}
N 560 420 590 420 {lab=well1}
C {devices/lab_pin.sym} 590 420 2 0 {name=l48 sig_type=std_logic lab=well1}
T {1u: well to n1 while n1 is} 610 375 0 0 0.2 0.2 {layer=4}
T {below vneg; loads only the well} 610 390 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=Mwell1_vneg
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 420 1020 420 {lab=n1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l49 sig_type=std_logic lab=n1}
N 1060 390 1060 370 {lab=well1}
C {devices/lab_pin.sym} 1060 370 3 0 {name=l50 sig_type=std_logic lab=well1}
N 1060 450 1060 470 {lab=vneg}
C {devices/lab_pin.sym} 1060 470 1 0 {name=l51 sig_type=std_logic lab=vneg}
N 1060 420 1090 420 {lab=well1}
C {devices/lab_pin.sym} 1090 420 2 0 {name=l52 sig_type=std_logic lab=well1}
T {1u: well to vneg while vneg} 1110 375 0 0 0.2 0.2 {layer=4}
T {is below n1; loads only the well} 1110 390 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 1540 430 0 0 {name=Dwell1
model=isolbox
l=8u
w=10u
spiceprefix=X
}
N 1540 370 1540 350 {lab=well1}
C {devices/lab_pin.sym} 1540 350 3 0 {name=l53 sig_type=std_logic lab=well1}
N 1540 430 1510 430 {lab=vdd}
C {devices/lab_pin.sym} 1510 430 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 1540 490 1540 510 {lab=vss}
C {devices/lab_pin.sym} 1540 510 1 0 {name=l55 sig_type=std_logic lab=vss}
T {10u x 8u: the transfer device} 1610 415 0 0 0.2 0.2 {layer=4}
T {and its two well switches} 1610 430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 640 0 0 {name=Mtransfer2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 640 20 640 {lab=n1}
C {devices/lab_pin.sym} 0 640 0 0 {name=l56 sig_type=std_logic lab=n1}
N 60 610 60 590 {lab=n2}
C {devices/lab_pin.sym} 60 590 3 0 {name=l57 sig_type=std_logic lab=n2}
N 60 670 60 690 {lab=vneg}
C {devices/lab_pin.sym} 60 690 1 0 {name=l58 sig_type=std_logic lab=vneg}
N 60 640 90 640 {lab=well2}
C {devices/lab_pin.sym} 90 640 2 0 {name=l59 sig_type=std_logic lab=well2}
T {10u ng=2: bottom plate to vneg within} 110 595 0 0 0.2 0.2 {layer=4}
T {a half period at ss_cold, body at source} 110 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 640 0 0 {name=Mwell2_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 640 520 640 {lab=vneg}
C {devices/lab_pin.sym} 500 640 0 0 {name=l60 sig_type=std_logic lab=vneg}
N 560 610 560 590 {lab=well2}
C {devices/lab_pin.sym} 560 590 3 0 {name=l61 sig_type=std_logic lab=well2}
N 560 670 560 690 {lab=n2}
C {devices/lab_pin.sym} 560 690 1 0 {name=l62 sig_type=std_logic lab=n2}
N 560 640 590 640 {lab=well2}
C {devices/lab_pin.sym} 590 640 2 0 {name=l63 sig_type=std_logic lab=well2}
T {1u: well to n2 while n2 is} 610 595 0 0 0.2 0.2 {layer=4}
T {below vneg; loads only the well} 610 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=Mwell2_vneg
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 640 1020 640 {lab=n2}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l64 sig_type=std_logic lab=n2}
N 1060 610 1060 590 {lab=well2}
C {devices/lab_pin.sym} 1060 590 3 0 {name=l65 sig_type=std_logic lab=well2}
N 1060 670 1060 690 {lab=vneg}
C {devices/lab_pin.sym} 1060 690 1 0 {name=l66 sig_type=std_logic lab=vneg}
N 1060 640 1090 640 {lab=well2}
C {devices/lab_pin.sym} 1090 640 2 0 {name=l67 sig_type=std_logic lab=well2}
T {1u: well to vneg while vneg} 1110 595 0 0 0.2 0.2 {layer=4}
T {is below n2; loads only the well} 1110 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 1540 650 0 0 {name=Dwell2
model=isolbox
l=8u
w=10u
spiceprefix=X
}
N 1540 590 1540 570 {lab=well2}
C {devices/lab_pin.sym} 1540 570 3 0 {name=l68 sig_type=std_logic lab=well2}
N 1540 650 1510 650 {lab=vdd}
C {devices/lab_pin.sym} 1510 650 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 1540 710 1540 730 {lab=vss}
C {devices/lab_pin.sym} 1540 730 1 0 {name=l70 sig_type=std_logic lab=vss}
T {10u x 8u: the transfer device} 1610 635 0 0 0.2 0.2 {layer=4}
T {and its two well switches} 1610 650 0 0 0.2 0.2 {layer=4}
T {reservoir} 0 800 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 40 910 0 0 {name=Creservoir
model=cap_cmim
w=87e-6
l=87e-6
m=1
spiceprefix=X
}
N 40 880 40 860 {lab=vneg}
C {devices/lab_pin.sym} 40 860 3 0 {name=l71 sig_type=std_logic lab=vneg}
N 40 940 40 960 {lab=vss}
C {devices/lab_pin.sym} 40 960 1 0 {name=l72 sig_type=std_logic lab=vss}
T {87u square: 11.4 pF, and 10.2 pF} 120 895 0 0 0.2 0.2 {layer=4}
T {with the best-case MIM of the ff corners} 120 910 0 0 0.2 0.2 {layer=4}
T {tie switch and its level shifter} 0 1060 0 0 0.35 0.35 {}
T {The shifter's pmos (n-well at vdd, drain down to vneg) and its nmos (p-well at vneg, drain up to vdd) see vdd - vneg from drain to body:} 0 1090 0 0 0.25 0.25 {}
T {1.98 V at ff_cold with vneg at -vdd/2, about 2.5 V with vneg left open. They are held to the hv 3.0 V, because the card's 1.6 V} 0 1110 0 0 0.25 0.25 {}
T {drain-body figure contradicts its own 3.3 V drain-source rating with the body at the source. The tie switch shares the p-well at vneg.} 0 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 1220 0 0 {name=Mp_nbias
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 1340 0 0 {name=Mn_nbias
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 30 1220 30 1340 {lab=nbias}
N -10 1280 30 1280 {lab=nbias}
C {devices/lab_pin.sym} -10 1280 0 0 {name=l73 sig_type=std_logic lab=nbias}
N 70 1250 70 1310 {lab=nbias_b}
N 70 1280 150 1280 {lab=nbias_b}
C {devices/lab_pin.sym} 150 1280 2 0 {name=l74 sig_type=std_logic lab=nbias_b}
N 70 1190 70 1170 {lab=vdd}
C {devices/lab_pin.sym} 70 1170 3 0 {name=l75 sig_type=std_logic lab=vdd}
N 70 1220 100 1220 {lab=vdd}
C {devices/lab_pin.sym} 100 1220 2 0 {name=l76 sig_type=std_logic lab=vdd}
N 70 1370 70 1390 {lab=vss}
C {devices/lab_pin.sym} 70 1390 1 0 {name=l77 sig_type=std_logic lab=vss}
N 70 1340 100 1340 {lab=vss}
C {devices/lab_pin.sym} 100 1340 2 0 {name=l78 sig_type=std_logic lab=vss}
T {1u: static, minimum} 160 1175 0 0 0.2 0.2 {layer=4}
T {drive for the shifter} 160 1190 0 0 0.2 0.2 {layer=4}
T {0.5u: static, minimum} 160 1370 0 0 0.2 0.2 {layer=4}
T {drive for the shifter} 160 1385 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1220 0 0 {name=Mp_shift1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 1220 520 1220 {lab=nbias}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l79 sig_type=std_logic lab=nbias}
N 560 1190 560 1170 {lab=vdd}
C {devices/lab_pin.sym} 560 1170 3 0 {name=l80 sig_type=std_logic lab=vdd}
N 560 1250 560 1270 {lab=tie_gate}
C {devices/lab_pin.sym} 560 1270 1 0 {name=l81 sig_type=std_logic lab=tie_gate}
N 560 1220 590 1220 {lab=vdd}
C {devices/lab_pin.sym} 590 1220 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {4u: with only vdd of drive, flips} 610 1175 0 0 0.2 0.2 {layer=4}
T {the latch at ss_cold with vneg at -1 V} 610 1190 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1220 0 0 {name=Mp_shift2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1000 1220 1020 1220 {lab=nbias_b}
C {devices/lab_pin.sym} 1000 1220 0 0 {name=l83 sig_type=std_logic lab=nbias_b}
N 1060 1190 1060 1170 {lab=vdd}
C {devices/lab_pin.sym} 1060 1170 3 0 {name=l84 sig_type=std_logic lab=vdd}
N 1060 1250 1060 1270 {lab=tie_gate_b}
C {devices/lab_pin.sym} 1060 1270 1 0 {name=l85 sig_type=std_logic lab=tie_gate_b}
N 1060 1220 1090 1220 {lab=vdd}
C {devices/lab_pin.sym} 1090 1220 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {4u: with only vdd of drive, flips} 1110 1175 0 0 0.2 0.2 {layer=4}
T {the latch at ss_cold with vneg at -1 V} 1110 1190 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1440 0 0 {name=Mn_shift1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1440 520 1440 {lab=tie_gate_b}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l87 sig_type=std_logic lab=tie_gate_b}
N 560 1410 560 1390 {lab=tie_gate}
C {devices/lab_pin.sym} 560 1390 3 0 {name=l88 sig_type=std_logic lab=tie_gate}
N 560 1470 560 1490 {lab=vneg}
C {devices/lab_pin.sym} 560 1490 1 0 {name=l89 sig_type=std_logic lab=vneg}
N 560 1440 590 1440 {lab=vneg}
C {devices/lab_pin.sym} 590 1440 2 0 {name=l90 sig_type=std_logic lab=vneg}
T {0.3u x 4u: long, so that the pmos} 610 1395 0 0 0.2 0.2 {layer=4}
T {overpowers it; the latch only holds} 610 1410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=Mn_shift2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 1440 1020 1440 {lab=tie_gate}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l91 sig_type=std_logic lab=tie_gate}
N 1060 1410 1060 1390 {lab=tie_gate_b}
C {devices/lab_pin.sym} 1060 1390 3 0 {name=l92 sig_type=std_logic lab=tie_gate_b}
N 1060 1470 1060 1490 {lab=vneg}
C {devices/lab_pin.sym} 1060 1490 1 0 {name=l93 sig_type=std_logic lab=vneg}
N 1060 1440 1090 1440 {lab=vneg}
C {devices/lab_pin.sym} 1090 1440 2 0 {name=l94 sig_type=std_logic lab=vneg}
T {0.3u x 4u: long, so that the pmos} 1110 1395 0 0 0.2 0.2 {layer=4}
T {overpowers it; the latch only holds} 1110 1410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1440 0 0 {name=Mtie
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 1440 1520 1440 {lab=tie_gate}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l95 sig_type=std_logic lab=tie_gate}
N 1560 1410 1560 1390 {lab=vss}
C {devices/lab_pin.sym} 1560 1390 3 0 {name=l96 sig_type=std_logic lab=vss}
N 1560 1470 1560 1490 {lab=vneg}
C {devices/lab_pin.sym} 1560 1490 1 0 {name=l97 sig_type=std_logic lab=vneg}
N 1560 1440 1590 1440 {lab=vneg}
C {devices/lab_pin.sym} 1590 1440 2 0 {name=l98 sig_type=std_logic lab=vneg}
T {20u ng=4: about 290 ohm at ss_cold,} 1610 1395 0 0 0.2 0.2 {layer=4}
T {14 mV under 50 uA with nbias low} 1610 1410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/isolbox.sym} 2040 1450 0 0 {name=Dtie_well
model=isolbox
l=10u
w=12u
spiceprefix=X
}
N 2040 1390 2040 1370 {lab=vneg}
C {devices/lab_pin.sym} 2040 1370 3 0 {name=l99 sig_type=std_logic lab=vneg}
N 2040 1450 2010 1450 {lab=vdd}
C {devices/lab_pin.sym} 2010 1450 0 0 {name=l100 sig_type=std_logic lab=vdd}
N 2040 1510 2040 1530 {lab=vss}
C {devices/lab_pin.sym} 2040 1530 1 0 {name=l101 sig_type=std_logic lab=vss}
T {12u x 10u: the shifter's nmos} 2110 1435 0 0 0.2 0.2 {layer=4}
T {and the tie switch} 2110 1450 0 0 0.2 0.2 {layer=4}
