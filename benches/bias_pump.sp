waspfourthrow bias pump bench: current into -0.5 V, open-circuit vneg, tie switch under load

* clock at the oscillator's minimum, 50% duty at mid-swing
vphase phase 0 pulse(0 {vdd} 0 200p 200p 4.1n 8.6n)
vphase_b phase_b 0 pulse({vdd} 0 0 200p 200p 4.1n 8.6n)
vnbias nbias 0 {vdd}
vrest_low rest_low 0 0
vrest_high rest_high 0 {vdd}
vdd vdd 0 {vdd}

* pump into vneg held at -0.5 V
vload vneg_loaded 0 -0.5
xloaded phase phase_b nbias vneg_loaded vdd 0 sp4t_bias_pump

* pump with nothing on vneg
xopen phase phase_b nbias vneg_open vdd 0 sp4t_bias_pump

* nbias low, oscillator at rest, 50 uA pushed into vneg as the drivers' pull-downs would
itest 0 vneg_tied 50u
xtied rest_low rest_high rest_low vneg_tied vdd 0 sp4t_bias_pump

.control
set num_threads=1
save i(vload) v(vneg_open) v(vdd) v(vneg_tied)
+ v(xopen.n1) v(xopen.n2) v(xopen.well1) v(xopen.well2)
+ v(xloaded.n1) v(xloaded.n2) v(xloaded.well1) v(xloaded.well2)

* Start from rest with uic, because ngspice's operating point of this cell is false: with
* its p-wells floating on junction leakage it puts them volts below vss, and at tt it gives
* vneg -1.6 V with about 10 mA through an on tie switch.
* Averages from 0.5 us: the open-circuit vneg has settled by then, some 7 time constants
* of the reservoir against the pump's own output resistance.
tran 20p 1u 0 100p uic
meas tran load_a avg i(vload) from=500n to=1000n
meas tran open_v avg v(vneg_open) from=900n to=1000n
meas tran tied_v avg v(vneg_tied) from=900n to=1000n

* largest voltage between any two nodes that the lv pump devices touch, against 1.5 V;
* (a + b + abs(a - b)) / 2 is the pointwise maximum
let open_high = (v(xopen.n1) + v(xopen.n2) + abs(v(xopen.n1) - v(xopen.n2))) / 2
let open_well = (v(xopen.well1) + v(xopen.well2) + abs(v(xopen.well1) - v(xopen.well2))) / 2
let open_high = (open_high + open_well + abs(open_high - open_well)) / 2
let open_high = (open_high + abs(open_high)) / 2
let open_low = (v(xopen.n1) + v(xopen.n2) - abs(v(xopen.n1) - v(xopen.n2))) / 2
let open_well = (v(xopen.well1) + v(xopen.well2) - abs(v(xopen.well1) - v(xopen.well2))) / 2
let open_low = (open_low + open_well - abs(open_low - open_well)) / 2
let open_low = (open_low + v(vneg_open) - abs(open_low - v(vneg_open))) / 2
let loaded_high = (v(xloaded.n1) + v(xloaded.n2) + abs(v(xloaded.n1) - v(xloaded.n2))) / 2
let loaded_well = (v(xloaded.well1) + v(xloaded.well2) + abs(v(xloaded.well1) - v(xloaded.well2))) / 2
let loaded_high = (loaded_high + loaded_well + abs(loaded_high - loaded_well)) / 2
let loaded_high = (loaded_high + abs(loaded_high)) / 2
let loaded_low = (v(xloaded.n1) + v(xloaded.n2) - abs(v(xloaded.n1) - v(xloaded.n2))) / 2
let loaded_well = (v(xloaded.well1) + v(xloaded.well2) - abs(v(xloaded.well1) - v(xloaded.well2))) / 2
let loaded_low = (loaded_low + loaded_well - abs(loaded_low - loaded_well)) / 2
let loaded_low = (loaded_low - 0.5 - abs(loaded_low + 0.5)) / 2
let open_span = open_high - open_low
let loaded_span = loaded_high - loaded_low
meas tran open_span_v max open_span from=100n
meas tran loaded_span_v max loaded_span from=100n

* hv devices span vdd to vneg
let hv_span = v(vdd) - v(vneg_open)
meas tran hv_span_v max hv_span from=100n

let pump_current_ua = -load_a * 1e6
let vneg_open_v = open_v
let vneg_tied_mv = tied_v * 1e3
let lv_peak_v = (open_span_v + loaded_span_v + abs(open_span_v - loaded_span_v)) / 2
let hv_peak_v = hv_span_v
echo "pump_current_ua = $&pump_current_ua"
echo "vneg_open_v = $&vneg_open_v"
echo "vneg_tied_mv = $&vneg_tied_mv"
echo "lv_peak_v = $&lv_peak_v"
echo "hv_peak_v = $&hv_peak_v"
.endc
.end
