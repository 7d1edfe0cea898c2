waspfourthrow nbias_spurs bench: the pump's ripple on vneg and its transfer to the RF ports
.include ../cells/sp4t_lmatch.spice

* driver inputs with rf1 selected, shared by both circuits below
vdd vdd 0 {vdd}
vser1 ser_b1 0 0
vser2 ser_b2 0 {vdd}
vser3 ser_b3 0 {vdd}
vser4 ser_b4 0 {vdd}
vshu1 shu_b1 0 {vdd}
vshu2 shu_b2 0 0
vshu3 shu_b3 0 0
vshu4 shu_b4 0 0

* Ripple: the generator in the mode with the drivers as its load. The core hangs on the drivers'
* outputs through its 7 kOhm gate resistors and is left out of this circuit, because it adds
* little to the 11 pF of the reservoir and slows the transient several times over.
vnbias nbias 0 {vdd}
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump
xdriver_ripple ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ r_ser1 r_ser2 r_ser3 r_ser4 r_shi1 r_shi2 r_shi3 r_shi4 r_sho1 r_sho2 r_sho3 r_sho4
+ vdd vneg 0 sp4t_driver
.ic v(vneg)={-vdd/2}

* Transfer: the core, its drivers and 50 ohm at every port, with a unit AC source on the drivers'
* rail at vneg's level. It sets only the small-signal transfer and never supplies the rail of
* the ripple circuit.
xmatch rfc com sp4t_lmatch
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 0 sp4t_core
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd rail 0 sp4t_driver
vrail rail 0 dc {-vdd/2} ac 1
rport rfc 0 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

* At ss_cold the operating point with nbias high fails in every stepping method, on the
* isolated wells' junctions, which carry almost no current there. 1 TOhm from every node to
* ground lets dynamic gmin stepping find it and leaks 1 pA per volt.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vneg) v(phase)

* Ripple after the start, 1.31 us sampled each 40 ps, 2^15 points. The record holds at least
* one burst of the skip-mode loop and the decay after it.
tran 40p 2.3107u 1u 40p
meas tran vneg_max_v max v(vneg)
meas tran vneg_min_v min v(vneg)
linearize v(vneg) v(phase)
wrdata ripple.dat v(vneg) v(phase)
destroy all

save all
ac dec 50 0.5meg 12g
wrdata transfer.dat mag(v(rfc)) mag(v(rf1)) mag(v(rf2)) mag(v(rf3)) mag(v(rf4))
.endc
.end
