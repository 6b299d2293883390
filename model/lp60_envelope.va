// Envelope model of the labpulse60 macro, from its pins to rf_out and the comparator output.
//
// rf_in is the amplitude of the wave incident on the 50 ohm input (half the source EMF) and
// rf_out the amplitude on the 50 ohm load, so rf_out / rf_in is S21 at 60 GHz. Continuous time
// only: internal RC nodes and smooth functions, no events, because OpenVAF compiles the event
// functions and then gives wrong results.
//
// The defaults are the typical corner's, fitted by the model bench (model/bench.py) in the run
// `signoff sim signoff/labpulse60.toml model --corner typical` of 2026-12-23 on the tree that
// this file was committed with. The bench fits them again at every corner.

`include "constants.vams"
`include "disciplines.vams"

module lp60_envelope(data, pd, iso, data_test, pd_test, test_en, rf_in, rf_out, det, rep, cmp_out);
    input data, pd, iso, data_test, pd_test, test_en, rf_in;
    output rf_out, det, rep, cmp_out;
    electrical data, pd, iso, data_test, pd_test, test_en, rf_in, rf_out, det, rep, cmp_out;
    electrical switch_state, bias_state, hold, decision;

    // STAGE
    parameter real gain_on_db = 11.086;         // S21 at 60 GHz, data high
    parameter real gain_off_db = -11.617;       // S21 at 60 GHz, data low
    parameter real gain_off_iso_db = -46.653;   // S21 at 60 GHz, data low, high-isolation mode
    parameter real tau_rise = 15.37e-12 from (0:inf);
    parameter real tau_fall = 12.84e-12 from (0:inf);

    // BIAS
    parameter real tau_wake = 7.141e-9 from (0:inf);   // 2% settling time over ln 50
    parameter real tau_sleep = 1e-9 from (0:inf);    // not fitted, power-down is not timed

    // DETECTOR PAIR
    parameter real det_scale = 1.194 from (0:inf);     // a in a VT ln I0(k Vc / VT)
    parameter real det_coupling = 0.5769 from (0:inf);  // k, base swing over collector swing
    parameter real coll_per_out = 2.072 from (0:inf);  // collector swing over rf_out
    parameter real det_quiescent = 0.2279;
    parameter real rep_quiescent = 0.2279;
    parameter real tau_det = 0.299e-9 from (0:inf);

    // COMPARATOR
    parameter real cmp_offset = 27.04e-3;
    parameter real cmp_width = 2e-3 from (0:inf);   // not fitted, the comparator's gain is high
    parameter real tau_cmp = 2.645e-9 from (0:inf);

    // LOGIC RAIL
    parameter real vlogic = 1.2 from (0:inf);

    // Scales the RC nodes to picofarads so that their currents stay near the usual tolerances.
    localparam real cnode = 1e-12;

    real vt, select, data_in, pd_in, iso_in, switch_target, bias_target, rising, tau;
    real gain_on, gain_off, gain, coll_swing, det_target, cmp_target;

    // Logic level between 0 and 1, switching at half the rail.
    analog function real level;
        input v, rail;
        real v, rail;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * rail) / (0.02 * rail)));
        end
    endfunction

    // ln I0(x), by its series, and its asymptote where the series would need many terms.
    analog function real log_bessel_i0;
        input x;
        real x, half, term, total;
        integer k;
        begin
            if (abs(x) > 30) begin
                log_bessel_i0 = abs(x) - 0.5 * ln(2 * `M_PI * abs(x)) + 1 / (8 * abs(x));
            end else begin
                half = 0.5 * x;
                term = 1;
                total = 1;
                for (k = 1; k <= 60; k = k + 1) begin
                    term = term * half * half / (k * k);
                    total = total + term;
                end
                log_bessel_i0 = ln(total);
            end
        end
    endfunction

    analog begin
        vt = `P_K * $temperature / `P_Q;

        // PIN SELECT
        // The driver passes the sequencer's controls while test_en is high, holds data low in
        // power-down, and forces the high-isolation mode off while test_en is high.
        select = level(V(test_en), vlogic);
        data_in = select * level(V(data_test), vlogic) + (1 - select) * level(V(data), vlogic);
        pd_in = select * level(V(pd_test), vlogic) + (1 - select) * level(V(pd), vlogic);
        iso_in = (1 - select) * level(V(iso), vlogic);
        switch_target = data_in * (1 - pd_in);
        bias_target = 1 - pd_in;

        // SWITCH CELL EDGES
        rising = 0.5 * (1 + tanh((switch_target - V(switch_state)) / 0.01));
        tau = rising * tau_rise + (1 - rising) * tau_fall;
        I(switch_state) <+ cnode * ddt(V(switch_state)) + cnode * (V(switch_state) - switch_target) / tau;

        // REFERENCE WAKE-UP
        rising = 0.5 * (1 + tanh((bias_target - V(bias_state)) / 0.01));
        tau = rising * tau_wake + (1 - rising) * tau_sleep;
        I(bias_state) <+ cnode * ddt(V(bias_state)) + cnode * (V(bias_state) - bias_target) / tau;

        // GAIN
        // The high-isolation mode lowers the on-state gain by only 0.2 to 0.3 dB, so gain_on_db
        // serves both modes.
        gain_on = pow(10, gain_on_db / 20);
        gain_off = iso_in * pow(10, gain_off_iso_db / 20) + (1 - iso_in) * pow(10, gain_off_db / 20);
        gain = V(bias_state) * (gain_off + (gain_on - gain_off) * V(switch_state));
        V(rf_out) <+ gain * V(rf_in);

        // DETECTOR AND REPLICA
        coll_swing = coll_per_out * abs(V(rf_out));
        det_target = V(bias_state) * det_quiescent + det_scale * vt * log_bessel_i0(det_coupling * coll_swing / vt);
        I(hold) <+ cnode * ddt(V(hold)) + cnode * (V(hold) - det_target) / tau_det;
        V(det) <+ V(hold);
        V(rep) <+ V(bias_state) * rep_quiescent;

        // COMPARATOR
        // Its output is held low while the reference is down.
        cmp_target = vlogic * V(bias_state) * (1 - pd_in)
                     * 0.5 * (1 + tanh((V(det) - V(rep) - cmp_offset) / cmp_width));
        I(decision) <+ cnode * ddt(V(decision)) + cnode * (V(decision) - cmp_target) / tau_cmp;
        V(cmp_out) <+ V(decision);
    end
endmodule
