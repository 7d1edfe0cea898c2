* arm 1 selected, arm 2 off, the driver holding arm 2's series gate
xarm1 com rf1 g_ser1 g_sho1 0 tiny_arm
xarm2 com rf2 g_ser2 g_sho2 0 tiny_arm
xdriver ctl g_ser2
+ vdd vneg 0 tiny_driver
rload1 rf1 0 50
