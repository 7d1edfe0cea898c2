waspfourthrow negative-bias mode bench: power-up with nbias low and nbias changing under a route, 1 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/nbias_modes_low.inc

* control buffers and throw loads
.include whole_circuit.inc

* carrier and common port
vsource vs 0 dc 0 sin(0 0.2 1e9)
rsource vs rfc 50

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes v(vneg)

* power-up with nbias low, nbias rising and falling again under rf1
* The step of 50 ps, 20 points a carrier period, left the route figures as with 25 ps at tt
* and ss_cold, and each segment's final level on the selected throw within 0.02 dB.
tran 50p $&stop_time 0 50p
wrdata nbias_modes_low.dat $probes
meas tran vneg_start_v find v(vneg) at=0
meas tran vneg_min_v min v(vneg) from=1n
meas tran vneg_max_v max v(vneg) from=1n
.endc
.end
