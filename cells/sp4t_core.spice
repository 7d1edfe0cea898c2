* sp4t_core: four arms joined at the common node
.subckt sp4t_core com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 vss

* arms
xarm1 com rf1 g_ser1 g_shi1 g_sho1 vss sp4t_arm1
xarm2 com rf2 g_ser2 g_shi2 g_sho2 vss sp4t_arm2
xarm3 com rf3 g_ser3 g_shi3 g_sho3 vss sp4t_arm3
xarm4 com rf4 g_ser4 g_shi4 g_sho4 vss sp4t_arm4

* common node bias, 20 kOhm
xrcom com vss vss rhigh w=0.5e-6 l=6.4u b=0 m=1

.ends
