v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 120 150 -120 150 {}
L 4 -120 150 -120 -150 {}
L 4 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=ser_b1 dir=in}
T {ser_b1} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=ser_b2 dir=in}
T {ser_b2} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=ser_b3 dir=in}
T {ser_b3} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=ser_b4 dir=in}
T {ser_b4} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=shu_b1 dir=in}
T {shu_b1} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=shu_b2 dir=in}
T {shu_b2} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=shu_b3 dir=in}
T {shu_b3} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=shu_b4 dir=in}
T {shu_b4} -115 64 0 0 0.2 0.2 {}
L 4 120 -110 140 -110 {}
B 5 137.5 -112.5 142.5 -107.5 {name=g_ser1 dir=out}
T {g_ser1} 115 -116 0 1 0.2 0.2 {}
L 4 120 -90 140 -90 {}
B 5 137.5 -92.5 142.5 -87.5 {name=g_ser2 dir=out}
T {g_ser2} 115 -96 0 1 0.2 0.2 {}
L 4 120 -70 140 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=g_ser3 dir=out}
T {g_ser3} 115 -76 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=g_ser4 dir=out}
T {g_ser4} 115 -56 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=g_shi1 dir=out}
T {g_shi1} 115 -36 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=g_shi2 dir=out}
T {g_shi2} 115 -16 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=g_shi3 dir=out}
T {g_shi3} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=g_shi4 dir=out}
T {g_shi4} 115 24 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=g_sho1 dir=out}
T {g_sho1} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=g_sho2 dir=out}
T {g_sho2} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
B 5 137.5 87.5 142.5 92.5 {name=g_sho3 dir=out}
T {g_sho3} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
B 5 137.5 107.5 142.5 112.5 {name=g_sho4 dir=out}
T {g_sho4} 115 104 0 1 0.2 0.2 {}
L 4 0 -170 0 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
T {vdd} 5 -145 0 0 0.2 0.2 {}
L 4 40 150 40 170 {}
B 5 37.5 167.5 42.5 172.5 {name=vneg dir=inout}
T {vneg} 45 133 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
T {vss} 5 133 0 0 0.2 0.2 {}
T {@symname} -40 -190 0 0 0.25 0.25 {}
T {@name} -40 175 0 0 0.25 0.25 {}
