* control buffers and throw loads of the whole-circuit benches

* The kit's buffers give the controls real edges. They run from their own supply vbench, so
* that vdd carries the current of the switch alone.
xbuffer_clock clk clock_source vbench 0 sg13g2_buf_2
xbuffer_enable en enable_source vbench 0 sg13g2_buf_1
xbuffer_select0 sel0 select0_source vbench 0 sg13g2_buf_1
xbuffer_select1 sel1 select1_source vbench 0 sg13g2_buf_1
xbuffer_nbias nbias nbias_source vbench 0 sg13g2_buf_1

rload1 rf1 0 50
rload2 rf2 0 50
rload3 rf3 0 50
rload4 rf4 0 50
