waspfourthrow gain_curve bench: gain against available input power at 5 GHz on sp4t_core, for the datasheet
.include ../cells/sp4t_lmatch.spice

* core as drawn once its layout exists
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core

.include rf1_selected.inc

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

.save v(vs) v(rf1)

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
