waspfourthrow nbias_startup bench: vneg after power-up with nbias high and after nbias rising, the drivers as the load
* drivers and generator, rf1 selected
* The core is left out: with it ngspice stalls at the first stops of the oscillator after nbias
* rises again (time steps below 1 fs on the extracted shunt gates), and its static gates add
* only about 0.7 pF to the 64 pF reservoir.
xdriver ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg 0 sp4t_driver
xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump

* supply ramp with nbias high, nbias low from 2 us, high again from 2.5 us
vdd vdd 0 pwl(0 0 0.5n {vdd})
vnbias nbias 0 pwl(0 0 0.5n {vdd} 2u {vdd} 2.005u 0 2.5u 0 2.505u {vdd})

* Controls of rf1 selected, following the supply. After 2 us at rest in the mode, at 4.5 us, the
* throw changes to rf2 as the sequencer changes it: old series device and new shunts off, one
* 4 ns cycle later new series device and old shunts on.
.param change=4.5u edge=0.15n
vser1 ser_b1 0 pwl(0 0 {change} 0 {change+edge} {vdd})
vser2 ser_b2 0 pwl(0 0 0.5n {vdd} {change+4n} {vdd} {change+4n+edge} 0)
vser3 ser_b3 0 pwl(0 0 0.5n {vdd})
vser4 ser_b4 0 pwl(0 0 0.5n {vdd})
vshu1 shu_b1 0 pwl(0 0 0.5n {vdd} {change+4n} {vdd} {change+4n+edge} 0)
vshu2 shu_b2 0 pwl(0 0 {change} 0 {change+edge} {vdd})
vshu3 shu_b3 0 0
vshu4 shu_b4 0 0

* Power-up from rest, every node at 0 V. The operating point at zero supply leaves vneg
* floating at about -5.7 V, and at the cold corners the first time point fails from it.
.ic v(vneg)=0

* At the cold corners the isolated wells' junctions carry almost no current, and 1 TOhm from
* every node to ground keeps the solver's matrix regular. It leaks 1 pA per volt.
.option rshunt=1e12

* The isolated wells' junctions and the drivers' stages stop the default tolerances with
* "timestep too small" (at ff_hot and ss_cold), and either option alone still stops at one corner.
.option reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vneg) v(phase) v(nbias) v(vdd)
tran 100p 5u 0 1n uic
meas tran vneg_start_v find v(vneg) at=10p
meas tran vdd_v find v(vdd) at=10n
let half = vdd_v / 2

* settled levels, last half microsecond of each period
meas tran powerup_final avg v(vneg) from=1.5u to=2u
meas tran startup_final avg v(vneg) from=4u to=4.5u
meas tran powerup_high max v(vneg) from=1.5u to=2u
meas tran powerup_low min v(vneg) from=1.5u to=2u
meas tran startup_high max v(vneg) from=4u to=4.5u
meas tran startup_low min v(vneg) from=4u to=4.5u
meas tran tied_v find v(vneg) at=2.5u

* vneg within 10% of its final value
let powerup_level = 0.9 * powerup_final
let startup_level = 0.9 * startup_final
meas tran powerup_at when v(vneg)=$&powerup_level fall=1
meas tran startup_at when v(vneg)=$&startup_level fall=1 from=2.5u
meas tran nbias_at when v(nbias)=$&half rise=1 from=2.5u
meas tran phase_at when v(phase)=$&half rise=1 from=2.5u

* the change of throw: its step, and how far the recovery takes vneg below its settled level
meas tran rest_v find v(vneg) at=4.5u
meas tran change_high max v(vneg) from=4.5u to=5u
meas tran change_low min v(vneg) from=4.5u to=5u

let powerup_us = powerup_at * 1e6
let startup_us = (startup_at - nbias_at) * 1e6
let vneg_v = startup_final
* the settled level after power-up that lies farther from the middle of the window, so that an
* overshoot that leaks back slowly is caught as well as a droop
let powerup_above = powerup_high + 0.6
let powerup_below = -0.6 - powerup_low
let powerup_upper = powerup_above gt powerup_below
let vneg_powerup_v = powerup_upper * powerup_high + (1 - powerup_upper) * powerup_low
let ripple_mv = (startup_high - startup_low) * 1e3
let ripple_powerup_mv = (powerup_high - powerup_low) * 1e3
let oscillator_start_ns = (phase_at - nbias_at) * 1e9
let vneg_tied_mv = tied_v * 1e3
let change_step_mv = (change_high - rest_v) * 1e3
let below_mv = (startup_final - change_low) * 1e3
let overshoot_mv = (below_mv + abs(below_mv)) / 2
echo "vneg_start_v = $&vneg_start_v"
echo "startup_us = $&startup_us"
echo "powerup_us = $&powerup_us"
echo "vneg_v = $&vneg_v"
echo "vneg_powerup_v = $&vneg_powerup_v"
echo "ripple_mv = $&ripple_mv"
echo "ripple_powerup_mv = $&ripple_powerup_mv"
echo "oscillator_start_ns = $&oscillator_start_ns"
echo "vneg_tied_mv = $&vneg_tied_mv"
echo "change_step_mv = $&change_step_mv"
echo "overshoot_mv = $&overshoot_mv"
wrdata nbias_startup.dat v(vneg) v(phase)
.endc
.end
