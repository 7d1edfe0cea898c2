* four-arm core for the model fit's tests, written by hand in the extraction's form
.subckt sp4t_core com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4
+ g_sho1 g_sho2 g_sho3 g_sho4 vss
Xs1 rf1 gate_ser1 com vss sg13_lv_nmos w=70u ng=8 l=0.13u rfmode=1
Xi1 rf1 gate_shi1 vss vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xo1 vss gate_sho1 rf1 vss sg13_lv_nmos w=80u ng=8 l=0.13u rfmode=1
Xrs1 g_ser1 gate_ser1 vss rhigh l=2.06u w=0.5u
Xri1 gate_shi1 g_shi1 vss rhigh l=2.06u w=0.5u
Xro1 g_sho1 gate_sho1 vss rhigh l=2.06u w=0.5u
Xb1 rf1 vss vss rhigh l=6.4u w=0.5u
Cc1 com rf1 10f
Cl1 rf1 vss 10f
Cg1 com gate_ser1 5f
Cp1 g_ser1 vss 5f
Xs2 rf2 gate_ser2 com vss sg13_lv_nmos w=70u ng=8 l=0.13u rfmode=1
Xi2 rf2 gate_shi2 vss vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xo2 vss gate_sho2 rf2 vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xrs2 g_ser2 gate_ser2 vss rhigh l=2.06u w=0.5u
Xri2 gate_shi2 g_shi2 vss rhigh l=2.06u w=0.5u
Xro2 g_sho2 gate_sho2 vss rhigh l=2.06u w=0.5u
Xb2 rf2 vss vss rhigh l=6.4u w=0.5u
Cc2 com rf2 10f
Cl2 rf2 vss 20f
Cg2 com gate_ser2 5f
Cp2 g_ser2 vss 5f
Xs3 rf3 gate_ser3 com vss sg13_lv_nmos w=70u ng=8 l=0.13u rfmode=1
Xi3 rf3 gate_shi3 vss vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xo3 vss gate_sho3 rf3 vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xrs3 g_ser4 gate_ser3 vss rhigh l=2.06u w=0.5u
Xri3 gate_shi3 g_shi3 vss rhigh l=2.06u w=0.5u
Xro3 g_sho3 gate_sho3 vss rhigh l=2.06u w=0.5u
Xb3 rf3 vss vss rhigh l=6.4u w=0.5u
Cc3 com rf3 10f
Cl3 rf3 vss 30f
Cg3 com gate_ser3 5f
Cp3 g_ser3 vss 5f
Xs4 rf4 gate_ser4 com vss sg13_lv_nmos w=70u ng=8 l=0.13u rfmode=1
Xi4 rf4 gate_shi4 vss vss sg13_lv_nmos w=72u ng=8 l=0.13u rfmode=1
Xo4 vss gate_sho4 rf4 vss sg13_lv_nmos w=80u ng=8 l=0.13u rfmode=1
Xrs4 g_ser4 gate_ser4 vss rhigh l=2.06u w=0.5u
Xri4 gate_shi4 g_shi4 vss rhigh l=2.06u w=0.5u
Xro4 g_sho4 gate_sho4 vss rhigh l=2.06u w=0.5u
Xb4 rf4 vss vss rhigh l=6.4u w=0.5u
Cc4 com rf4 10f
Cl4 rf4 vss 40f
Cg4 com gate_ser4 5f
Cp4 g_ser4 vss 5f
Xbc vss com vss rhigh l=6.4u w=0.5u
Cw1 com vss 20f
Cw2 com piece 0.1f
Cw3 piece vss 1f
Cw4 rf2 piece2 2e-16
Cw5 piece vss 3f
Rfloat0 piece 0 1e15
Rfloat1 piece2 0 1e15
.ends sp4t_core
