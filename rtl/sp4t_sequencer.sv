// Break-before-make control of the four throws. sel and en each pass a two-stage synchroniser and
// one more sample register, and on every clock edge the eight controls are recomputed from the two
// latest samples alone, with no sequencing state. Series i is on only while both sel samples equal
// i and both en samples are high, and the shunts of i are off while en is high and either sel
// sample equals i, so a change of throw takes two edges and any register state is corrected within
// two. en low clears the enable path and all eight controls at once, with or without a clock.

`timescale 1ns/1ps

module sp4t_sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] sel,
  output logic [3:0] ser_b,
  output logic [3:0] shu_b
);

  logic [1:0] sel_meta, sel_now, sel_prev;
  logic       en_meta, en_now, en_prev;
  logic [3:0] series_on, shunt_off;
  logic [3:0] series_next, shunt_next;

  // select synchroniser and sample, no reset
  always_ff @(posedge clk) begin
    sel_meta <= sel;
    sel_now  <= sel_meta;
    sel_prev <= sel_now;
  end

  // enable synchroniser and sample
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_now  <= 1'b0;
      en_prev <= 1'b0;
    end else begin
      en_meta <= en;
      en_now  <= en_meta;
      en_prev <= en_now;
    end
  end

  // two-sample decode
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      series_next[i] = en_now && en_prev && sel_now == 2'(i) && sel_prev == 2'(i);
      shunt_next[i]  = en_now && (sel_now == 2'(i) || sel_prev == 2'(i));
    end
  end

  // output registers
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      series_on <= '0;
      shunt_off <= '0;
    end else begin
      series_on <= series_next;
      shunt_off <= shunt_next;
    end
  end

  // the gate drivers invert
  assign ser_b = ~series_on;
  assign shu_b = shunt_off;

endmodule
