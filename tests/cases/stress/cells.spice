** two arm cells and a driver, in the form that xschem writes
.subckt tiny_arm com rf g_ser g_sho vss
*.PININFO com:B rf:B g_ser:I g_sho:I vss:B
XMser com gate_ser rf vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1
XMsho rf gate_sho vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1
XRser g_ser gate_ser vss rhigh w=0.5e-6 l=2u m=1 b=0
XRsho g_sho gate_sho vss rhigh w=0.5e-6 l=2u m=1 b=0
.ends
.subckt tiny_driver ctl out vdd vneg
+ vss
*.PININFO ctl:I out:O vdd:B vneg:B vss:B
XMp out ctl vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMn out ctl vneg vneg sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMbuffer ctl_b ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDwell vneg vdd vss isolbox l=8u w=10u
.ends
