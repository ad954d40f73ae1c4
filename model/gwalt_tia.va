// ============================================================================
// gwalt_tia.va   small-signal model of the GWALT TIA and its trim
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module gwalt_tia(in, out, rail, gnd);
    inout in, out, rail, gnd;
    electrical in, out, rail, gnd;
    electrical p1, p2, p3;

    // ------------------------------------------------------------------------
    // Amplifier and feedback at code 16
    // ------------------------------------------------------------------------
    parameter real a0  = 40.0     from (1:inf);      // open-loop gain, V/V, inverting
    parameter real fp1 = 6.0e6    from (0:inf);      // dominant pole, Hz
    parameter real fp2 = 3.0e9    from (0:inf);      // second pole, Hz
    parameter real fp3 = 3.0e9    from (0:inf);      // third pole, Hz
    parameter real rf  = 1030.0   from (0:inf);      // feedback resistor, ohm
    parameter real cin = 80.0e-15 from [0:inf);      // capacitance on in, F
    parameter real vq  = 0.75;                       // quiescent level of in and out, V

    // ------------------------------------------------------------------------
    // Rail against the trim code
    // ------------------------------------------------------------------------
    parameter integer code = 16   from [0:31];       // trim code
    parameter real rail16  = 1.35 from (0:inf);      // rail at code 16, V
    parameter real lsb     = 6.0e-3;                 // rail step per code, V
    // Gain and poles follow the rail as x16 * exp(slope * (rail - rail16)).
    // The further poles move by a factor of about three between codes 8 and
    // 24 at ss, and a straight line through them reaches zero inside the
    // trim range.
    parameter real a0_slope  = 0.0;                  // 1/V
    parameter real fp1_slope = 0.0;                  // 1/V
    parameter real fp2_slope = 0.0;                  // 1/V
    parameter real fp3_slope = 0.0;                  // 1/V

    real vrail, shift, gain, w1, w2, w3;

    analog begin
        vrail = rail16 + (code - 16) * lsb;
        shift = vrail - rail16;
        gain  = a0 * exp(a0_slope * shift);
        w1    = `M_TWO_PI * fp1 * exp(fp1_slope * shift);
        w2    = `M_TWO_PI * fp2 * exp(fp2_slope * shift);
        w3    = `M_TWO_PI * fp3 * exp(fp3_slope * shift);

        // rail tap
        V(rail, gnd) <+ vrail;

        // input node and feedback
        I(in, gnd) <+ cin * ddt(V(in, gnd));
        I(in, out) <+ V(in, out) / rf;

        // Each pole is a 1 S conductance against a capacitor of 1/w farad on
        // an internal node, so V(pk) = V(pk-1) / (1 + s/w).
        I(p1, gnd) <+ V(p1, gnd) + gain * (V(in, gnd) - vq);
        I(p1, gnd) <+ ddt(V(p1, gnd)) / w1;
        I(p2, gnd) <+ V(p2, gnd) - V(p1, gnd);
        I(p2, gnd) <+ ddt(V(p2, gnd)) / w2;
        I(p3, gnd) <+ V(p3, gnd) - V(p2, gnd);
        I(p3, gnd) <+ ddt(V(p3, gnd)) / w3;

        // output stage
        V(out, gnd) <+ vq + V(p3, gnd);
    end
endmodule
