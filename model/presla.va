`include "constants.vams"
`include "disciplines.vams"

module presla(vdd, vss, inp, inn, outp, outn, gain);
    inout vdd, vss, inp, inn, outp, outn;
    input gain;
    electrical vdd, vss, inp, inn, outp, outn, gain;
    electrical s1, s2, gate;

    // PARAMETERS FITTED PER CORNER
    parameter real it = 78e-6 from (0:inf);
    parameter real rs = 1.22e3 from (0:inf);
    parameter real rd = 4.07e3 from (0:inf);
    parameter real is = 1e-4 from (0:inf);
    parameter real vth = 0.4;
    parameter real n = 1.3 from (0:inf);
    parameter real lambda = 0.0 from [0:inf);
    parameter real acm = 0.0;
    parameter real vcm0 = 0.5;
    parameter real white = 0.0 from [0:inf);
    parameter real flicker = 0.0 from [0:inf);
    parameter real gleak = 1e-9 from [0:inf);

    // HIGH-GAIN PATH, MEASURED APART
    parameter real rp = 240 from (0:inf);
    parameter real ron = 30 from (0:inf);
    parameter real conductance_slope = 0.0;
    parameter real conductance_curvature = 0.0;
    parameter real vsource = 1.0;
    parameter real vsource_span = 0.1 from [0:inf);

    // INPUT NOISE AT THE HIGH SETTING
    parameter real white_high = 0.0 from [0:inf);
    parameter real flicker_high = 0.0 from [0:inf);

    // CAPACITANCES MEASURED ON THE EXTRACTED STAGE
    // cout: each output to ground, the stage's own (drain junctions, R_D bodies, wiring)
    parameter real cout = 0.0 from [0:inf);
    // cin: each input to ground, the pair's gate capacitance partly bootstrapped by its source
    parameter real cin = 0.0 from [0:inf);
    // ccross: each input to the opposite output, the pair's gate-drain coupling
    parameter real ccross = 0.0 from [0:inf);

    real ut, itail, id1, id2, high, offset, conductance;

    // EKV interpolation from weak to strong inversion, I = IS ln^2(1 + exp((VSG - VT)/(2 n UT)))
    analog function real ekv;
        input vsg, is, vth, slope;
        real vsg, is, vth, slope, x, softplus;
        begin
            x = (vsg - vth) / slope;
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
            ekv = is * softplus * softplus;
        end
    endfunction

    // With equal tails and no DC current in 2R_S, these branches solve the pair's equation
    // v_id = 2 R_S i + V_SG(I_t + i) - V_SG(I_t - i), with g_ds of each device loading its R_D.
    analog begin
        ut = $vt;
        high = V(gain, vss) > V(vdd, vss) / 2;

        // TAILS
        // All tail current reaches R_D at DC, so a tail term of acm/R_D per volt gives the common-mode gain.
        itail = it + acm * ((V(inp, vss) + V(inn, vss)) / 2 - vcm0) / rd;
        I(vdd, s1) <+ itail;
        I(vdd, s2) <+ itail;

        // DEGENERATION
        I(s1, s2) <+ V(s1, s2) / (2 * rs);

        // HIGH-GAIN PATH
        // The gate sits at the path's middle, at the sources' common mode. Its conductance, the sum
        // of an nfet's and a pfet's, is close to a quadratic in that level; beyond the measured
        // range it is held at the range's ends, where the quadratic would run off and could turn
        // negative at the zero start.
        if (high) begin
            offset = min(max((V(s1, vss) + V(s2, vss)) / 2 - vsource, -vsource_span), vsource_span);
            conductance = (1 + conductance_slope * offset + conductance_curvature * offset * offset / 2) / ron;
            I(s1, s2) <+ V(s1, s2) / (2 * rp + 1 / conductance);
        end

        // PAIR
        id1 = ekv(V(s1, gate), is, vth, 2 * n * ut) * (1 + lambda * V(s1, outn));
        id2 = ekv(V(s2, inn), is, vth, 2 * n * ut) * (1 + lambda * V(s2, outp));
        I(s1, outn) <+ id1;
        I(s2, outp) <+ id2;

        // The EKV current underflows at a zero start when V_T is many 2nU_T high (cold, slow), which leaves
        // S1 and S2 with no DC path, so each branch carries 1 nS of leakage, a millionth of its g_m.
        I(s1, outn) <+ gleak * V(s1, outn);
        I(s2, outp) <+ gleak * V(s2, outp);

        // DRAIN LOADS
        I(outn, vss) <+ V(outn, vss) / rd + cout * ddt(V(outn, vss));
        I(outp, vss) <+ V(outp, vss) / rd + cout * ddt(V(outp, vss));

        // INPUT CAPACITANCE
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // GATE-DRAIN COUPLING
        // Each input drives the output of its own pair device, which moves against it, so the
        // coupling is multiplied at the input by one plus that gain.
        I(inp, outn) <+ ccross * ddt(V(inp, outn));
        I(inn, outp) <+ ccross * ddt(V(inn, outp));

        // INPUT NOISE
        // The stage's whole input-referred noise sits in series with INP, so the resistors above are noiseless.
        // The high setting has its own densities, since R_S2 and the gain refer the tails and loads anew.
        if (high)
            V(gate, inp) <+ white_noise(white_high, "white") + flicker_noise(flicker_high, 1, "flicker");
        else
            V(gate, inp) <+ white_noise(white, "white") + flicker_noise(flicker, 1, "flicker");
    end
endmodule
