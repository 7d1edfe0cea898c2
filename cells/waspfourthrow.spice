* waspfourthrow: SP4T band-select switch with its sequencer, gate drivers and negative-bias generator
.subckt waspfourthrow rfc rf1 rf2 rf3 rf4 sel0 sel1 en clk nbias vdd vss

* matching inductor
xmatch rfc com sp4t_lmatch

* switch core
xcore com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4
+ g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4 vss sp4t_core

* gate drivers, pulling down to vneg
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg vss sp4t_driver

* negative-bias generator: vneg tied to vss while nbias is low
xoscillator nbias vneg phase phase_b vdd vss sp4t_bias_osc
xpump phase phase_b nbias vneg vdd vss sp4t_bias_pump

* decoder and break-before-make sequencer
xsequencer clk en sel0 sel1 ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ vdd vss sp4t_sequencer
.ends
