waspfourthrow function bench: the first half of the control sequences at a 1 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level, with the sequencer as the flow routed it
.include ../build/benches/waspfourthrow_routed_flat.inc
.include ../build/spice/sp4t_sequencer_routed.spice

* supplies, controls and stop time
.include ../build/benches/function.inc

* control buffers and throw loads
.include whole_circuit.inc

* carrier and common port
vsource vs 0 dc 0 sin(0 0.2 1e9)
rsource vs rfc 50

* KLU as in switching, about 5% faster than the default solver at tt
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes

* The step is held at 50 ps, 20 points a carrier period, for settle.tcl's amplitudes period by
* period. Against 25 ps every segment's final levels at tt stayed within 0.01 dB on the selected
* throw, well inside the route check's window.
tran 50p $&stop_time 0 50p
wrdata function.dat $probes
.endc
.end
