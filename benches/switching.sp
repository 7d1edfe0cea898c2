waspfourthrow switching bench: enable and one transition into each throw, 2.5 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/switching.inc

* control buffers and throw loads
.include whole_circuit.inc

* carrier and common port
* The carrier is 2.5 GHz rather than 10 GHz to allow a four times longer step. The settling
* figures at ss_cold and tt came out within one carrier period (0.4 ns) of a 10 GHz run.
vsource vs 0 dc 0 sin(0 0.2 2.5e9)
rsource vs rfc 50

* At ss_cold the default solver spends a third of the run factoring this matrix, and KLU
* takes the same steps there in about 40% less time.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes

* The step is held at 20 ps, 20 points a carrier period, for settle.tcl's amplitudes period by
* period. At tt and ss_cold the settling figures came out as with 10 ps and break-before-make
* within 7 ps, and a longer step only adds rejected points.
tran 20p $&stop_time 0 20p
wrdata switching.dat $probes
.endc
.end
