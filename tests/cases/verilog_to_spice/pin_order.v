module pin_order(clk, d, q, rn);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  input rn;
  wire rn;
  sg13g2_dfrbpq_1 _0_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(rn)
  );
endmodule
