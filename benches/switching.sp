waspfourthrow switching bench: enable and one transition into each throw, 10 GHz carrier
.include ../cells/waspfourthrow.spice
.include ../cells/sp4t_lmatch.spice

* whole circuit, sequencer as the kit's cells
xdut rfc rf1 rf2 rf3 rf4 sel0 sel1 en clk vdd 0 waspfourthrow

* supplies, clock and control edges, from benches/switching.seq
.include ../build/benches/switching.inc

* controls through the kit's buffers, on their own supply
xbuffer_clock clk clock_source vbench 0 sg13g2_buf_2
xbuffer_enable en enable_source vbench 0 sg13g2_buf_1
xbuffer_select0 sel0 select0_source vbench 0 sg13g2_buf_1
xbuffer_select1 sel1 select1_source vbench 0 sg13g2_buf_1

* 10 GHz carrier at -10 dBm available, 50 ohm ports
vsource vs 0 dc 0 sin(0 0.2 10e9)
rsource vs rfc 50
rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50

.save v(rf1) v(rf2) v(rf3) v(rf4)
+ v(xdut.xcore.xarm1.gate_ser) v(xdut.xcore.xarm2.gate_ser)
+ v(xdut.xcore.xarm3.gate_ser) v(xdut.xcore.xarm4.gate_ser)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2.5p 152.1n 0 2.5p
wrdata switching.dat v(rf1) v(rf2) v(rf3) v(rf4)
+ v(xdut.xcore.xarm1.gate_ser) v(xdut.xcore.xarm2.gate_ser)
+ v(xdut.xcore.xarm3.gate_ser) v(xdut.xcore.xarm4.gate_ser)
.endc
.end
