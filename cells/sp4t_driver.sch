v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -360 -80 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -20 0 0 {name=p_ser_b1 lab=ser_b1}
C {devices/ipin.sym} -300 10 0 0 {name=p_ser_b2 lab=ser_b2}
C {devices/ipin.sym} -300 40 0 0 {name=p_ser_b3 lab=ser_b3}
C {devices/ipin.sym} -300 70 0 0 {name=p_ser_b4 lab=ser_b4}
C {devices/ipin.sym} -300 100 0 0 {name=p_shu_b1 lab=shu_b1}
C {devices/ipin.sym} -300 130 0 0 {name=p_shu_b2 lab=shu_b2}
C {devices/ipin.sym} -300 160 0 0 {name=p_shu_b3 lab=shu_b3}
C {devices/ipin.sym} -300 190 0 0 {name=p_shu_b4 lab=shu_b4}
C {devices/opin.sym} -300 220 0 0 {name=p_g_ser1 lab=g_ser1}
C {devices/opin.sym} -300 250 0 0 {name=p_g_ser2 lab=g_ser2}
C {devices/opin.sym} -300 280 0 0 {name=p_g_ser3 lab=g_ser3}
C {devices/opin.sym} -300 310 0 0 {name=p_g_ser4 lab=g_ser4}
C {devices/opin.sym} -300 340 0 0 {name=p_g_shi1 lab=g_shi1}
C {devices/opin.sym} -300 370 0 0 {name=p_g_shi2 lab=g_shi2}
C {devices/opin.sym} -300 400 0 0 {name=p_g_shi3 lab=g_shi3}
C {devices/opin.sym} -300 430 0 0 {name=p_g_shi4 lab=g_shi4}
C {devices/opin.sym} -300 460 0 0 {name=p_g_sho1 lab=g_sho1}
C {devices/opin.sym} -300 490 0 0 {name=p_g_sho2 lab=g_sho2}
C {devices/opin.sym} -300 520 0 0 {name=p_g_sho3 lab=g_sho3}
C {devices/opin.sym} -300 550 0 0 {name=p_g_sho4 lab=g_sho4}
C {devices/iopin.sym} -300 580 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 610 0 0 {name=p_vss lab=vss}
T {Each inverter drives one switch gate through the arm's 7 kOhm rhigh, which sets the time constant.} 0 -260 0 0 0.35 0.35 {}
T {Sizes put the output resistance at 430 to 480 ohm at ss_cold (1.08 V, -40 C), under 5% of the rhigh there,} 0 -230 0 0 0.35 0.35 {}
T {and keep the input near four inverter loads, so a _1 flop output drives it. Minimum length keeps the idle leakage at a few nA.} 0 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=Mpser1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mnser1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 190 -70 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 190 -55 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 190 140 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 190 155 0 0 0.2 0.2 {layer=4}
N 80 -20 80 100 {lab=ser_b1}
N 40 40 80 40 {lab=ser_b1}
C {devices/lab_pin.sym} 40 40 0 0 {name=l_ser1_in sig_type=std_logic lab=ser_b1}
N 120 10 120 70 {lab=g_ser1}
N 120 40 300 40 {lab=g_ser1}
C {devices/lab_pin.sym} 300 40 2 0 {name=l_ser1_out sig_type=std_logic lab=g_ser1}
C {devices/lab_pin.sym} 120 -50 3 0 {name=l_ser1_ps sig_type=std_logic lab=vdd}
N 120 -20 150 -20 {lab=vdd}
C {devices/lab_pin.sym} 150 -20 2 0 {name=l_ser1_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 130 1 0 {name=l_ser1_ns sig_type=std_logic lab=vss}
N 120 100 150 100 {lab=vss}
C {devices/lab_pin.sym} 150 100 2 0 {name=l_ser1_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 70 0 0 {name=Cwser1
m=1
value=5f
}
C {devices/lab_pin.sym} 240 100 1 0 {name=l_ser1_cw sig_type=std_logic lab=vss}
T {estimated wire load} 250 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -20 0 0 {name=Mpser2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=Mnser2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 630 -70 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 630 -55 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 630 140 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 630 155 0 0 0.2 0.2 {layer=4}
N 520 -20 520 100 {lab=ser_b2}
N 480 40 520 40 {lab=ser_b2}
C {devices/lab_pin.sym} 480 40 0 0 {name=l_ser2_in sig_type=std_logic lab=ser_b2}
N 560 10 560 70 {lab=g_ser2}
N 560 40 740 40 {lab=g_ser2}
C {devices/lab_pin.sym} 740 40 2 0 {name=l_ser2_out sig_type=std_logic lab=g_ser2}
C {devices/lab_pin.sym} 560 -50 3 0 {name=l_ser2_ps sig_type=std_logic lab=vdd}
N 560 -20 590 -20 {lab=vdd}
C {devices/lab_pin.sym} 590 -20 2 0 {name=l_ser2_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 130 1 0 {name=l_ser2_ns sig_type=std_logic lab=vss}
N 560 100 590 100 {lab=vss}
C {devices/lab_pin.sym} 590 100 2 0 {name=l_ser2_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 70 0 0 {name=Cwser2
m=1
value=5f
}
C {devices/lab_pin.sym} 680 100 1 0 {name=l_ser2_cw sig_type=std_logic lab=vss}
T {estimated wire load} 690 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -20 0 0 {name=Mpser3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=Mnser3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1070 -70 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1070 -55 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1070 140 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1070 155 0 0 0.2 0.2 {layer=4}
N 960 -20 960 100 {lab=ser_b3}
N 920 40 960 40 {lab=ser_b3}
C {devices/lab_pin.sym} 920 40 0 0 {name=l_ser3_in sig_type=std_logic lab=ser_b3}
N 1000 10 1000 70 {lab=g_ser3}
N 1000 40 1180 40 {lab=g_ser3}
C {devices/lab_pin.sym} 1180 40 2 0 {name=l_ser3_out sig_type=std_logic lab=g_ser3}
C {devices/lab_pin.sym} 1000 -50 3 0 {name=l_ser3_ps sig_type=std_logic lab=vdd}
N 1000 -20 1030 -20 {lab=vdd}
C {devices/lab_pin.sym} 1030 -20 2 0 {name=l_ser3_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 130 1 0 {name=l_ser3_ns sig_type=std_logic lab=vss}
N 1000 100 1030 100 {lab=vss}
C {devices/lab_pin.sym} 1030 100 2 0 {name=l_ser3_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 70 0 0 {name=Cwser3
m=1
value=5f
}
C {devices/lab_pin.sym} 1120 100 1 0 {name=l_ser3_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1130 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -20 0 0 {name=Mpser4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=Mnser4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1510 -70 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1510 -55 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1510 140 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1510 155 0 0 0.2 0.2 {layer=4}
N 1400 -20 1400 100 {lab=ser_b4}
N 1360 40 1400 40 {lab=ser_b4}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l_ser4_in sig_type=std_logic lab=ser_b4}
N 1440 10 1440 70 {lab=g_ser4}
N 1440 40 1620 40 {lab=g_ser4}
C {devices/lab_pin.sym} 1620 40 2 0 {name=l_ser4_out sig_type=std_logic lab=g_ser4}
C {devices/lab_pin.sym} 1440 -50 3 0 {name=l_ser4_ps sig_type=std_logic lab=vdd}
N 1440 -20 1470 -20 {lab=vdd}
C {devices/lab_pin.sym} 1470 -20 2 0 {name=l_ser4_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 130 1 0 {name=l_ser4_ns sig_type=std_logic lab=vss}
N 1440 100 1470 100 {lab=vss}
C {devices/lab_pin.sym} 1470 100 2 0 {name=l_ser4_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1560 70 0 0 {name=Cwser4
m=1
value=5f
}
C {devices/lab_pin.sym} 1560 100 1 0 {name=l_ser4_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1570 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=Mpshi1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=Mnshi1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 190 350 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 190 365 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 190 560 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 190 575 0 0 0.2 0.2 {layer=4}
N 80 400 80 520 {lab=shu_b1}
N 40 460 80 460 {lab=shu_b1}
C {devices/lab_pin.sym} 40 460 0 0 {name=l_shi1_in sig_type=std_logic lab=shu_b1}
N 120 430 120 490 {lab=g_shi1}
N 120 460 300 460 {lab=g_shi1}
C {devices/lab_pin.sym} 300 460 2 0 {name=l_shi1_out sig_type=std_logic lab=g_shi1}
C {devices/lab_pin.sym} 120 370 3 0 {name=l_shi1_ps sig_type=std_logic lab=vdd}
N 120 400 150 400 {lab=vdd}
C {devices/lab_pin.sym} 150 400 2 0 {name=l_shi1_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 550 1 0 {name=l_shi1_ns sig_type=std_logic lab=vss}
N 120 520 150 520 {lab=vss}
C {devices/lab_pin.sym} 150 520 2 0 {name=l_shi1_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 490 0 0 {name=Cwshi1
m=1
value=5f
}
C {devices/lab_pin.sym} 240 520 1 0 {name=l_shi1_cw sig_type=std_logic lab=vss}
T {estimated wire load} 250 480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 400 0 0 {name=Mpshi2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 520 0 0 {name=Mnshi2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 630 350 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 630 365 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 630 560 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 630 575 0 0 0.2 0.2 {layer=4}
N 520 400 520 520 {lab=shu_b2}
N 480 460 520 460 {lab=shu_b2}
C {devices/lab_pin.sym} 480 460 0 0 {name=l_shi2_in sig_type=std_logic lab=shu_b2}
N 560 430 560 490 {lab=g_shi2}
N 560 460 740 460 {lab=g_shi2}
C {devices/lab_pin.sym} 740 460 2 0 {name=l_shi2_out sig_type=std_logic lab=g_shi2}
C {devices/lab_pin.sym} 560 370 3 0 {name=l_shi2_ps sig_type=std_logic lab=vdd}
N 560 400 590 400 {lab=vdd}
C {devices/lab_pin.sym} 590 400 2 0 {name=l_shi2_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 550 1 0 {name=l_shi2_ns sig_type=std_logic lab=vss}
N 560 520 590 520 {lab=vss}
C {devices/lab_pin.sym} 590 520 2 0 {name=l_shi2_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 490 0 0 {name=Cwshi2
m=1
value=5f
}
C {devices/lab_pin.sym} 680 520 1 0 {name=l_shi2_cw sig_type=std_logic lab=vss}
T {estimated wire load} 690 480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=Mpshi3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 520 0 0 {name=Mnshi3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1070 350 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1070 365 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1070 560 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1070 575 0 0 0.2 0.2 {layer=4}
N 960 400 960 520 {lab=shu_b3}
N 920 460 960 460 {lab=shu_b3}
C {devices/lab_pin.sym} 920 460 0 0 {name=l_shi3_in sig_type=std_logic lab=shu_b3}
N 1000 430 1000 490 {lab=g_shi3}
N 1000 460 1180 460 {lab=g_shi3}
C {devices/lab_pin.sym} 1180 460 2 0 {name=l_shi3_out sig_type=std_logic lab=g_shi3}
C {devices/lab_pin.sym} 1000 370 3 0 {name=l_shi3_ps sig_type=std_logic lab=vdd}
N 1000 400 1030 400 {lab=vdd}
C {devices/lab_pin.sym} 1030 400 2 0 {name=l_shi3_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 550 1 0 {name=l_shi3_ns sig_type=std_logic lab=vss}
N 1000 520 1030 520 {lab=vss}
C {devices/lab_pin.sym} 1030 520 2 0 {name=l_shi3_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 490 0 0 {name=Cwshi3
m=1
value=5f
}
C {devices/lab_pin.sym} 1120 520 1 0 {name=l_shi3_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1130 480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 400 0 0 {name=Mpshi4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 520 0 0 {name=Mnshi4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1510 350 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1510 365 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1510 560 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1510 575 0 0 0.2 0.2 {layer=4}
N 1400 400 1400 520 {lab=shu_b4}
N 1360 460 1400 460 {lab=shu_b4}
C {devices/lab_pin.sym} 1360 460 0 0 {name=l_shi4_in sig_type=std_logic lab=shu_b4}
N 1440 430 1440 490 {lab=g_shi4}
N 1440 460 1620 460 {lab=g_shi4}
C {devices/lab_pin.sym} 1620 460 2 0 {name=l_shi4_out sig_type=std_logic lab=g_shi4}
C {devices/lab_pin.sym} 1440 370 3 0 {name=l_shi4_ps sig_type=std_logic lab=vdd}
N 1440 400 1470 400 {lab=vdd}
C {devices/lab_pin.sym} 1470 400 2 0 {name=l_shi4_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 550 1 0 {name=l_shi4_ns sig_type=std_logic lab=vss}
N 1440 520 1470 520 {lab=vss}
C {devices/lab_pin.sym} 1470 520 2 0 {name=l_shi4_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1560 490 0 0 {name=Cwshi4
m=1
value=5f
}
C {devices/lab_pin.sym} 1560 520 1 0 {name=l_shi4_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1570 480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 820 0 0 {name=Mpsho1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 940 0 0 {name=Mnsho1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 190 770 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 190 785 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 190 980 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 190 995 0 0 0.2 0.2 {layer=4}
N 80 820 80 940 {lab=shu_b1}
N 40 880 80 880 {lab=shu_b1}
C {devices/lab_pin.sym} 40 880 0 0 {name=l_sho1_in sig_type=std_logic lab=shu_b1}
N 120 850 120 910 {lab=g_sho1}
N 120 880 300 880 {lab=g_sho1}
C {devices/lab_pin.sym} 300 880 2 0 {name=l_sho1_out sig_type=std_logic lab=g_sho1}
C {devices/lab_pin.sym} 120 790 3 0 {name=l_sho1_ps sig_type=std_logic lab=vdd}
N 120 820 150 820 {lab=vdd}
C {devices/lab_pin.sym} 150 820 2 0 {name=l_sho1_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 970 1 0 {name=l_sho1_ns sig_type=std_logic lab=vss}
N 120 940 150 940 {lab=vss}
C {devices/lab_pin.sym} 150 940 2 0 {name=l_sho1_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 910 0 0 {name=Cwsho1
m=1
value=5f
}
C {devices/lab_pin.sym} 240 940 1 0 {name=l_sho1_cw sig_type=std_logic lab=vss}
T {estimated wire load} 250 900 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 820 0 0 {name=Mpsho2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 940 0 0 {name=Mnsho2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 630 770 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 630 785 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 630 980 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 630 995 0 0 0.2 0.2 {layer=4}
N 520 820 520 940 {lab=shu_b2}
N 480 880 520 880 {lab=shu_b2}
C {devices/lab_pin.sym} 480 880 0 0 {name=l_sho2_in sig_type=std_logic lab=shu_b2}
N 560 850 560 910 {lab=g_sho2}
N 560 880 740 880 {lab=g_sho2}
C {devices/lab_pin.sym} 740 880 2 0 {name=l_sho2_out sig_type=std_logic lab=g_sho2}
C {devices/lab_pin.sym} 560 790 3 0 {name=l_sho2_ps sig_type=std_logic lab=vdd}
N 560 820 590 820 {lab=vdd}
C {devices/lab_pin.sym} 590 820 2 0 {name=l_sho2_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 970 1 0 {name=l_sho2_ns sig_type=std_logic lab=vss}
N 560 940 590 940 {lab=vss}
C {devices/lab_pin.sym} 590 940 2 0 {name=l_sho2_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 910 0 0 {name=Cwsho2
m=1
value=5f
}
C {devices/lab_pin.sym} 680 940 1 0 {name=l_sho2_cw sig_type=std_logic lab=vss}
T {estimated wire load} 690 900 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 820 0 0 {name=Mpsho3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 940 0 0 {name=Mnsho3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1070 770 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1070 785 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1070 980 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1070 995 0 0 0.2 0.2 {layer=4}
N 960 820 960 940 {lab=shu_b3}
N 920 880 960 880 {lab=shu_b3}
C {devices/lab_pin.sym} 920 880 0 0 {name=l_sho3_in sig_type=std_logic lab=shu_b3}
N 1000 850 1000 910 {lab=g_sho3}
N 1000 880 1180 880 {lab=g_sho3}
C {devices/lab_pin.sym} 1180 880 2 0 {name=l_sho3_out sig_type=std_logic lab=g_sho3}
C {devices/lab_pin.sym} 1000 790 3 0 {name=l_sho3_ps sig_type=std_logic lab=vdd}
N 1000 820 1030 820 {lab=vdd}
C {devices/lab_pin.sym} 1030 820 2 0 {name=l_sho3_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 970 1 0 {name=l_sho3_ns sig_type=std_logic lab=vss}
N 1000 940 1030 940 {lab=vss}
C {devices/lab_pin.sym} 1030 940 2 0 {name=l_sho3_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 910 0 0 {name=Cwsho3
m=1
value=5f
}
C {devices/lab_pin.sym} 1120 940 1 0 {name=l_sho3_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1130 900 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 820 0 0 {name=Mpsho4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 940 0 0 {name=Mnsho4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6u ng=2: about 480 ohm at ss_cold,} 1510 770 0 0 0.2 0.2 {layer=4}
T {3x the nmos width for matched pull} 1510 785 0 0 0.2 0.2 {layer=4}
T {2u: about 430 ohm at ss_cold,} 1510 980 0 0 0.2 0.2 {layer=4}
T {input about 4x a _1 inverter} 1510 995 0 0 0.2 0.2 {layer=4}
N 1400 820 1400 940 {lab=shu_b4}
N 1360 880 1400 880 {lab=shu_b4}
C {devices/lab_pin.sym} 1360 880 0 0 {name=l_sho4_in sig_type=std_logic lab=shu_b4}
N 1440 850 1440 910 {lab=g_sho4}
N 1440 880 1620 880 {lab=g_sho4}
C {devices/lab_pin.sym} 1620 880 2 0 {name=l_sho4_out sig_type=std_logic lab=g_sho4}
C {devices/lab_pin.sym} 1440 790 3 0 {name=l_sho4_ps sig_type=std_logic lab=vdd}
N 1440 820 1470 820 {lab=vdd}
C {devices/lab_pin.sym} 1470 820 2 0 {name=l_sho4_pb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 970 1 0 {name=l_sho4_ns sig_type=std_logic lab=vss}
N 1440 940 1470 940 {lab=vss}
C {devices/lab_pin.sym} 1470 940 2 0 {name=l_sho4_nb sig_type=std_logic lab=vss}
C {devices/capa.sym} 1560 910 0 0 {name=Cwsho4
m=1
value=5f
}
C {devices/lab_pin.sym} 1560 940 1 0 {name=l_sho4_cw sig_type=std_logic lab=vss}
T {estimated wire load} 1570 900 0 0 0.2 0.2 {layer=4}
