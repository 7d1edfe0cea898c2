waspfourthrow negative-bias mode bench: power-up in either mode and nbias changing under a route, 1 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/nbias_modes.inc

* control buffers and throw loads
.include whole_circuit.inc

* carrier and common port
vsource vs 0 dc 0 sin(0 0.2 1e9)
rsource vs rfc 50

.csparam supply={vdd}
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes v(vneg) v(nbias) v(sel0)
let half = supply / 2

* power-up with nbias high, as the sequence is written
tran 25p $&stop_time 0 25p
wrdata nbias_modes_high.dat $probes
meas tran vneg_start_high_v find v(vneg) at=0
meas tran vneg_at_fall_v find v(vneg) when v(nbias)=$&half fall=1
meas tran vneg_at_return_v find v(vneg) when v(sel0)=$&half fall=1
meas tran vneg_min_high_v min v(vneg) from=1n
meas tran vneg_max_high_v max v(vneg) from=1n

* The second run inverts nbias, so that the same schedule covers power-up with nbias low,
* nbias rising under rf1 and falling again before vneg has settled, and the changes of
* throw just after the tie switch has taken vneg back.
let points = @vnbias[pwl]
let index = 1
while index < length(points)
  let points[index] = supply - points[index]
  let index = index + 2
end
alter @vnbias[pwl] = points
tran 25p $&stop_time 0 25p
wrdata nbias_modes_low.dat $probes
meas tran vneg_start_low_v find v(vneg) at=0
meas tran vneg_min_low_v min v(vneg) from=1n
meas tran vneg_max_low_v max v(vneg) from=1n
.endc
.end
