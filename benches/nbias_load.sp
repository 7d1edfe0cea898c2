waspfourthrow nbias_load bench: vneg and the pump's tones under one change of throw each 16 ns for 2 us, drivers and arms as the load

* drivers, arms and generator
* vcharge carries the drivers' whole current into vneg, the arms' gates included.
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg_driver 0 sp4t_driver
vcharge vneg_driver vneg 0
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump
vdd vdd 0 {vdd}
vnbias nbias 0 {vdd}

* The arms are the schematic cells on rfmode=0, the kit's card without the RF gate resistance
* and substrate network, whose internal nodes made the operating point singular and stopped
* the transient on com. The RF ports are on 50 ohm with no carrier. The common port is taken
* at com without the matching inductor, which is 0.25 ohm at the pump's tone.
.include ../build/benches/arms_gates.inc
rport com 0 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

* unit AC source on the drivers' rail for the transfer to the ports, linked in the AC
* analysis only
vtransfer transfer 0 dc {-vdd/2} ac 1
rtransfer transfer vneg_driver 1e12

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

* The isolated wells' junctions carry almost no current, and 1 GOhm from every node to ground
* keeps the solver's matrix regular. It leaks 1 nA per volt, and next to none at the divider's
* tap, which sits at vss.
.option rshunt=1e9

* With the default solver the operating point fails in every stepping method. KLU finds it.
.option klu

* Gear, and steps over 50 ps, stop with "timestep too small" on the drivers' isolated wells
* at the ring's first edge after a rest.
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vneg) v(phase) g_ser1 g_ser2 i(vcharge)
tran 40p 2316n 0 50p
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
  if slot_charge * 1e12 > charge_per_change_pc
    let charge_per_change_pc = slot_charge * 1e12
  end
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

* ripple record for the spurs: 2^15 points at 40 ps from 600 ns, with the pump running
linearize v(vneg) v(phase)
set record = $curplot
let ripple_time = time[15000,47767]
let ripple_vneg = v(vneg)[15000,47767]
let ripple_phase = v(phase)[15000,47767]
setplot new
let time = {$record}.ripple_time
let v(vneg) = {$record}.ripple_vneg
let v(phase) = {$record}.ripple_phase
setscale time
wrdata ripple.dat v(vneg) v(phase)
destroy all

alter rtransfer 1m
save v(com) v(rf1) v(rf2) v(rf3) v(rf4)
ac dec 50 0.5meg 12g
wrdata transfer.dat mag(v(com)) mag(v(rf1)) mag(v(rf2)) mag(v(rf3)) mag(v(rf4))
.endc
.end
