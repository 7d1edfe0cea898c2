// Self-checking Icarus bench of sp4t_sequencer driving the switch model
`timescale 1ns/1ps

module sp4t_sequencer_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [1:0] sel = 2'bxx;
  wire  [3:0] ser_b, shu_b;
  int         route;

  int failures = 0;
  int checks = 0;
  int route_checks = 0;

  sp4t_sequencer dut (.*);
  sp4t_switch_model switch_model (.ser_b, .shu_b, .route);

  always #2 clk = ~clk;

  // reference model
  // We keep the last three sel samples and en samples as the specification words them, and
  // derive the controls from them independently of the RTL.
  logic [1:0] sample [0:2];
  logic [2:0] en_sample = 3'b000;
  logic [3:0] model_series = 4'b0000;
  logic [3:0] model_shunt = 4'b0000;

  always @(posedge clk) begin
    if (en) begin
      for (int i = 0; i < 4; i++) begin
        model_series[i] = en_sample[1] & en_sample[2] & (sample[1] == i) & (sample[2] == i);
        model_shunt[i]  = en_sample[1] & ((sample[1] == i) | (sample[2] == i));
      end
      en_sample = {en_sample[1:0], 1'b1};
    end
    sample[2] = sample[1];
    sample[1] = sample[0];
    sample[0] = sel;
  end

  always @(negedge en) begin
    en_sample = 3'b000;
    model_series = 4'b0000;
    model_shunt = 4'b0000;
  end

  // Icarus 13 calls a known concatenation unknown in $isunknown, so we test each word.
  function automatic logic unknown(input logic [3:0] first, input logic [3:0] second);
    return $isunknown(first) || $isunknown(second);
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.3f ns: %s (ser_b=%b shu_b=%b)", $realtime, message, ser_b, shu_b);
  endfunction

  // per-cycle checks
  logic [3:0] last_series = 4'b0000;
  logic [3:0] last_shunt = 4'b0000;
  logic       fresh_state = 1'b1;

  always @(negedge clk) begin
    logic [3:0] series_on, shunt_off;
    series_on = ~ser_b;
    shunt_off = shu_b;
    checks++;

    if (unknown(ser_b, shu_b)) begin
      if (!en || !unknown(model_series, model_shunt))
        fail("unknown output");
    end else begin
      if (!unknown(model_series, model_shunt) &&
          (ser_b !== ~model_series || shu_b !== model_shunt))
        fail($sformatf("model expects ser_b=%b shu_b=%b", ~model_series, model_shunt));
      if ($countones(series_on) > 1)
        fail("two series devices on");
      for (int i = 0; i < 4; i++) begin
        if (series_on[i] && !shunt_off[i])
          fail($sformatf("series %0d on with its shunts on", i));
        if (!fresh_state && series_on[i] && !last_series[i]) begin
          if (!last_shunt[i])
            fail($sformatf("series %0d on without its shunts off for an edge", i));
          if (last_series != 4'b0000)
            fail($sformatf("series %0d on while another was on at the last edge", i));
        end
      end
      fresh_state = 1'b0;
    end

    last_series = series_on;
    last_shunt = shunt_off;
  end

  // reset whenever en falls
  always @(negedge en) begin
    #0.05;
    if (!en && (ser_b !== 4'b1111 || shu_b !== 4'b0000))
      fail("en low did not clear the outputs");
  end

  // route through the switch model
  // Once the inputs have been still for the specification's settling limit of 25 ns, the model
  // must route the selected throw, or none while en is low.
  localparam realtime settle_ns = 25.0;
  realtime last_input_ns = 0.0;

  always @(sel or en)
    last_input_ns = $realtime;

  always @(negedge clk) begin
    int expected;
    if (switch_model.armed && $realtime - last_input_ns >= settle_ns) begin
      route_checks++;
      if (en === 1'b1 && $isunknown(sel))
        fail("sel unknown while en is high");
      expected = en === 1'b1 ? int'(sel) : switch_model.ROUTE_NONE;
      if (route != expected)
        fail($sformatf("route %0d, expected %0d", route, expected));
    end
  end

  // helpers
  function automatic logic [3:0] onehot(input logic [1:0] throw);
    return 4'b0001 << throw;
  endfunction

  task automatic expect_outputs(input logic [3:0] ser_expected, input logic [3:0] shu_expected,
                                input string label);
    checks++;
    if (ser_b !== ser_expected || shu_b !== shu_expected)
      fail($sformatf("%s: expected ser_b=%b shu_b=%b", label, ser_expected, shu_expected));
  endtask

  task automatic expect_settled(input logic [1:0] throw, input string label);
    expect_outputs(~onehot(throw), onehot(throw), label);
  endtask

  task automatic after_edge(input realtime delay);
    @(posedge clk);
    #delay;
  endtask

  task automatic settle_on(input logic [1:0] throw);
    after_edge(0.3);
    sel = throw;
    en = 1'b1;
    repeat (6) @(posedge clk);
    #1 expect_settled(throw, $sformatf("settle on %0d", throw));
  endtask

  task automatic enable_on(input logic [1:0] throw);
    after_edge(0.3);
    en = 1'b0;
    sel = throw;
    repeat (3) @(posedge clk);
    #0.3 en = 1'b1;
    repeat (2) after_edge(1);
    expect_outputs(4'b1111, 4'b0000, $sformatf("enable %0d, edge 2", throw));
    after_edge(1);
    expect_outputs(4'b1111, onehot(throw), $sformatf("enable %0d, edge 3", throw));
    after_edge(1);
    expect_settled(throw, $sformatf("enable %0d, edge 4", throw));
    repeat (2) after_edge(1);
    expect_settled(throw, $sformatf("enable %0d, held", throw));
  endtask

  task automatic change(input logic [1:0] from, input logic [1:0] to);
    settle_on(from);
    after_edge(0.3);
    sel = to;
    repeat (2) after_edge(1);
    expect_settled(from, $sformatf("%0d to %0d, edge 2", from, to));
    after_edge(1);
    expect_outputs(4'b1111, onehot(from) | onehot(to), $sformatf("%0d to %0d, edge 3", from, to));
    after_edge(1);
    expect_settled(to, $sformatf("%0d to %0d, edge 4", from, to));
  endtask

  // a to b for some samples, then back to a
  task automatic round_trip(input logic [1:0] from, input logic [1:0] to, input int samples);
    logic seen;
    settle_on(from);
    after_edge(0.3);
    sel = to;
    repeat (samples) @(posedge clk);
    #0.3 sel = from;
    seen = 1'b0;
    repeat (6) begin
      after_edge(1);
      seen |= !ser_b[to];
    end
    if (samples == 1 && seen)
      fail($sformatf("%0d held one sample and turned series %0d on", to, to));
    if (samples >= 2 && !seen)
      fail($sformatf("%0d held %0d samples and never turned series %0d on", to, samples, to));
    expect_settled(from, $sformatf("%0d to %0d to %0d", from, to, from));
  endtask

  // Force needs static operands, so the deposited values live here.
  logic [1:0] meta, now, previous;
  logic       en_meta, en_now, en_prev;
  logic [3:0] series, shunt;

  // A deposited output state can hold two series controls on until the next edge, which no
  // reachable state does, so the model's checks pause until the deposit is corrected.
  task deposit(input logic outputs_only, input logic [1:0] throw);
    settle_on(throw);
    @(negedge clk);
    #0.5;
    switch_model.arm(1'b0);
    last_input_ns = $realtime;
    {meta, now, previous, en_meta, en_now, en_prev, series, shunt} = $urandom;
    if (outputs_only) begin
      meta = throw;
      now = throw;
      previous = throw;
      {en_meta, en_now, en_prev} = 3'b111;
    end
    force dut.sel_meta = meta;
    force dut.sel_now = now;
    force dut.sel_prev = previous;
    force dut.en_meta = en_meta;
    force dut.en_now = en_now;
    force dut.en_prev = en_prev;
    force dut.series_on = series;
    force dut.shunt_off = shunt;
    #0.1;
    release dut.sel_meta;
    release dut.sel_now;
    release dut.sel_prev;
    release dut.en_meta;
    release dut.en_now;
    release dut.en_prev;
    release dut.series_on;
    release dut.shunt_off;
    sample[0] = meta;
    sample[1] = now;
    sample[2] = previous;
    en_sample = {en_prev, en_now, en_meta};
    model_series = series;
    model_shunt = shunt;
    fresh_state = 1'b1;
    repeat (outputs_only ? 2 : 4) @(posedge clk);
    #1 expect_settled(throw, $sformatf("deposit %0s on %0d", outputs_only ? "outputs" : "all", throw));
    repeat (2) @(posedge clk);
    switch_model.arm(1'b1);
  endtask

  // select edge at a given phase, bits skewed
  task automatic phase_change(input logic [1:0] from, input logic [1:0] to,
                              input int offset_ps, input int skew_ps);
    settle_on(from);
    @(posedge clk);
    #(offset_ps * 1ps);
    if (skew_ps >= 0) begin
      sel[0] = to[0];
      #(skew_ps * 1ps) sel[1] = to[1];
    end else begin
      sel[1] = to[1];
      #(-skew_ps * 1ps) sel[0] = to[0];
    end
    repeat (6) @(posedge clk);
    #1 expect_settled(to, $sformatf("%0d to %0d at %0d ps, skew %0d ps", from, to, offset_ps, skew_ps));
  endtask

  // a code torn by skew lasts one sample
  task automatic torn(input logic [1:0] from, input logic [1:0] to, input logic late_bit);
    logic [1:0] torn_code;
    int shunt_edges;
    logic seen;
    torn_code = from;
    torn_code[late_bit] = from[late_bit];
    torn_code[!late_bit] = to[!late_bit];
    settle_on(from);
    @(posedge clk);
    #3.9 sel[!late_bit] = to[!late_bit];
    #0.2 sel[late_bit] = to[late_bit];
    seen = 1'b0;
    shunt_edges = 0;
    repeat (6) begin
      after_edge(1);
      seen |= !ser_b[torn_code];
      shunt_edges += shu_b[torn_code];
    end
    if (seen)
      fail($sformatf("torn code %0d turned its series device on", torn_code));
    if (shunt_edges > 2)
      fail($sformatf("torn code %0d held its shunts off for %0d edges", torn_code, shunt_edges));
    expect_settled(to, $sformatf("torn %0d to %0d", from, to));
  endtask

  // random select and enable edges
  // A bench edge at the very time of a clock edge would race the model against the DUT, so we
  // move it by 1 ps.
  function automatic longint now_ps();
    return longint'($realtime * 1000.0 + 0.5);
  endfunction

  // Random select and enable events. Each waits shortest_ps plus up to spread_ps, one in
  // disable_odds is an en low pulse of 0.1 ns plus up to low_spread_ps, and the others are a
  // select with its bits up to 0.3 ns apart.
  task automatic random_events(input int count, input int shortest_ps, input int spread_ps,
                               input int disable_odds, input int low_spread_ps);
    int wait_ps, skew_ps;
    logic [1:0] next;
    for (int k = 0; k < count; k++) begin
      wait_ps = shortest_ps + $urandom % spread_ps;
      if ((now_ps() + wait_ps) % 2000 == 0)
        wait_ps++;
      #(wait_ps * 1ps);
      if ($urandom % disable_odds == 0) begin
        en = 1'b0;
        #((100 + $urandom % low_spread_ps) * 1ps);
        if (now_ps() % 2000 == 0)
          #1ps;
        en = 1'b1;
      end else begin
        next = $urandom;
        skew_ps = $urandom % 300;
        if ((now_ps() + skew_ps) % 2000 == 0)
          skew_ps++;
        sel[0] = next[0];
        #(skew_ps * 1ps) sel[1] = next[1];
      end
    end
  endtask

  int seed = 20240611;

  initial begin
    void'($urandom(seed));

    // unknown sel while en is low
    repeat (6) after_edge(1);
    expect_outputs(4'b1111, 4'b0000, "en low, sel unknown");

    for (int s = 0; s < 4; s++)
      enable_on(s);

    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b)
          change(a, b);

    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b) begin
          round_trip(a, b, 1);
          round_trip(a, b, 2);
        end

    // selects on consecutive cycles
    for (int a = 0; a < 4; a++) begin
      settle_on(a);
      after_edge(0.3);
      sel = a + 1;
      after_edge(0.3);
      sel = a + 2;
      after_edge(0.3);
      sel = a + 3;
      repeat (2) after_edge(1);
      if (ser_b !== 4'b1111)
        fail("series on during consecutive selects");
      repeat (3) after_edge(1);
      expect_settled(a + 3, "consecutive selects");
    end

    // en pulse in the middle of a change
    for (int a = 0; a < 4; a++) begin
      logic [1:0] b;
      b = a + 2;
      settle_on(a);
      after_edge(0.3);
      sel = b;
      repeat (3) @(posedge clk);
      #0.5 en = 1'b0;
      #0.5 expect_outputs(4'b1111, 4'b0000, "en pulse, low");
      #0.5 en = 1'b1;
      repeat (3) after_edge(1);
      expect_outputs(4'b1111, onehot(b), "en pulse, shunts off");
      after_edge(1);
      expect_settled(b, "en pulse, series on");
    end

    // select edge across the clock period
    begin
      int k;
      k = 0;
      for (int offset = 50; offset < 4000; offset += 100)
        for (int skew = -200; skew <= 200; skew += 100) begin
          phase_change(k % 4, (k % 4 + 1 + (k / 4) % 3) % 4, offset, skew);
          k++;
        end
    end

    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if ((a ^ b) == 3) begin
          torn(a, b, 1'b0);
          torn(a, b, 1'b1);
        end

    for (int k = 0; k < 100; k++)
      deposit(k % 2, $urandom);

    settle_on(0);
    random_events(3000, 1, 12000, 20, 9000);

    settle_on(2);
    // slower events, often long enough apart for the route to settle, and en low for fewer
    // clock edges than the synchroniser depth as often as for more
    random_events(3000, 100, 40000, 8, 40000);

    en = 1'b0;
    sel = 2'bxx;
    repeat (4) after_edge(1);
    expect_outputs(4'b1111, 4'b0000, "en low at the end, sel unknown");

    // switch model results
    failures += switch_model.overlaps + switch_model.short_gaps;
    checks += route_checks + switch_model.gaps;
    if (switch_model.gaps == 0)
      fail("no break-before-make gap was measured");

    $display("checks = %0d", checks);
    $display("route_checks = %0d", route_checks);
    $display("break_before_make_transitions = %0d", switch_model.gaps);
    $display("least_break_before_make_ns = %.4f", switch_model.least_gap_ns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
