v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -480 20 -480 {lab=com}
N 20 -480 20 -430 {lab=com}
N -200 -400 -110 -400 {lab=g_ser}
N -50 -400 -20 -400 {lab=gate_ser}
N 20 -370 20 -300 {lab=rf}
N 20 -300 140 -300 {lab=rf}
N 140 -300 240 -300 {lab=rf}
N 240 -300 340 -300 {lab=rf}
N 340 -300 600 -300 {lab=rf}
N 140 -300 140 -270 {lab=rf}
N 240 -300 240 -270 {lab=rf}
N 340 -300 340 -270 {lab=rf}
N -200 -240 10 -240 {lab=g_shi}
N 70 -240 100 -240 {lab=gate_shi}
N 380 -240 410 -240 {lab=gate_sho}
N 470 -240 540 -240 {lab=g_sho}
N 140 -210 140 -160 {lab=vss}
N 240 -210 240 -160 {lab=vss}
N 340 -210 340 -160 {lab=vss}
N -200 -160 140 -160 {lab=vss}
N 140 -160 240 -160 {lab=vss}
N 240 -160 340 -160 {lab=vss}
T {Arm 3 of the SP4T core, com to rf3} -200 -580 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -480 2 0 {name=p_com lab=com}
C {devices/ipin.sym} -200 -400 0 0 {name=p_g_ser lab=g_ser}
C {devices/ipin.sym} -200 -240 0 0 {name=p_g_shi lab=g_shi}
C {devices/iopin.sym} -200 -160 2 0 {name=p_vss lab=vss}
C {devices/iopin.sym} 600 -300 0 0 {name=p_rf lab=rf}
C {devices/ipin.sym} 540 -240 2 0 {name=p_g_sho lab=g_sho}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -400 0 0 {name=Mser l=0.13u w=70u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l_Mser_b lab=vss}
T {8 fingers of 8.75 um, about 2 dB of loss at ss_hot} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 120 -240 0 0 {name=Mshi l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -240 2 0 {name=l_Mshi_b lab=vss}
T {shorts the series off coupling} 100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 360 -240 0 1 {name=Msho l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l_Msho_b lab=vss}
T {sized for an 80 um line, drawn 42 um} 300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -80 -400 3 0 {name=Rser w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {7 kOhm, so the gate floats at RF} -180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 40 -240 3 0 {name=Rshi w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {7 kOhm, as the series gate} -180 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 -240 1 0 {name=Rsho w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {7 kOhm, as the series gate} 400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 -240 0 0 {name=Rbias w=0.5e-6 l=6.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kOhm holds rf at 0 V DC} 250 -290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -20 -400 0 0 {name=l_gate_ser lab=gate_ser}
C {devices/lab_wire.sym} 100 -240 0 0 {name=l_gate_shi lab=gate_shi}
C {devices/lab_wire.sym} 380 -240 0 0 {name=l_gate_sho lab=gate_sho}
