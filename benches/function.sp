waspfourthrow function bench: every control sequence at a 1 GHz carrier
.include ../cells/sp4t_lmatch.spice

* whole circuit at transistor level
.include ../build/benches/waspfourthrow_flat.inc

* supplies, controls and stop time
.include ../build/benches/function.inc

* control buffers
* The kit's buffers give the controls real edges. They run from their own supply vbench, so
* that vdd carries the current of the switch alone.
xbuffer_clock clk clock_source vbench 0 sg13g2_buf_2
xbuffer_enable en enable_source vbench 0 sg13g2_buf_1
xbuffer_select0 sel0 select0_source vbench 0 sg13g2_buf_1
xbuffer_select1 sel1 select1_source vbench 0 sg13g2_buf_1

* carrier and ports
vsource vs 0 dc 0 sin(0 0.2 1e9)
rsource vs rfc 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

* KLU as in switching, about 5% faster than the default solver at tt
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser)
+ v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser) )
save $probes

* The step is held at 25 ps, 40 points a carrier period, because settle.tcl reads the
* throws' amplitude period by period.
tran 25p $&stop_time 0 25p
wrdata function.dat $probes
.endc
.end
