waspfourthrow bias_osc bench: free-running frequency, current with nbias low, trip point and stop of the bias oscillator

xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc
vdd vdd 0 {vdd}

* pump inputs
cphase phase 0 50f
cphase_b phase_b 0 50f

* nbias rises at 100 ns with vneg above its target. From 600 ns vneg ramps through the
* target at 0.3 mV/ns and rests at -0.7 V from 1400 ns.
vnbias nbias 0 pwl(0 0 100n 0 101n {vdd})
vvneg vneg 0 pwl(0 0 600n 0 601n -0.46 1400n -0.7)

.control
set num_threads=1
save v(phase) v(phase_b) v(vneg) v(vdd) i(vdd) v(xoscillator.run)
tran 50p 1700n 0 50p
meas tran supply find v(vdd) at=50n
let half = supply / 2

* supply current, nbias low and with the ring stopped
meas tran low_a avg i(vdd) from=60n to=100n
meas tran stopped_a avg i(vdd) from=1500n to=1700n
let idle_supply_na = -low_a * 1e9
let stopped_supply_ua = -stopped_a * 1e6

* free-running frequency over 20 periods, from the fifth rising edge
meas tran edge_first when v(phase)=$&half rise=5 from=100n
meas tran edge_last when v(phase)=$&half rise=25 from=100n
let frequency_mhz = 20 / (edge_last - edge_first) / 1e6

* trip point, on the ramp
meas tran trip find v(vneg) when v(xoscillator.run)=$&half fall=1 from=601n

* rest levels, nbias low and stopped at -0.7 V
meas tran low_phase_v find v(phase) at=90n
meas tran low_phase_b_v find v(phase_b) at=90n
meas tran stopped_phase_v find v(phase) at=1700n
meas tran stopped_phase_b_v find v(phase_b) at=1700n

* edges of phase at -0.7 V
let high = v(phase) gt half
let window = time ge 1500n
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2]) * window[1,count-1]
let stopped_transitions = mean(changes) * length(changes)

echo "frequency_mhz = $&frequency_mhz"
echo "idle_supply_na = $&idle_supply_na"
echo "vneg_trip_v = $&trip"
echo "stopped_transitions = $&stopped_transitions"
echo "stopped_supply_ua = $&stopped_supply_ua"
.endc
.end
