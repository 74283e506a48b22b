// ==============================================================================
// natif_model.sv                 Real-number model of the NATIF loop
// ==============================================================================

// Each side is a half circuit with its own capacitors, and x1 is their
// difference. A branch of side s samples one side of its source against
// vicm in phase 1 and is connected between the other side of its source
// and the summing node in phase 2. The summing node sits at -x/A0, and CF
// and the node's own capacitance to ground CS hold their charge through
// phase 1. Charge balance over phase 2, for an integrator of output x and
// branches C_i (phase-1 sample a_i, phase-2 source b_i), gives
//
//     (CF (1 + 1/A0) + CS/A0) (x[n] - x[n-1]) + (sum C_i / A0) x[n] = sum C_i (a_i - b_i)
//
// Incomplete settling leaves eps of the charge of phase 2 untransferred
// when the summing node opens, which gives
// G = (CF (1 + 1/A0) + CS/A0)/(1 - eps).
// With o the opposite side and L = sum C_i / A0, the four equations are
//
//     G1s (x1s[n] - x1s[n-1]) + L1s x1s[n] = CINs (uo[n-1/2] - us[n])
//                                            + CDs (x1o[n-1] - x1s[n])
//                                            + CBs (x2o[n-1] - x2s[n])
//     G2s (x2s[n] - x2s[n-1]) + L2s x2s[n] = CAs (x1s[n-1] - x1o[n])
//
// For matched sides the difference of p and n is
//
//     G1 (x1[n] - x1[n-1]) + L1 x1[n] = -CIN (u[n] + u[n-1/2]) - CD (x1[n] + x1[n-1]) - CB (x2[n] + x2[n-1])
//     G2 (x2[n] - x2[n-1]) + L2 x2[n] = +CA (x1[n] + x1[n-1])
//
// which is the loop of the design with G = CF and L = 0 at infinite gain
// and complete settling.

`timescale 1ns / 1fs

module natif_model (
    input  logic phase1,
    input  logic phase2,
    input  logic reset,
    input  real  u,
    input  real  cin_p, cin_n, cd_p, cd_n, cb_p, cb_n, cf1_p, cf1_n,
    input  real  ca_p, ca_n, cf2_p, cf2_n,
    input  real  a0_1, a0_2, eps_1, eps_2,
    input  real  cs1_p, cs1_n, cs2_p, cs2_n,
    output real  x1
);

    real u_half;
    real x1_p, x1_n, x2_p, x2_n;

    // ------------------------------------------------------------------------
    // Phase 1: branches sample, outputs hold
    // ------------------------------------------------------------------------

    always @(negedge phase1 or posedge reset)
        if (reset) begin
            u_half <= 0.0;
            x1     <= 0.0;
        end else begin
            u_half <= u;
            x1     <= x1_p - x1_n;
        end

    // ------------------------------------------------------------------------
    // Phase 2: both integrators
    // ------------------------------------------------------------------------

    // The delay-free paths tie x1 and x2 of both sides into one linear
    // system. x2 of each side is eliminated first, which leaves two
    // equations in x1_p and x1_n.
    always @(negedge phase2 or posedge reset) begin : integrate
        real g1_p, g1_n, g2_p, g2_n;
        real m1_p, m1_n, m2_p, m2_n;
        real r1_p, r1_n, r2_p, r2_n;
        real k_p, k_n, s_p, s_n, det;
        real next1_p, next1_n;

        if (reset) begin
            x1_p <= 0.0;
            x1_n <= 0.0;
            x2_p <= 0.0;
            x2_n <= 0.0;
        end else begin
            // Feedback with gain and settling error
            g1_p = (cf1_p * (1.0 + 1.0 / a0_1) + cs1_p / a0_1) / (1.0 - eps_1);
            g1_n = (cf1_n * (1.0 + 1.0 / a0_1) + cs1_n / a0_1) / (1.0 - eps_1);
            g2_p = (cf2_p * (1.0 + 1.0 / a0_2) + cs2_p / a0_2) / (1.0 - eps_2);
            g2_n = (cf2_n * (1.0 + 1.0 / a0_2) + cs2_n / a0_2) / (1.0 - eps_2);

            // Second integrator: m2 x2s + CAs x1o = r2
            m2_p = g2_p + ca_p / a0_2;
            m2_n = g2_n + ca_n / a0_2;
            r2_p = g2_p * x2_p + ca_p * x1_p;
            r2_n = g2_n * x2_n + ca_n * x1_n;

            // First integrator: m1 x1s + CBs x2s = r1, input halves +u/2 and -u/2
            m1_p = g1_p + (cin_p + cd_p + cb_p) / a0_1 + cd_p;
            m1_n = g1_n + (cin_n + cd_n + cb_n) / a0_1 + cd_n;
            r1_p = g1_p * x1_p - cin_p * (u_half + u) / 2.0 + cd_p * x1_n + cb_p * x2_n;
            r1_n = g1_n * x1_n + cin_n * (u_half + u) / 2.0 + cd_n * x1_p + cb_n * x2_p;

            // x2 eliminated: m1s x1s - ks x1o = ss
            k_p = cb_p * ca_p / m2_p;
            k_n = cb_n * ca_n / m2_n;
            s_p = r1_p - cb_p * r2_p / m2_p;
            s_n = r1_n - cb_n * r2_n / m2_n;

            det     = m1_p * m1_n - k_p * k_n;
            next1_p = (s_p * m1_n + k_p * s_n) / det;
            next1_n = (s_n * m1_p + k_n * s_p) / det;

            x1_p <= next1_p;
            x1_n <= next1_n;
            x2_p <= (r2_p - ca_p * next1_n) / m2_p;
            x2_n <= (r2_n - ca_n * next1_p) / m2_n;
        end
    end

endmodule
