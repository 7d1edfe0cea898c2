sp4t_driver output resistance, levels and delay
xdriver ctl ctl ctl ctl ctl ctl ctl ctl
+ g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
+ vdd vneg 0 sp4t_driver

* supply, controls and negative rail
.csparam supply={vdd}
vdd vdd 0 {vdd}
vctl ctl 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
vneg vneg 0 pwl(0 0 26n 0 28n -0.66)

* Test current out of each output, then into it: 100 uA holds a 500 ohm output 50 mV off its rail.
vtest test 0 pwl(0 0 4n 0 4.5n 100u 7n 100u 7.5n 0 14n 0 14.5n -100u 17n -100u 17.5n 0)
.subckt load gate test
gtest gate 0 test 0 1
rgate gate arm 7k
carm arm 0 75f
.ends
xload1 g_ser1 test load
xload2 g_ser2 test load
xload3 g_ser3 test load
xload4 g_ser4 test load
xload5 g_shi1 test load
xload6 g_shi2 test load
xload7 g_shi3 test load
xload8 g_shi4 test load
xload9 g_sho1 test load
xload10 g_sho2 test load
xload11 g_sho3 test load
xload12 g_sho4 test load

.control
set num_threads=1
tran 5p 55n

* Inputs low until 10 ns and from 20 ns, vneg at vss until 26 ns and at -0.66 V from 28 ns.
let resistance = 0
let delay = 0
let low_level = -10
let high_level = 10
let middle = supply / 2
let middle_nbias = (supply - 0.66) / 2
foreach out g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4 g_sho1 g_sho2 g_sho3 g_sho4
  * A failed meas keeps the value it is given here, which fails the figures.
  let up = -1
  let down = 1
  let high = -10
  let low = 10
  let fall = 1
  let rise = 1
  let fall_nbias = 1
  let rise_nbias = 1
  meas tran up find v($out) at=7n
  meas tran down find v($out) at=17n
  let resistance = max(resistance, max((supply - up) / 100u, down / 100u))
  meas tran high find v($out) at=38n
  meas tran low find v($out) at=48n
  let high_level = min(high_level, high)
  let low_level = max(low_level, low)
  meas tran fall when v($out)=middle fall=1
  meas tran rise when v($out)=middle rise=1
  meas tran fall_nbias when v($out)=middle_nbias fall=2
  meas tran rise_nbias when v($out)=middle_nbias rise=2
  let delay = max(delay, max(max(fall - 10.025n, rise - 20.025n), max(fall_nbias - 40.025n, rise_nbias - 50.025n)))
end
let delay_ns = delay * 1e9
echo "output_resistance_ohm = $&resistance"
echo "low_level_v = $&low_level"
echo "high_level_v = $&high_level"
echo "delay_ns = $&delay_ns"
.endc
.end
