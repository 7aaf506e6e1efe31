`include "disciplines.vams"
`include "constants.vams"

// The state equations are written per nanosecond. Rates near 1e9 per second made Sparse 1.3 take five times
// as many Newton iterations in a deck with kit cells.
`define TIME_UNIT 1e-9

module amecolpitts_vco(tank_p, tank_n, env, code0, code1, code2, vtune, pwr, boost, vss);
    output tank_p, tank_n, env;
    input code0, code1, code2, vtune, pwr, boost;
    inout vss;
    electrical tank_p, tank_n, env, code0, code1, code2, vtune, pwr, boost, vss;

    // phase in cycles, envelope in volts
    electrical theta, amp;

    // tank, differential
    parameter real l_tank = 5e-9 from (0:inf);
    parameter real r_tank = 7.67 from [0:inf);
    parameter real c_core = 1.05e-12 from (0:inf);
    parameter real c_load = 0.05e-12 from [0:inf);
    parameter real c_amp = 0;
    parameter real h_harm = 0 from [0:inf);

    // bank, change from code 0
    parameter real dc_code1 = -44.5e-15;
    parameter real dc_code2 = -89.0e-15;
    parameter real dc_code3 = -133.5e-15;
    parameter real dc_code4 = -178.0e-15;
    parameter real dc_code5 = -222.5e-15;
    parameter real dc_code6 = -267.0e-15;
    parameter real dc_code7 = -311.5e-15;

    // varactor at vtune 0.2, 0.4, ... 1.6 V, change from 0.2 V, at code 0 and at code 7
    parameter real dc_var_low1 = 0e-15;
    parameter real dc_var_low2 = -20e-15;
    parameter real dc_var_low3 = -40e-15;
    parameter real dc_var_low4 = -60e-15;
    parameter real dc_var_low5 = -80e-15;
    parameter real dc_var_low6 = -100e-15;
    parameter real dc_var_low7 = -120e-15;
    parameter real dc_var_low8 = -140e-15;
    parameter real dc_var_high1 = 0e-15;
    parameter real dc_var_high2 = -19e-15;
    parameter real dc_var_high3 = -38e-15;
    parameter real dc_var_high4 = -57e-15;
    parameter real dc_var_high5 = -76e-15;
    parameter real dc_var_high6 = -95e-15;
    parameter real dc_var_high7 = -114e-15;
    parameter real dc_var_high8 = -133e-15;

    // envelope
    parameter real a_ss = 1.1 from (0:inf);
    parameter real a_boost = 1.6 from (0:inf);
    parameter real sigma_on = 1.5e9 from (0:inf);
    parameter real sigma_boost = 3e9 from (0:inf);
    parameter real sigma_off = -0.4e9 from (-inf:0);

    // levels
    parameter real v_cm = 1.8;
    parameter real v_logic = 0.9 from (0:inf);

    // carrier sampling, a simulation setting and no part of the card
    (* type = "instance" *) parameter real steps_per_cycle = 32 from [0:inf);

    integer code, segment;
    real vt, p, b, a;
    real dc_code, dc_var, low, high, fraction, c_total, w0, delta, f;
    real sigma, a_noise, noise_term, a_steady;

    analog begin
        // the card comes from the extraction bench, so a parameter it left out is an error, never a default
        if (!$param_given(l_tank)) $fatal(1, "amecolpitts_vco: l_tank missing from the model card");
        if (!$param_given(r_tank)) $fatal(1, "amecolpitts_vco: r_tank missing from the model card");
        if (!$param_given(c_core)) $fatal(1, "amecolpitts_vco: c_core missing from the model card");
        if (!$param_given(c_load)) $fatal(1, "amecolpitts_vco: c_load missing from the model card");
        if (!$param_given(c_amp)) $fatal(1, "amecolpitts_vco: c_amp missing from the model card");
        if (!$param_given(h_harm)) $fatal(1, "amecolpitts_vco: h_harm missing from the model card");
        if (!$param_given(dc_code1)) $fatal(1, "amecolpitts_vco: dc_code1 missing from the model card");
        if (!$param_given(dc_code2)) $fatal(1, "amecolpitts_vco: dc_code2 missing from the model card");
        if (!$param_given(dc_code3)) $fatal(1, "amecolpitts_vco: dc_code3 missing from the model card");
        if (!$param_given(dc_code4)) $fatal(1, "amecolpitts_vco: dc_code4 missing from the model card");
        if (!$param_given(dc_code5)) $fatal(1, "amecolpitts_vco: dc_code5 missing from the model card");
        if (!$param_given(dc_code6)) $fatal(1, "amecolpitts_vco: dc_code6 missing from the model card");
        if (!$param_given(dc_code7)) $fatal(1, "amecolpitts_vco: dc_code7 missing from the model card");
        if (!$param_given(dc_var_low1)) $fatal(1, "amecolpitts_vco: dc_var_low1 missing from the model card");
        if (!$param_given(dc_var_low2)) $fatal(1, "amecolpitts_vco: dc_var_low2 missing from the model card");
        if (!$param_given(dc_var_low3)) $fatal(1, "amecolpitts_vco: dc_var_low3 missing from the model card");
        if (!$param_given(dc_var_low4)) $fatal(1, "amecolpitts_vco: dc_var_low4 missing from the model card");
        if (!$param_given(dc_var_low5)) $fatal(1, "amecolpitts_vco: dc_var_low5 missing from the model card");
        if (!$param_given(dc_var_low6)) $fatal(1, "amecolpitts_vco: dc_var_low6 missing from the model card");
        if (!$param_given(dc_var_low7)) $fatal(1, "amecolpitts_vco: dc_var_low7 missing from the model card");
        if (!$param_given(dc_var_low8)) $fatal(1, "amecolpitts_vco: dc_var_low8 missing from the model card");
        if (!$param_given(dc_var_high1)) $fatal(1, "amecolpitts_vco: dc_var_high1 missing from the model card");
        if (!$param_given(dc_var_high2)) $fatal(1, "amecolpitts_vco: dc_var_high2 missing from the model card");
        if (!$param_given(dc_var_high3)) $fatal(1, "amecolpitts_vco: dc_var_high3 missing from the model card");
        if (!$param_given(dc_var_high4)) $fatal(1, "amecolpitts_vco: dc_var_high4 missing from the model card");
        if (!$param_given(dc_var_high5)) $fatal(1, "amecolpitts_vco: dc_var_high5 missing from the model card");
        if (!$param_given(dc_var_high6)) $fatal(1, "amecolpitts_vco: dc_var_high6 missing from the model card");
        if (!$param_given(dc_var_high7)) $fatal(1, "amecolpitts_vco: dc_var_high7 missing from the model card");
        if (!$param_given(dc_var_high8)) $fatal(1, "amecolpitts_vco: dc_var_high8 missing from the model card");
        if (!$param_given(a_ss)) $fatal(1, "amecolpitts_vco: a_ss missing from the model card");
        if (!$param_given(a_boost)) $fatal(1, "amecolpitts_vco: a_boost missing from the model card");
        if (!$param_given(sigma_on)) $fatal(1, "amecolpitts_vco: sigma_on missing from the model card");
        if (!$param_given(sigma_boost)) $fatal(1, "amecolpitts_vco: sigma_boost missing from the model card");
        if (!$param_given(sigma_off)) $fatal(1, "amecolpitts_vco: sigma_off missing from the model card");
        if (!$param_given(v_cm)) $fatal(1, "amecolpitts_vco: v_cm missing from the model card");
        if (!$param_given(v_logic)) $fatal(1, "amecolpitts_vco: v_logic missing from the model card");

        // inputs
        code = (V(code0, vss) > v_logic) + 2 * (V(code1, vss) > v_logic) + 4 * (V(code2, vss) > v_logic);
        vt = V(vtune, vss);
        p = 0.5 * (1 + tanh((V(pwr, vss) - v_logic) / 0.05));
        b = 0.5 * (1 + tanh((V(boost, vss) - v_logic) / 0.05));
        a = V(amp);

        // bank, a unit is on for a code bit of 0
        case (code)
            1: dc_code = dc_code1;
            2: dc_code = dc_code2;
            3: dc_code = dc_code3;
            4: dc_code = dc_code4;
            5: dc_code = dc_code5;
            6: dc_code = dc_code6;
            7: dc_code = dc_code7;
            default: dc_code = 0;
        endcase

        // varactor, piecewise linear in VTUNE and flat beyond the ends, then linear in code, because the
        // swing-averaged capacitance falls as the steady amplitude grows with the code
        segment = floor((vt - 0.2) / 0.2);
        if (segment < 0) begin
            segment = 0;
            fraction = 0;
        end else if (segment > 6) begin
            segment = 6;
            fraction = 1;
        end else
            fraction = (vt - 0.2) / 0.2 - segment;
        case (segment)
            0: begin low = dc_var_low1 + (dc_var_low2 - dc_var_low1) * fraction; high = dc_var_high1 + (dc_var_high2 - dc_var_high1) * fraction; end
            1: begin low = dc_var_low2 + (dc_var_low3 - dc_var_low2) * fraction; high = dc_var_high2 + (dc_var_high3 - dc_var_high2) * fraction; end
            2: begin low = dc_var_low3 + (dc_var_low4 - dc_var_low3) * fraction; high = dc_var_high3 + (dc_var_high4 - dc_var_high3) * fraction; end
            3: begin low = dc_var_low4 + (dc_var_low5 - dc_var_low4) * fraction; high = dc_var_high4 + (dc_var_high5 - dc_var_high4) * fraction; end
            4: begin low = dc_var_low5 + (dc_var_low6 - dc_var_low5) * fraction; high = dc_var_high5 + (dc_var_high6 - dc_var_high5) * fraction; end
            5: begin low = dc_var_low6 + (dc_var_low7 - dc_var_low6) * fraction; high = dc_var_high6 + (dc_var_high7 - dc_var_high6) * fraction; end
            default: begin low = dc_var_low7 + (dc_var_low8 - dc_var_low7) * fraction; high = dc_var_high7 + (dc_var_high8 - dc_var_high7) * fraction; end
        endcase
        dc_var = low + (high - low) * code / 7.0;

        // frequency, with Groszkowski's harmonic shift
        c_total = c_core + dc_code + dc_var + c_load + c_amp * (a - a_ss);
        w0 = sqrt(1 / (l_tank * c_total) - pow(r_tank / l_tank, 2));
        delta = -0.5 * h_harm / pow(w0 * c_total, 2);
        f = w0 * (1 + delta) / (2 * `M_PI);

        // envelope
        // A zero envelope never grows, because its growth is proportional to itself. In power-down the tank's
        // thermal noise holds it at a_noise, and noise_term settles it there at sigma_off. The term fades
        // with the tails on, so that growth starts from the floor at sigma_on itself.
        sigma = p * ((1 - b) * sigma_on * (1 - pow(a / a_ss, 2)) + b * sigma_boost * (1 - pow(a / a_boost, 2)))
                + (1 - p) * sigma_off;
        a_noise = sqrt(2 * `P_K * $temperature / c_total);
        noise_term = -(1 - p) * sigma_off * a_noise;

        // At the operating point ddt vanishes, which leaves the phase without an equation and gives the envelope
        // a second root at zero, so both are held at their steady values there. ngspice does not set
        // analysis("static") for the transient's own operating point, so the test is on $abstime.
        a_steady = (1 - p) * a_noise + p * ((1 - b) * a_ss + b * a_boost);
        I(theta) <+ `TIME_UNIT * ddt(V(theta));
        I(amp) <+ `TIME_UNIT * ddt(V(amp));
        if ($abstime > 0) begin
            I(theta) <+ -`TIME_UNIT * f;
            I(amp) <+ -`TIME_UNIT * (sigma * a + noise_term);
        end else begin
            I(theta) <+ V(theta);
            I(amp) <+ V(amp) - a_steady;
        end

        // outputs
        V(tank_p, vss) <+ v_cm + 0.5 * a * cos(2 * `M_PI * V(theta));
        V(tank_n, vss) <+ v_cm - 0.5 * a * cos(2 * `M_PI * V(theta));
        V(env, vss) <+ a;

        // The phase is linear in time and sets no step of its own, so the step is bounded here. A bench that
        // never reads the carrier sets steps_per_cycle to 0 on the instance and runs several times faster.
        if (steps_per_cycle > 0)
            $bound_step(1 / (f * steps_per_cycle));
    end
endmodule
