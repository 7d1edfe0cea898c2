waspfourthrow nbias_load bench: vneg under one change of throw each 16 ns for 2 us, drivers and schematic arms as the load

* drivers, arms and generator
* The arms are the schematic ones, with every RF port on 50 ohm and no carrier, because with the
* extracted core ngspice took more than 15 minutes at tt without finishing. vcharge carries the
* drivers' whole current into vneg.
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg_driver 0 sp4t_driver
vcharge vneg_driver vneg 0
.include arms_schematic.inc
rport com 0 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump
vdd vdd 0 {vdd}
vnbias nbias 0 {vdd}

* settled pump
.ic v(vneg)={-vdd/2}

* Throw changes as the sequencer makes them: on the first clock edge the old series device and
* the new throw's shunts turn off, one 4 ns cycle later the new series device and the old
* throw's shunts turn on. The throws cycle 1, 2, 3, 4 from settle_time, one change each 16 ns,
* and the sources repeat their 64 ns pattern from there.
.param settle_time=300n edge=0.15n
vser1 ser_b1 0 pwl(0 0 {settle_time} 0 {settle_time+edge} {vdd} {settle_time+52n} {vdd}
+ {settle_time+52n+edge} 0 {settle_time+64n} 0) r={settle_time}
vser2 ser_b2 0 pwl(0 {vdd} {settle_time} {vdd} {settle_time+4n} {vdd} {settle_time+4n+edge} 0 {settle_time+16n} 0
+ {settle_time+16n+edge} {vdd} {settle_time+64n} {vdd}) r={settle_time}
vser3 ser_b3 0 pwl(0 {vdd} {settle_time} {vdd} {settle_time+20n} {vdd} {settle_time+20n+edge} 0 {settle_time+32n} 0
+ {settle_time+32n+edge} {vdd} {settle_time+64n} {vdd}) r={settle_time}
vser4 ser_b4 0 pwl(0 {vdd} {settle_time} {vdd} {settle_time+36n} {vdd} {settle_time+36n+edge} 0 {settle_time+48n} 0
+ {settle_time+48n+edge} {vdd} {settle_time+64n} {vdd}) r={settle_time}
vshu1 shu_b1 0 pwl(0 {vdd} {settle_time} {vdd} {settle_time+4n} {vdd} {settle_time+4n+edge} 0 {settle_time+48n} 0
+ {settle_time+48n+edge} {vdd} {settle_time+64n} {vdd}) r={settle_time}
vshu2 shu_b2 0 pwl(0 0 {settle_time} 0 {settle_time+edge} {vdd} {settle_time+20n} {vdd}
+ {settle_time+20n+edge} 0 {settle_time+64n} 0) r={settle_time}
vshu3 shu_b3 0 pwl(0 0 {settle_time} 0 {settle_time+16n} 0 {settle_time+16n+edge} {vdd} {settle_time+36n} {vdd}
+ {settle_time+36n+edge} 0 {settle_time+64n} 0) r={settle_time}
vshu4 shu_b4 0 pwl(0 0 {settle_time} 0 {settle_time+32n} 0 {settle_time+32n+edge} {vdd} {settle_time+52n} {vdd}
+ {settle_time+52n+edge} 0 {settle_time+64n} 0) r={settle_time}

* At the cold corners the isolated wells' junctions carry almost no current, and 1 TOhm from
* every node to ground keeps the solver's matrix regular. It leaks 1 pA per volt.
.option rshunt=1e12

* With the default reltol the arms' gate nodes stop the run with "timestep too small", and
* without KLU the operating point of the drivers' interlocks is not found.
.option reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vneg) v(phase) g_ser1 g_ser2 i(vcharge)
tran 20p 2316n 0 0.2n
meas tran vneg_start_v find v(vneg) at=0

* 125 changes from 300 ns, and the last one's recovery
meas tran high_v max v(vneg) from=300n to=2316n
meas tran low_v min v(vneg) from=300n to=2316n
meas tran mean_v avg v(vneg) from=300n to=2316n
meas tran quiet_high max v(vneg) from=150n to=300n
meas tran quiet_low min v(vneg) from=150n to=300n

* charge into vneg in each 16 ns slot of one change
let charge_per_change_pc = -1
let slot = 0
while slot < 125
  let slot_start = 300n + slot * 16n
  let slot_end = slot_start + 16n
  meas tran slot_charge integ i(vcharge) from=$&slot_start to=$&slot_end
  let charge_per_change_pc = max(charge_per_change_pc, slot_charge * 1e12)
  let slot = slot + 1
end

let vneg_max_v = high_v
let vneg_min_v = low_v
let vneg_mean_v = mean_v
let ripple_quiet_mv = (quiet_high - quiet_low) * 1e3
echo "vneg_start_v = $&vneg_start_v"
echo "vneg_max_v = $&vneg_max_v"
echo "vneg_min_v = $&vneg_min_v"
echo "vneg_mean_v = $&vneg_mean_v"
echo "ripple_quiet_mv = $&ripple_quiet_mv"
echo "charge_per_change_pc = $&charge_per_change_pc"
wrdata nbias_load.dat v(vneg) v(phase) v(g_ser1) v(g_ser2)
.endc
.end
