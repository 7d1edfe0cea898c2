waspfourthrow p1db_nbias bench: input 1 dB compression at 5 GHz in the negative-bias mode on sp4t_core
.include ../cells/sp4t_lmatch.spice

* core as drawn, rf1 selected
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core
.include rf1_selected.inc

* The pump starts from its settled state. The operating point holds vneg at -vdd/2, which a
* run of 4 ns could not reach from vss.
.ic v(vneg)={-vdd/2}

* 50 ohm source of available power (dBm)
.param available_power=-10
.param amplitude={sqrt(0.4*pwr(10, available_power/10))}
vsource vs 0 dc 0 sin(0 {amplitude} 5e9)
rsource vs rfc 50

* At ss_cold the operating point with nbias high fails in every stepping method, on the
* isolated wells' junctions, which carry almost no current there. 1 TOhm from every node to
* ground lets dynamic gmin stepping find it and leaks 1 pA per volt.
.option rshunt=1e12

.save v(vs) v(rf1) v(vneg)

* P1dB search from 15 dBm, shared with the other p1db decks
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam nbias_high = 1
set vneg_measures
set levels = ( -10 15 16 17 18 19 20 14 13 12 11 10 9 8 7 6 5 4 3 2 )
set start_level = 15
.include p1db_sweep.inc
.endc
.end
