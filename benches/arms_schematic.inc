* The four arm cells joined here, never through sp4t_core, so that a deck that includes this
* stays on the schematic once the core is drawn and extracted.
.include ../build/spice/sp4t_arm1.spice
.include ../build/spice/sp4t_arm2.spice
.include ../build/spice/sp4t_arm3.spice
.include ../build/spice/sp4t_arm4.spice

xarm1 com rf1 g_ser1 g_shi1 g_sho1 0 sp4t_arm1
xarm2 com rf2 g_ser2 g_shi2 g_sho2 0 sp4t_arm2
xarm3 com rf3 g_ser3 g_shi3 g_sho3 0 sp4t_arm3
xarm4 com rf4 g_ser4 g_shi4 g_sho4 0 sp4t_arm4
xrcom com 0 0 rhigh w=0.5e-6 l=6.4u b=0 m=1

* estimated wire loads of the star and the arm lines (150 um for rf1 and rf4, 80 um for rf2
* and rf3), which the arm cells no longer carry
ccom com 0 15f
cline1 rf1 0 12f
cline2 rf2 0 6.4f
cline3 rf3 0 6.4f
cline4 rf4 0 12f
