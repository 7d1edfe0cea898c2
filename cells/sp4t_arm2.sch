v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Arm 2 of the SP4T core, com to rf2} -440 -640 0 0 0.4 0.4 {}
C {iopin.sym} -440 -560 0 0 {name=p_com lab=com}
C {iopin.sym} -440 -530 0 0 {name=p_rf lab=rf}
C {ipin.sym} -440 -500 0 0 {name=p_g_ser lab=g_ser}
C {ipin.sym} -440 -470 0 0 {name=p_g_shi lab=g_shi}
C {ipin.sym} -440 -440 0 0 {name=p_g_sho lab=g_sho}
C {iopin.sym} -440 -410 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -400 0 0 {name=Mser l=0.13u w=70u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 -430 2 0 {name=l_Mser_d lab=com}
C {lab_pin.sym} -20 -400 0 0 {name=l_Mser_g lab=gate_ser}
C {lab_pin.sym} 20 -370 2 0 {name=l_Mser_s lab=rf}
C {lab_pin.sym} 20 -400 2 0 {name=l_Mser_b lab=vss}
T {series: about 2 dB of loss at ss_hot on the RF card, 8 fingers of 8.75 um} 60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -200 0 0 {name=Mshi l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l_Mshi_d lab=rf}
C {lab_pin.sym} -20 -200 0 0 {name=l_Mshi_g lab=gate_shi}
C {lab_pin.sym} 20 -170 2 0 {name=l_Mshi_s lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l_Mshi_b lab=vss}
T {inner shunt: shorts the series off coupling at its source} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=Msho l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_Msho_d lab=rf}
C {lab_pin.sym} -20 0 0 0 {name=l_Msho_g lab=gate_sho}
C {lab_pin.sym} 20 30 2 0 {name=l_Msho_s lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_Msho_b lab=vss}
T {output shunt: sized for the 80 um line of this throw} 60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -400 0 0 {name=Rser w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l_Rser_p lab=g_ser}
C {lab_pin.sym} -300 -370 0 0 {name=l_Rser_m lab=gate_ser}
T {7 kOhm at typical: the gate floats at RF} -260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -200 0 0 {name=Rshi w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -230 0 0 {name=l_Rshi_p lab=g_shi}
C {lab_pin.sym} -300 -170 0 0 {name=l_Rshi_m lab=gate_shi}
T {7 kOhm, as the series gate} -260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=Rsho w=0.5e-6 l=2.06u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l_Rsho_p lab=g_sho}
C {lab_pin.sym} -300 30 0 0 {name=l_Rsho_m lab=gate_sho}
T {7 kOhm, as the series gate} -260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=Rbias w=0.5e-6 l=6.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l_Rbias_p lab=rf}
C {lab_pin.sym} 400 -170 0 0 {name=l_Rbias_m lab=vss}
T {20 kOhm holds rf at 0 V DC} 440 -210 0 0 0.2 0.2 {}
