`include "constants.vams"
`include "disciplines.vams"

module indmux_channel(node, rst, row, out, avss);
    inout node, rst, row, out, avss;
    electrical node, rst, row, out, avss;

    // auto-zeroed point
    parameter real v_az = 0.64;
    parameter real out_az = 1.30;

    // small-signal gain from the node to out and to drain
    parameter real gain = 40.0 from (0:inf);
    parameter real gain_drain = 40.0 from (0:inf);

    // the gain's change with the depth of the node below v_az, as a cubic in the depth held
    // between depth_low and depth_high and continued straight beyond them
    parameter real gain_rise = 0.0;
    parameter real gain_rise2 = 0.0;
    parameter real depth_low = -0.005 from (-inf:0];
    parameter real depth_high = 0.04 from (0:inf);

    // integration capacitance: node to avss, and gate to drain multiplied by the stage
    parameter real c_node = 10.5e-12 from (0:inf);
    parameter real c_gd = 30e-15 from [0:inf);

    // output upper limit, and how sharply the rise bends into it
    parameter real out_max = 2.9;
    parameter real sharpness = 4.0 from [1:inf);

    // reset switch from the node to the diode-connected stage
    parameter real g_reset = 20e-6 from (0:inf);
    parameter real v_on = 1.65;
    parameter real v_width = 0.05 from (0:inf);

    // output drive of the selected channel
    parameter real g_out = 1e-3 from (0:inf);

    // level where a lit node that is left to integrate clamps
    parameter real v_floor = 0.05;
    parameter real g_floor = 1e-6 from (0:inf);
    parameter real v_soft = 0.025 from (0:inf);

    parameter real g_leak = 1e-12 from (0:inf);

    real step, depth, held, rise_linear, headroom, rise, out_level, drain_step, g_switch, g_select, below, clamp, charge;

    analog begin
        step = V(node, avss) - v_az;

        // out rises with the stage gain, which changes along the depth as the cubic says, and bends
        // smoothly into out_max, with the gain itself at v_az
        depth = -step;
        held = min(max(depth, depth_low), depth_high);
        rise_linear = gain * (held + gain_rise * held * held + gain_rise2 * held * held * held)
            + gain * (1 + 2 * gain_rise * held + 3 * gain_rise2 * held * held) * (depth - held);
        headroom = out_max - out_az;
        rise = rise_linear / pow(1 + pow(abs(rise_linear) / headroom, sharpness), 1 / sharpness);
        out_level = out_az + rise;

        // drain moves with out, and carries the Miller charge through c_gd
        drain_step = rise * gain_drain / gain;
        charge = c_node * step + c_gd * (step - drain_step);
        I(node, avss) <+ ddt(charge);

        // reset pulls the node to the auto-zeroed level
        g_switch = g_reset / (1 + limexp(-(V(rst, avss) - v_on) / v_width));
        I(node, avss) <+ (g_switch + g_leak) * step;

        // clamp below v_floor, linear in depth once past the knee
        below = (v_floor - V(node, avss)) / v_soft;
        if (below > 40)
            clamp = below;
        else
            clamp = ln(1 + exp(below));
        I(node, avss) <+ -g_floor * v_soft * clamp;

        // only the selected channel drives out
        g_select = g_out / (1 + limexp(-(V(row, avss) - v_on) / v_width));
        I(out, avss) <+ g_select * (V(out, avss) - out_level) + g_leak * V(out, avss);
    end
endmodule
