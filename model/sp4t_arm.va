// One arm of sp4t_core as admittances that follow their gates

`include "disciplines.vams"

module sp4t_arm(com, rf, g_ser, g_shi, g_sho, vss);
    inout com, rf, g_ser, g_shi, g_sho, vss;
    electrical com, rf, g_ser, g_shi, g_sho, vss;
    electrical gate_ser, gate_shi, gate_sho;
    electrical series_body, substrate_common, substrate_throw, substrate_inner, substrate_output;

    // gate drive
    parameter real supply_voltage = 1.2 from (0:inf);                     // V, gate of an on device
    parameter real threshold_voltage = 0.35 from (0:inf);                 // V
    parameter real threshold_slope = 0.05 from (0:inf);                   // V per e-fold below threshold
    parameter real gate_resistance = 7e3 from (0:inf);                    // ohm, rhigh to each gate
    parameter real series_gate_time_constant = 1e-9 from (0:inf);         // s
    parameter real inner_shunt_gate_time_constant = 1e-9 from (0:inf);
    parameter real output_shunt_gate_time_constant = 1e-9 from (0:inf);

    // series device, com to rf
    parameter real series_on_resistance = 12 from (0:inf);                // ohm
    parameter real series_on_capacitance = 0 from [0:inf);                // F
    parameter real series_off_conductance = 0 from [0:inf);               // S
    parameter real series_off_capacitance = 50e-15 from [0:inf);          // F

    // series body: a capacitance from each end to a body node that has a conductance to vss
    parameter real series_on_body_common_capacitance = 0 from [0:inf);    // F
    parameter real series_on_body_throw_capacitance = 0 from [0:inf);     // F
    parameter real series_on_body_conductance = 1 from (0:inf);           // S
    parameter real series_off_body_common_capacitance = 0 from [0:inf);
    parameter real series_off_body_throw_capacitance = 0 from [0:inf);
    parameter real series_off_body_conductance = 1 from (0:inf);

    // series junctions to substrate, at com and at rf
    parameter real series_common_on_conductance = 0 from [0:inf);         // S
    parameter real series_common_on_capacitance = 0 from [0:inf);         // F
    parameter real series_common_off_conductance = 0 from [0:inf);
    parameter real series_common_off_capacitance = 0 from [0:inf);
    parameter real series_throw_on_conductance = 0 from [0:inf);
    parameter real series_throw_on_capacitance = 0 from [0:inf);
    parameter real series_throw_off_conductance = 0 from [0:inf);
    parameter real series_throw_off_capacitance = 0 from [0:inf);
    parameter real series_common_on_substrate_capacitance = 0 from [0:inf);// F
    parameter real series_common_on_substrate_resistance = 0 from [0:inf);// ohm
    parameter real series_common_off_substrate_capacitance = 0 from [0:inf);
    parameter real series_common_off_substrate_resistance = 0 from [0:inf);
    parameter real series_throw_on_substrate_capacitance = 0 from [0:inf);
    parameter real series_throw_on_substrate_resistance = 0 from [0:inf);
    parameter real series_throw_off_substrate_capacitance = 0 from [0:inf);
    parameter real series_throw_off_substrate_resistance = 0 from [0:inf);

    // shunt devices, rf to vss, junctions included
    parameter real inner_shunt_on_resistance = 12 from (0:inf);           // ohm
    parameter real inner_shunt_on_capacitance = 0 from [0:inf);           // F
    parameter real inner_shunt_off_conductance = 0 from [0:inf);          // S
    parameter real inner_shunt_off_capacitance = 50e-15 from [0:inf);     // F
    parameter real output_shunt_on_resistance = 12 from (0:inf);
    parameter real output_shunt_on_capacitance = 0 from [0:inf);
    parameter real output_shunt_off_conductance = 0 from [0:inf);
    parameter real output_shunt_off_capacitance = 50e-15 from [0:inf);
    parameter real inner_shunt_on_substrate_capacitance = 0 from [0:inf); // F
    parameter real inner_shunt_on_substrate_resistance = 0 from [0:inf);  // ohm
    parameter real inner_shunt_off_substrate_capacitance = 0 from [0:inf);
    parameter real inner_shunt_off_substrate_resistance = 0 from [0:inf);
    parameter real output_shunt_on_substrate_capacitance = 0 from [0:inf);
    parameter real output_shunt_on_substrate_resistance = 0 from [0:inf);
    parameter real output_shunt_off_substrate_capacitance = 0 from [0:inf);
    parameter real output_shunt_off_substrate_resistance = 0 from [0:inf);

    // wiring and throw bias
    parameter real coupling_capacitance = 0 from [0:inf);                 // F, com to rf
    parameter real line_capacitance = 0 from [0:inf);                     // F, rf to vss
    parameter real bias_conductance = 0 from [0:inf);                     // S, rf to vss
    parameter real bias_capacitance = 0 from [0:inf);                     // F, rf to vss

    real on_ser, on_shi, on_sho;
    real g_series, c_series, g_common, c_common, g_throw, c_throw;
    real g_inner, c_inner, g_output, c_output;
    real c_substrate, tau_substrate, c_body_common, c_body_throw, g_body;

    // ln(1 + e^x), written so that it cannot overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Share of the on state at a gate voltage: zero at 0 V and one at the supply, exponential
    // below threshold and linear above it, as a MOS channel's conductance. It is held within
    // 0 to 1, so that a gate below vss or above the supply cannot take an element past its
    // fitted values, where a capacitance or conductance could go negative.
    analog function real on_share;
        input vgate, vt, slope, vsupply;
        real vgate, vt, slope, vsupply;
        real bottom;
        begin
            bottom = softplus(-vt / slope);
            on_share = (softplus((vgate - vt) / slope) - bottom)
                / (softplus((vsupply - vt) / slope) - bottom);
            on_share = min(max(on_share, 0), 1);
        end
    endfunction

    // Each value runs from its off value to its on value as the gate turns on.
    analog function real between;
        input off_value, on_value, share;
        real off_value, on_value, share;
        begin
            between = off_value + (on_value - off_value) * share;
        end
    endfunction

    analog begin
        // gates, each an RC from its control input
        I(g_ser, gate_ser) <+ V(g_ser, gate_ser) / gate_resistance;
        I(gate_ser, vss) <+ ddt(series_gate_time_constant / gate_resistance * V(gate_ser, vss));
        I(g_shi, gate_shi) <+ V(g_shi, gate_shi) / gate_resistance;
        I(gate_shi, vss) <+ ddt(inner_shunt_gate_time_constant / gate_resistance * V(gate_shi, vss));
        I(g_sho, gate_sho) <+ V(g_sho, gate_sho) / gate_resistance;
        I(gate_sho, vss) <+ ddt(output_shunt_gate_time_constant / gate_resistance * V(gate_sho, vss));

        on_ser = on_share(V(gate_ser, vss), threshold_voltage, threshold_slope, supply_voltage);
        on_shi = on_share(V(gate_shi, vss), threshold_voltage, threshold_slope, supply_voltage);
        on_sho = on_share(V(gate_sho, vss), threshold_voltage, threshold_slope, supply_voltage);

        // Each junction and shunt carries a substrate branch, a capacitance behind a resistance with
        // Y = jwC / (1 + jwRC). The branch's node holds the voltage across that capacitance
        // (V = Vc + RC dVc/dt) through a unit conductance to vss that carries no current, so the
        // branch stays defined where its capacitance is zero.

        // series device
        g_series = between(series_off_conductance, 1 / series_on_resistance, on_ser);
        c_series = between(series_off_capacitance, series_on_capacitance, on_ser);
        I(com, rf) <+ g_series * V(com, rf) + ddt(c_series * V(com, rf));

        // The two junctions share one body resistance. As a pi network this T has a through
        // element with a negative real part, so it is kept as a T, which cannot go negative.
        c_body_common = between(series_off_body_common_capacitance, series_on_body_common_capacitance, on_ser);
        c_body_throw = between(series_off_body_throw_capacitance, series_on_body_throw_capacitance, on_ser);
        g_body = between(series_off_body_conductance, series_on_body_conductance, on_ser);
        I(com, series_body) <+ ddt(c_body_common * V(com, series_body));
        I(rf, series_body) <+ ddt(c_body_throw * V(rf, series_body));
        I(series_body, vss) <+ g_body * V(series_body, vss);

        g_common = between(series_common_off_conductance, series_common_on_conductance, on_ser);
        c_common = between(series_common_off_capacitance, series_common_on_capacitance, on_ser);
        I(com, vss) <+ g_common * V(com, vss) + ddt(c_common * V(com, vss));
        c_substrate = between(series_common_off_substrate_capacitance, series_common_on_substrate_capacitance, on_ser);
        tau_substrate = between(series_common_off_substrate_capacitance * series_common_off_substrate_resistance,
            series_common_on_substrate_capacitance * series_common_on_substrate_resistance, on_ser);
        I(substrate_common, vss) <+ V(substrate_common, vss) - V(com, vss) + ddt(tau_substrate * V(substrate_common, vss));
        I(com, vss) <+ ddt(c_substrate * V(substrate_common, vss));

        g_throw = between(series_throw_off_conductance, series_throw_on_conductance, on_ser);
        c_throw = between(series_throw_off_capacitance, series_throw_on_capacitance, on_ser);
        I(rf, vss) <+ g_throw * V(rf, vss) + ddt(c_throw * V(rf, vss));
        c_substrate = between(series_throw_off_substrate_capacitance, series_throw_on_substrate_capacitance, on_ser);
        tau_substrate = between(series_throw_off_substrate_capacitance * series_throw_off_substrate_resistance,
            series_throw_on_substrate_capacitance * series_throw_on_substrate_resistance, on_ser);
        I(substrate_throw, vss) <+ V(substrate_throw, vss) - V(rf, vss) + ddt(tau_substrate * V(substrate_throw, vss));
        I(rf, vss) <+ ddt(c_substrate * V(substrate_throw, vss));

        // shunts
        g_inner = between(inner_shunt_off_conductance, 1 / inner_shunt_on_resistance, on_shi);
        c_inner = between(inner_shunt_off_capacitance, inner_shunt_on_capacitance, on_shi);
        I(rf, vss) <+ g_inner * V(rf, vss) + ddt(c_inner * V(rf, vss));
        c_substrate = between(inner_shunt_off_substrate_capacitance, inner_shunt_on_substrate_capacitance, on_shi);
        tau_substrate = between(inner_shunt_off_substrate_capacitance * inner_shunt_off_substrate_resistance,
            inner_shunt_on_substrate_capacitance * inner_shunt_on_substrate_resistance, on_shi);
        I(substrate_inner, vss) <+ V(substrate_inner, vss) - V(rf, vss) + ddt(tau_substrate * V(substrate_inner, vss));
        I(rf, vss) <+ ddt(c_substrate * V(substrate_inner, vss));

        g_output = between(output_shunt_off_conductance, 1 / output_shunt_on_resistance, on_sho);
        c_output = between(output_shunt_off_capacitance, output_shunt_on_capacitance, on_sho);
        I(rf, vss) <+ g_output * V(rf, vss) + ddt(c_output * V(rf, vss));
        c_substrate = between(output_shunt_off_substrate_capacitance, output_shunt_on_substrate_capacitance, on_sho);
        tau_substrate = between(output_shunt_off_substrate_capacitance * output_shunt_off_substrate_resistance,
            output_shunt_on_substrate_capacitance * output_shunt_on_substrate_resistance, on_sho);
        I(substrate_output, vss) <+ V(substrate_output, vss) - V(rf, vss) + ddt(tau_substrate * V(substrate_output, vss));
        I(rf, vss) <+ ddt(c_substrate * V(substrate_output, vss));

        // wiring and bias
        I(com, rf) <+ ddt(coupling_capacitance * V(com, rf));
        I(rf, vss) <+ bias_conductance * V(rf, vss) + ddt((line_capacitance + bias_capacitance) * V(rf, vss));
    end
endmodule
