// Icarus reset test of sp4t_sequencer, every register starting unknown
`timescale 1ns/1ps

// One power-up case with a sequencer of its own. en holds its power-up level until 1 ns after the
// low_edges-th rising clock edge (1 ns before the first edge when low_edges is 0), and sel is
// unknown until sel_known_ns. Unknown output bits are counted in the middle of every cycle of a
// free-running 4 ns grid, so a stopped clock is sampled too, and each change from known outputs
// to unknown ones between samples counts once more.
module sp4t_sequencer_reset_case #(
  parameter       label = "",
  parameter bit   counted = 1'b1,
  parameter bit   enabled_at_power_up = 1'b0,
  parameter int   low_edges = 1,
  parameter int   clock_start_ns = 4,
  parameter int   sel_known_ns = 0,
  parameter int   first_sel = 0,
  parameter real  end_ns = 1200.0
) ();

  logic       clk = 1'b0;
  logic       en;
  logic [1:0] sel;
  wire  [3:0] ser_b, shu_b;

  int  samples = 0;
  int  unknown_outputs = 0;
  real last_unknown_ns = -1.0;

  sp4t_sequencer dut (.*);

  // clock, rising edges at clock_start_ns + 4k
  initial begin
    #(clock_start_ns * 1ns);
    forever begin
      clk = 1'b1;
      #2 clk = 1'b0;
      #2;
    end
  end

  function automatic int unknown_bits();
    int count;
    count = 0;
    for (int i = 0; i < 4; i++)
      count += (ser_b[i] !== 1'b0 && ser_b[i] !== 1'b1) + (shu_b[i] !== 1'b0 && shu_b[i] !== 1'b1);
    return count;
  endfunction

  // mid-cycle samples
  initial begin
    #2;
    while ($realtime < end_ns) begin
      samples++;
      if (unknown_bits() > 0) begin
        unknown_outputs += unknown_bits();
        last_unknown_ns = $realtime;
      end
      #4;
    end
  end

  // changes to unknown between samples
  int previous_unknown = 8;
  always @(ser_b or shu_b) begin
    if ($realtime < end_ns && previous_unknown == 0 && unknown_bits() > 0) begin
      unknown_outputs++;
      last_unknown_ns = $realtime;
    end
    previous_unknown = unknown_bits();
  end

  // Nonblocking, so that the sequencer's processes are already waiting when en leaves X at time 0.
  initial begin
    en <= enabled_at_power_up;
    sel <= sel_known_ns > 0 ? 2'bxx : 2'(first_sel);
  end

  initial begin
    real release_ns;
    int action;

    // release of the power-up state
    if (sel_known_ns > 0) begin
      #(sel_known_ns * 1ns);
      sel = 2'(first_sel);
    end
    if (!enabled_at_power_up) begin
      release_ns = low_edges == 0 ? clock_start_ns - 1 : clock_start_ns + 4 * (low_edges - 1) + 1;
      #(release_ns - $realtime);
      en = 1'b1;
    end

    // operation: select changes, and en pulses over zero to three edges
    // Input edges fall 1.25 to 2.75 ns after a clock edge, clear of every edge and sample.
    repeat (6) @(posedge clk);
    while ($realtime < end_ns - 100.0) begin
      repeat (1 + $urandom % 6) @(posedge clk);
      #((1.25 + 0.5 * ($urandom % 4)) * 1ns);
      action = $urandom % 8;
      if (action < 5) begin
        sel = $urandom;
      end else if (action < 7) begin
        en = 1'b0;
        if (action == 6)
          sel = $urandom;
        #((0.5 + 4.0 * ($urandom % 4)) * 1ns);
        en = 1'b1;
      end
    end

    #(end_ns - $realtime);
    sp4t_sequencer_reset_tb.report(label, counted, samples, unknown_outputs, last_unknown_ns);
  end

endmodule

module sp4t_sequencer_reset_tb;

  // Within the power-up protocol: en low as the supply comes up, and at least one rising clock
  // edge with sel valid before en rises.
  for (genvar edges = 1; edges <= 4; edges++) begin : held
    for (genvar code = 0; code < 4; code++) begin : throw
      sp4t_sequencer_reset_case #(.label("en low over clock edges"), .low_edges(edges),
                                  .first_sel(code)) run ();
    end
  end
  sp4t_sequencer_reset_case #(.label("sel valid 1 ns before the only edge"), .low_edges(1),
                              .sel_known_ns(3), .first_sel(3)) late_one ();
  sp4t_sequencer_reset_case #(.label("sel valid 1 ns before the third edge"), .low_edges(3),
                              .sel_known_ns(11), .first_sel(2)) late_three ();
  sp4t_sequencer_reset_case #(.label("clock stopped for 40 ns"), .low_edges(1), .clock_start_ns(40),
                              .first_sel(1)) stopped ();

  // outside it
  sp4t_sequencer_reset_case #(.label("en high at power-up"), .counted(1'b0),
                              .enabled_at_power_up(1'b1), .first_sel(2)) enabled ();
  sp4t_sequencer_reset_case #(.label("en rising before the first clock edge"), .counted(1'b0),
                              .low_edges(0), .clock_start_ns(8), .first_sel(1)) no_edge ();
  sp4t_sequencer_reset_case #(.label("sel valid only as en rises"), .counted(1'b0), .low_edges(2),
                              .sel_known_ns(9), .first_sel(1)) sel_late ();

  localparam int CASES = 22;

  int reports = 0;
  int samples = 0;
  int unknown_outputs = 0;

  task automatic report(input string label, input bit counted, input int case_samples,
                        input int unknown, input real last_ns);
    reports++;
    if (!counted) begin
      $display("outside the protocol, %0s: %0d unknown output samples, the last at %.2f ns",
               label, unknown, last_ns);
      return;
    end
    samples += case_samples;
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("FAIL %0s: %0d unknown output samples, the last at %.2f ns", label, unknown, last_ns);
  endtask

  // One random stream serves every case, and none draws before time 0 has passed.
  int seed = 20240611;

  initial begin
    void'($urandom(seed));
    #1300;
    if (reports != CASES)
      $fatal(1, "%0d of %0d reset cases reported", reports, CASES);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
