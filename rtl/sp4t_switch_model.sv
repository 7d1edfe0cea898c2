// Behavioural model of the switch core behind its gate drivers, for the sequencer's bench. Each of
// the twelve gates charges through its rhigh resistor as a first-order RC, and its voltage is
// computed exactly from the exponential between control edges. A device conducts above 0.4 V.
// The model reports the routed throw and measures the break-before-make gap between series gates.

`timescale 1ns/1fs

module sp4t_switch_model #(
  parameter real vdd = 1.2,
  parameter real threshold = 0.4
) (
  input  logic [3:0] ser_b,
  input  logic [3:0] shu_b,
  output int         route
);

  localparam int ROUTE_NONE = -1;
  localparam int ROUTE_MIXED = -2;
  localparam int ROUTE_UNKNOWN = -3;

  // Gates 0 to 3 are the series devices, 4 to 7 the inner shunts and 8 to 11 the output shunts.
  localparam int GATES = 12;

  real series_tau_ns;
  real shunt_tau_ns;
  logic ready = 1'b0;

  // break-before-make results, read by the bench
  real least_gap_ns = 1.0e9;
  int  gaps = 0;
  int  short_gaps = 0;
  int  overlaps = 0;
  logic armed = 1'b1;
  int  messages = 0;

  // time constants from the model's parameters
  function automatic real parameter_value(input string path, input string key);
    int file, fields, found;
    string line, name, equals, rest;
    real value, result;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "switch model: cannot read %s", path);
    found = 0;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %s %f%s", name, equals, value, rest);
      if (fields < 1 || name != key)
        continue;
      if (fields != 3 || equals != "=" || !(value > 0.0) || value > 1.0e6)
        $fatal(1, "switch model: %s: bad line for %s: %s", path, key, line);
      found++;
      result = value;
    end
    $fclose(file);
    if (found == 0)
      $fatal(1, "switch model: %s has no %s", path, key);
    if (found > 1)
      $fatal(1, "switch model: %s gives %s %0d times", path, key, found);
    return result;
  endfunction

  // gate state
  // Each gate follows v = target + (start - target) exp(-(t - t0) / tau) from its last control
  // edge. A threshold crossing is scheduled at its exact time and cancelled by a newer edge.
  real  start_v [GATES];
  real  start_ns [GATES];
  real  target_v [GATES];
  logic known [GATES];
  logic conducting [GATES];
  logic pending [GATES];
  real  crossing_ns [GATES];
  real  last_rise_ns [GATES];
  real  last_fall_ns [GATES];
  int   generation [GATES];
  int   wake [GATES];

  // Every gate starts discharged, with its driver's level unknown until the first control edge.
  initial begin
    string path;
    route = ROUTE_UNKNOWN;
    for (int g = 0; g < GATES; g++) begin
      start_v[g] = 0.0;
      start_ns[g] = 0.0;
      target_v[g] = 0.0;
      known[g] = 1'b0;
      conducting[g] = 1'b0;
      pending[g] = 1'b0;
      crossing_ns[g] = 0.0;
      last_rise_ns[g] = -1.0e9;
      last_fall_ns[g] = -1.0e9;
      generation[g] = 0;
    end

    if (!$value$plusargs("switch_parameters=%s", path))
      $fatal(1, "switch model: no +switch_parameters=FILE given");
    series_tau_ns = parameter_value(path, "series_gate_time_constant_ns");
    shunt_tau_ns = parameter_value(path, "shunt_gate_time_constant_ns");
    $display("switch model: series gate %.4g ns, shunt gate %.4g ns, from %s",
             series_tau_ns, shunt_tau_ns, path);
    ready = 1'b1;
  end

  function automatic real tau_ns(input int g);
    return g < 4 ? series_tau_ns : shunt_tau_ns;
  endfunction

  function automatic real voltage(input int g, input real time_ns);
    return target_v[g] + (start_v[g] - target_v[g]) * $exp(-(time_ns - start_ns[g]) / tau_ns(g));
  endfunction

  // state of gate g at an exact time near now, allowing for crossings within the time step
  function automatic logic on_at(input int g, input real time_ns);
    if (pending[g] && crossing_ns[g] <= time_ns)
      return !conducting[g];
    if (conducting[g] && last_rise_ns[g] > time_ns)
      return 1'b0;
    if (!conducting[g] && last_fall_ns[g] > time_ns)
      return 1'b1;
    return conducting[g];
  endfunction

  // the throw routed, if any
  function automatic int routed();
    int count, throw;
    logic isolated, through;
    count = 0;
    throw = ROUTE_NONE;
    for (int g = 0; g < GATES; g++)
      if (!known[g])
        return ROUTE_UNKNOWN;
    for (int i = 0; i < 4; i++) begin
      isolated = !conducting[i] && conducting[4 + i] && conducting[8 + i];
      through = conducting[i] && !conducting[4 + i] && !conducting[8 + i];
      if (through) begin
        count++;
        throw = i;
      end else if (!isolated)
        return ROUTE_MIXED;
    end
    return count > 1 ? ROUTE_MIXED : throw;
  endfunction

  // break-before-make bookkeeping
  function automatic void note_gap(input real gap_ns, input string label);
    if (!armed)
      return;
    if (gap_ns < least_gap_ns)
      least_gap_ns = gap_ns;
    if (gap_ns <= 0.0) begin
      short_gaps++;
      if (++messages <= 20)
        $display("switch model: %0.3f ns: break-before-make gap %.4f ns (%s)",
                 $realtime, gap_ns, label);
    end
  endfunction

  function automatic void series_rose(input int j, input real time_ns);
    real latest_fall_ns;
    latest_fall_ns = -1.0e9;
    for (int k = 0; k < 4; k++) begin
      if (k == j)
        continue;
      if (on_at(k, time_ns)) begin
        if (armed) begin
          overlaps++;
          if (++messages <= 20)
            $display("switch model: %0.3f ns: series %0d conducts while series %0d does",
                     time_ns, j + 1, k + 1);
        end
      end else if (last_fall_ns[k] > latest_fall_ns)
        latest_fall_ns = last_fall_ns[k];
    end
    if (armed && latest_fall_ns > -1.0e9) begin
      gaps++;
      note_gap(time_ns - latest_fall_ns, $sformatf("series %0d", j + 1));
    end
  endfunction

  // An old gate that falls only after the new one rose gives a negative gap, noted here.
  function automatic void series_fell(input int k, input real time_ns);
    for (int j = 0; j < 4; j++)
      if (j != k && on_at(j, time_ns) && last_rise_ns[j] > last_rise_ns[k])
        note_gap(last_rise_ns[j] - time_ns, $sformatf("series %0d fell after series %0d rose", k + 1, j + 1));
  endfunction

  function automatic void flip(input int g);
    conducting[g] = !conducting[g];
    pending[g] = 1'b0;
    if (conducting[g]) begin
      last_rise_ns[g] = crossing_ns[g];
      if (g < 4)
        series_rose(g, crossing_ns[g]);
    end else begin
      last_fall_ns[g] = crossing_ns[g];
      if (g < 4)
        series_fell(g, crossing_ns[g]);
    end
  endfunction

  // new control level on gate g at the current time
  function automatic void drive(input int g, input logic level);
    real now_ns, v, target, delay_ns;
    now_ns = $realtime;
    if (pending[g] && crossing_ns[g] <= now_ns)
      flip(g);
    v = known[g] ? voltage(g, now_ns) : start_v[g];
    generation[g]++;
    pending[g] = 1'b0;
    start_v[g] = v;
    start_ns[g] = now_ns;
    if ($isunknown(level)) begin
      known[g] = 1'b0;
      target_v[g] = v;
      return;
    end
    if (!known[g])
      conducting[g] = v > threshold;
    known[g] = 1'b1;
    target = level ? vdd : 0.0;
    target_v[g] = target;
    if (!conducting[g] && target > threshold)
      delay_ns = tau_ns(g) * $ln((target - v) / (target - threshold));
    else if (conducting[g] && target <= threshold)
      delay_ns = tau_ns(g) * $ln((v - target) / (threshold - target));
    else
      return;
    pending[g] = 1'b1;
    crossing_ns[g] = now_ns + (delay_ns > 0.0 ? delay_ns : 0.0);
  endfunction

  // gate drivers, each an inverter
  logic [GATES-1:0] gate_high;
  assign gate_high = {~shu_b, ~shu_b, ~ser_b};

  for (genvar g = 0; g < GATES; g++) begin : gate
    always @(gate_high[g] or posedge ready) begin
      if (ready) begin
        drive(g, gate_high[g]);
        if (pending[g])
          wake[g] <= #(crossing_ns[g] - $realtime) generation[g];
        route = routed();
      end
    end

    always @(wake[g]) begin
      if (pending[g] && wake[g] == generation[g]) begin
        flip(g);
        route = routed();
      end
    end
  end

  // Clearing the history when checks resume keeps a fall from a paused stretch out of the next gap.
  function automatic void arm(input logic on);
    armed = on;
    if (on)
      for (int g = 0; g < 4; g++)
        if (!conducting[g] && !pending[g])
          last_fall_ns[g] = -1.0e9;
  endfunction

endmodule
