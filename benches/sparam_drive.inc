* Gate drivers with their inputs, and the 50 ohm ports, shared by the S-parameter decks.
* selected<i> = 1 selects throw i. The deck defines chip_ground and the core.
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg chip_ground sp4t_driver
vdd vdd chip_ground {vdd}

* negative-bias generator with nbias low
vnbias nbias chip_ground 0
xoscillator nbias vneg phase phase_b vdd chip_ground sp4t_bias_osc
xpump phase phase_b nbias vneg vdd chip_ground sp4t_bias_pump

* The first Newton steps of the operating point, with the generator's isolated wells on their
* initial junction voltages, stop Sparse's pivoting at some corners and selections; KLU solves them.
.option klu

* driver inputs
.param selected1=0 selected2=0 selected3=0 selected4=0
vser1 ser_b1 chip_ground {vdd*(1-selected1)}
vser2 ser_b2 chip_ground {vdd*(1-selected2)}
vser3 ser_b3 chip_ground {vdd*(1-selected3)}
vser4 ser_b4 chip_ground {vdd*(1-selected4)}
vshu1 shu_b1 chip_ground {vdd*selected1}
vshu2 shu_b2 chip_ground {vdd*selected2}
vshu3 shu_b3 chip_ground {vdd*selected3}
vshu4 shu_b4 chip_ground {vdd*selected4}

* 50 ohm ports, rfc first
vp1 rfc 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf1 0 dc 0 ac 0 portnum 2 z0 50
vp3 rf2 0 dc 0 ac 0 portnum 3 z0 50
vp4 rf3 0 dc 0 ac 0 portnum 4 z0 50
vp5 rf4 0 dc 0 ac 0 portnum 5 z0 50
