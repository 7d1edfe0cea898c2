waspfourthrow idle bench: static supply current with the clock stopped
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/idle.inc

* control buffers and throw loads
.include whole_circuit.inc

* common port, no signal
rsource rfc 0 50

* solver as in switching and function
.option klu

* Clock stops after cycle 12 (50 ns) and enable falls at 122 ns, so each window starts
* tens of ns after the last edge.
.control
set num_threads=1
save i(vdd) v(xcore.xarm3.gate_ser)

* With no carrier the step may grow to 100 ps between edges. At 500 ps the current with
* enable low read 3% below that of a 10 ps run.
tran 10p $&stop_time 0 100p
meas tran enabled_a avg i(vdd) from=100n to=120n
meas tran disabled_a avg i(vdd) from=180n to=200n
meas tran gate_enabled find v(xcore.xarm3.gate_ser) at=120n
meas tran gate_disabled find v(xcore.xarm3.gate_ser) at=200n
let supply_enabled_ua = -enabled_a * 1e6
let supply_disabled_ua = -disabled_a * 1e6
echo "supply_enabled_ua = $&supply_enabled_ua"
echo "supply_disabled_ua = $&supply_disabled_ua"
.endc
.end
