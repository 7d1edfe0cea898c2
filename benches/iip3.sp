waspfourthrow iip3 bench: two-tone third-order intercept at 5 GHz on sp4t_core
.include ../cells/sp4t_lmatch.spice

* core as drawn once its layout exists
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core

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

* two tones of 0 dBm each, and loads
.param amplitude={sqrt(0.4*pwr(10, 0/10))}
vtone1 vs mid dc 0 sin(0 {amplitude} 4.95e9)
vtone2 mid 0 dc 0 sin(0 {amplitude} 5.05e9)
rsource vs rfc 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(vs) v(rf1) )
save $probes

* The run is 2 ns of settling and then 20 ns, the common period of both tones.
tran 2p 22.1n 0 2p
wrdata iip3.dat $probes
.endc
.end
