* drivers with rf1 selected, and the 50 ohm loads of the four throws
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg 0 sp4t_driver
vdd vdd 0 {vdd}

* negative-bias generator, nbias low unless a deck alters nbias_high
.param nbias_high=0
vnbias nbias 0 {vdd*nbias_high}
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump

* The first Newton steps of the operating point, with the generator's isolated wells on their
* initial junction voltages, stop Sparse's pivoting at some corners; KLU solves them.
.option klu

vser1 ser_b1 0 0
vser2 ser_b2 0 {vdd}
vser3 ser_b3 0 {vdd}
vser4 ser_b4 0 {vdd}
vshu1 shu_b1 0 {vdd}
vshu2 shu_b2 0 0
vshu3 shu_b3 0 0
vshu4 shu_b4 0 0

rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50
