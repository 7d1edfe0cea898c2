/* Gate netlist in the form that write_verilog -noattr gives */

module small(a, d, y);
  input a;
  wire a;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] y;
  wire [1:0] y;
  wire _0_;
  wire \x.q[0] ;
  wire one;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_nand2_1 _2_ (
    .A(_0_),
    .B(d[1]),
    .Y(\x.q[0] )
  );
  sg13g2_tiehi _3_ (
    .L_HI(one)
  );
  sg13g2_and2_1 _4_ (
    .A(\x.q[0] ),
    .B(one),
    .X(y[1])
  );
  assign y[0] = _0_;
endmodule
