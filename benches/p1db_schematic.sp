waspfourthrow p1db_schematic bench: input 1 dB compression at 5 GHz, arms joined here
.include ../cells/sp4t_lmatch.spice
.include ../build/spice/sp4t_arm1.spice
.include ../build/spice/sp4t_arm2.spice
.include ../build/spice/sp4t_arm3.spice
.include ../build/spice/sp4t_arm4.spice

* The four arms are joined here, never through sp4t_core, so that this deck stays on the
* schematic once the core is drawn and extracted.
xmatch rfc com sp4t_lmatch
xarm1 com rf1 g_ser1 g_shi1 g_sho1 0 sp4t_arm1
xarm2 com rf2 g_ser2 g_shi2 g_sho2 0 sp4t_arm2
xarm3 com rf3 g_ser3 g_shi3 g_sho3 0 sp4t_arm3
xarm4 com rf4 g_ser4 g_shi4 g_sho4 0 sp4t_arm4
xrcom com 0 0 rhigh w=0.5e-6 l=6.4u b=0 m=1

* The arm cells no longer carry wire loads now that the core is drawn, so this deck adds the
* estimated loads of the star and of the arm lines (150 um for rf1 and rf4, 80 um for rf2 and rf3).
ccom com 0 15f
cline1 rf1 0 12f
cline2 rf2 0 6.4f
cline3 rf3 0 6.4f
cline4 rf4 0 12f

* drivers, rf1 selected
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd 0 sp4t_driver
vdd vdd 0 {vdd}
vser1 ser_b1 0 0
vser2 ser_b2 0 {vdd}
vser3 ser_b3 0 {vdd}
vser4 ser_b4 0 {vdd}
vshu1 shu_b1 0 {vdd}
vshu2 shu_b2 0 0
vshu3 shu_b3 0 0
vshu4 shu_b4 0 0

* source and loads
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -10 -8 -6 -4 -2 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam available_power = $level
  reset
  tran 2p 4n 0 2p
  wrdata p1db_{$level}.dat v(vs) v(rf1)
  destroy all
end
.endc
.end
