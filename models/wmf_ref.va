// Behavioural model of the wmf_ref current reference, characterised from its extracted layout.

`include "constants.vams"
`include "disciplines.vams"

module wmf_ref_va(vdd, vss, trim4, trim3, trim2, trim1, trim0, isrc0, isrc1, isnk0, isnk1);
    inout vdd, vss, trim4, trim3, trim2, trim1, trim0, isrc0, isrc1, isnk0, isnk1;
    electrical vdd, vss, trim4, trim3, trim2, trim1, trim0, isrc0, isrc1, isnk0, isnk1;
    electrical run;

    // Every characterised parameter defaults outside its range, so that a card which leaves one out stops
    // the simulation ("out of bounds") instead of running on a made-up value.

    // CURRENT AT CODE 16
    parameter real i_src = 0 from (0:1e-3);         // A, isrc at v_ref and t_ref, intrinsic
    parameter real i_snk = 0 from (0:1e-3);         // A, isnk
    parameter real v_ref = 0 from (0:10);           // V
    parameter real s1_src = 1e30 from [-10:10];     // 1/V
    parameter real s2_src = 1e30 from [-100:100];   // 1/V^2
    parameter real s1_snk = 1e30 from [-10:10];
    parameter real s2_snk = 1e30 from [-100:100];

    // TRIM LAW
    parameter real g_trim = 0 from (0:10);
    parameter real r_fixed = 0 from (0:1e4);        // trim units
    parameter real r_on = -1 from [0:1);            // trim units

    // TEMPERATURE
    parameter real t_ref = -1000 from [-273:1000];  // C
    parameter real xt = 1e30 from [-100:100];
    parameter real tc2 = 1e30 from [-1:1];          // 1/K^2

    // OUTPUT COMPLIANCE
    parameter real v_src = 0 from (0:10);           // V
    parameter real n_src = 0 from (0:100);
    parameter real go_src = 1e30 from [-10:10];     // 1/V
    parameter real v_snk = 0 from (0:10);
    parameter real n_snk = 0 from (0:100);
    parameter real go_snk = 1e30 from [-10:10];

    // SUPPLY CURRENT
    parameter real k_q = -1 from [0:1e3);
    parameter real i_q = 1e30 from [-1e-3:1e-3];    // A
    parameter real q1 = 1e30 from [-1e-3:1e-3];     // A/V
    parameter real q2 = 1e30 from [-1e-3:1e-3];     // A/V^2

    // START-UP
    parameter real v_start = -1 from [0:10);        // V
    parameter real v_span = 0 from (0:10);          // V
    parameter real tau = 0 from (0:1);              // s, at v_ref
    parameter real tau_slope = 1e30 from [-20:20];  // 1/V

    // MISMATCH
    parameter real sigma = -1 from [0:1);
    (*type="instance"*) parameter real dev_src0 = 0;
    (*type="instance"*) parameter real dev_src1 = 0;
    (*type="instance"*) parameter real dev_snk0 = 0;
    (*type="instance"*) parameter real dev_snk1 = 0;

    // Share of a bit's switch for a trim pin at v, against the threshold at half the supply
    analog function real level;
        input v, supply;
        real v, supply;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * supply) / 0.01));
        end
    endfunction

    // Output current over its intrinsic value, with h volts across the output
    analog function real knee;
        input h, knee_v, n, go;
        real h, knee_v, n, go;
        begin
            if (h > 0) begin
                knee = (1 + go * h) * (1 - exp(-pow(h / knee_v, n)));
            end else begin
                knee = 0;
            end
        end
    endfunction

    real supply, dv, chain, law, tk, tr, thermal, src, snk, x, start, on, lag;

    analog begin
        supply = V(vdd, vss);
        dv = supply - v_ref;

        // TRIM CODE
        chain = r_fixed
            + (1 - level(V(trim4, vss), supply)) * 16 + level(V(trim4, vss), supply) * r_on
            + (1 - level(V(trim3, vss), supply)) * 8 + level(V(trim3, vss), supply) * r_on
            + (1 - level(V(trim2, vss), supply)) * 4 + level(V(trim2, vss), supply) * r_on
            + (1 - level(V(trim1, vss), supply)) * 2 + level(V(trim1, vss), supply) * r_on
            + (1 - level(V(trim0, vss), supply)) * 1 + level(V(trim0, vss), supply) * r_on;
        law = pow((r_fixed + 15 + r_on) / chain, g_trim);

        // TEMPERATURE
        tk = $temperature;
        tr = t_ref + `P_CELSIUS0;
        thermal = pow(tk / tr, xt) * exp(tc2 * (tk - tr) * (tk - tr));

        src = i_src * law * thermal * (1 + s1_src * dv + s2_src * dv * dv);
        snk = i_snk * law * thermal * (1 + s1_snk * dv + s2_snk * dv * dv);

        // START-UP
        // run follows the start factor with a time constant of tau at v_ref that falls by tau_slope per volt
        // of supply, so an operating point is either running or dead and a supply ramp gives the block's
        // delay at either end of the range.
        if (supply >= v_start + v_span) begin
            start = 1;
        end else if (supply > v_start) begin
            x = (supply - v_start) / v_span;
            start = x * x * (3 - 2 * x);
        end else begin
            start = 0;
        end
        lag = tau * exp(-tau_slope * (supply - v_ref));
        I(run) <+ V(run) - start;
        I(run) <+ lag * ddt(V(run));
        on = max(V(run), 0);

        // OUTPUTS AND SUPPLY
        I(vdd, isrc0) <+ on * src * (1 + sigma * dev_src0) * knee(V(vdd, isrc0), v_src, n_src, go_src);
        I(vdd, isrc1) <+ on * src * (1 + sigma * dev_src1) * knee(V(vdd, isrc1), v_src, n_src, go_src);
        I(isnk0, vss) <+ on * snk * (1 + sigma * dev_snk0) * knee(V(isnk0, vss), v_snk, n_snk, go_snk);
        I(isnk1, vss) <+ on * snk * (1 + sigma * dev_snk1) * knee(V(isnk1, vss), v_snk, n_snk, go_snk);
        I(vdd, vss) <+ on * (k_q * 0.5 * (src + snk) + thermal * (i_q + q1 * dv + q2 * dv * dv));
    end
endmodule
