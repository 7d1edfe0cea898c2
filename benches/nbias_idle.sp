waspfourthrow nbias_idle bench: supply current in the negative-bias mode with the clock stopped
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls with nbias high from the start, and stop time
.include ../build/benches/nbias_idle.inc

* control buffers and throw loads
.include whole_circuit.inc

* common port, no signal
rsource rfc 0 50

* The pump starts from its settled level, so that the windows see the skip loop at rest and
* not the first charge of the reservoir.
.ic v(vneg)={-vdd/2}

* At the cold corners the isolated wells' junctions carry almost no current, and 1 TOhm from
* every node to ground keeps the solver's matrix regular. It leaks 1 pA per volt.
.option rshunt=1e12
.option klu

* A junction of the drivers' isolated wells stops the default truncation control with "timestep
* too small" during a burst of the pump; trtol=1 carries the run through.
.option trtol=1

* Clock stops at 50 ns and enable falls at 2 us. Each window of 1.5 us holds several bursts of
* the skip loop, so its average is the mode's supply current.
.control
set num_threads=1
save i(vdd) v(vneg)
tran 100p $&stop_time 0 1n
meas tran enabled_a avg i(vdd) from=0.4u to=1.9u
meas tran disabled_a avg i(vdd) from=2.4u to=3.9u
meas tran vneg_low min v(vneg) from=0.4u to=3.9u
meas tran vneg_high max v(vneg) from=0.4u to=3.9u
let supply_nbias_enabled_ua = -enabled_a * 1e6
let supply_nbias_disabled_ua = -disabled_a * 1e6
let supply_nbias_ua = (supply_nbias_enabled_ua gt supply_nbias_disabled_ua) * supply_nbias_enabled_ua + (supply_nbias_enabled_ua le supply_nbias_disabled_ua) * supply_nbias_disabled_ua
echo "supply_nbias_enabled_ua = $&supply_nbias_enabled_ua"
echo "supply_nbias_disabled_ua = $&supply_nbias_disabled_ua"
echo "supply_nbias_ua = $&supply_nbias_ua"
.endc
.end
