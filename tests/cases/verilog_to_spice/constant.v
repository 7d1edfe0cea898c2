module constant(y);
  output y;
  wire y;
  assign y = 1'h1;
endmodule
