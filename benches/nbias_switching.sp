waspfourthrow negative-bias switching bench: the switching sequence with nbias high, 2.5 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/nbias_switching.inc

* control buffers and throw loads
.include whole_circuit.inc

* carrier and common port
vsource vs 0 dc 0 sin(0 0.2 2.5e9)
rsource vs rfc 50

* Start from the pump's settled state. The operating point holds vneg at -vdd/2 and then
* lets it go. The supply ramp takes about a quarter of a volt out of the reservoir, and the
* loop restores it before the sequencer moves the first gate.
.ic v(vneg)={-vdd/2}

.csparam supply={vdd}
.option klu

* At ff_hot the off series devices' non-quasi-static states (rfmode) cut the step to femtoseconds
* once a carrier period, and a run took 26 min. A 1 pC floor on the charge error stops that.
.option chgtol=1e-12

* With the 20 ps step the run at ss_cold stopped at a clock edge (130 ns) with timestep too small
* on the bench supply's current. A 10 pA floor on current convergence carries it through.
.option abstol=1e-11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes v(vneg) v(en)

* The step is held at 20 ps, 20 points a carrier period, for settle.tcl's amplitudes period by
* period. At tt and ss_cold the settling figures came out as with 10 ps and break-before-make
* within 7 ps, and a longer step only adds rejected points.
tran 20p $&stop_time 0 20p
wrdata nbias_switching.dat $probes

* vneg from the enable edge on, against its window of -0.7 to -0.5 V. Its peak depends on where
* the free-running pump's strokes fall against the drivers' kicks, a phase that drifts with the
* step: at tt it read -0.320, -0.314 and -0.300 V with 5, 10 and 20 ps.
let half = supply / 2
meas tran vneg_start_v find v(vneg) at=1n
meas tran enable_s when v(en)=$&half rise=1
meas tran vneg_enable_v find v(vneg) at=$&enable_s
meas tran vneg_max_v max v(vneg) from=$&enable_s
meas tran vneg_min_v min v(vneg) from=$&enable_s
.endc
.end
