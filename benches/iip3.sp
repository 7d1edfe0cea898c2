waspfourthrow iip3 bench: two-tone third-order intercept at 5 GHz on sp4t_core
.include ../cells/sp4t_lmatch.spice

* core as drawn once its layout exists
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core

.include rf1_selected.inc

* two tones 100 MHz apart at 0 dBm available each
.param amplitude={sqrt(0.4*pwr(10, 0/10))}
vtone1 vs mid dc 0 sin(0 {amplitude} 4.95e9)
vtone2 mid 0 dc 0 sin(0 {amplitude} 5.05e9)
rsource vs rfc 50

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
