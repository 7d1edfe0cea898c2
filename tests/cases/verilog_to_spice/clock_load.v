/* Routed netlist in the form that OpenROAD's write_verilog gives, with a clock tree's dummy load */

module routed (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire clknet_0_clk;

 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_dfrbpq_1 \q$_DFF_PN0_  (.RESET_B(d),
    .D(d),
    .Q(q),
    .CLK(clknet_0_clk));
endmodule
