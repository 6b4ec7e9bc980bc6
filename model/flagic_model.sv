// ============================================================================================
// flagic_model: real-number model of the flagic GIC biquad, one half clock a step
// ============================================================================================
// Ports are the filter's pins (real ports: Icarus 13 takes them; no $realtobits needed):
//   clk   the filter clock CLK, 1 MHz, 50 %: phase 1 while high
//   mode  MODE: 00 band-pass, 01 low-pass, 10 high-pass, 11 notch
//   f     F: f0 = 2.5 kHz x (F + 1)
//   q     Q trim code, nominal 16
//   vin   VIN - VCM, volts, sampled at the end of each phase
//   vout  VOUT - VCM (= V2, A1's output), volts, updated at the end of each phase (both edges);
//         a phase that ends while mode, f or q has an unknown bit changes nothing (the state holds)
//
// Nodes (doc/design-notes.md, "flagic"; cells/flagic.spice): V1 (A2's output), V2 (A1's output,
// VOUT), the op-amp inputs N3, N4, N5 (A1: + N5, - N4; A2: + N3, - N4), VCM (the AC ground, 0 here)
// and VIN. Every voltage is against VCM. The equations, at the end of half clock n (x = x[n],
// x' = x[n-1], the end of the phase before):
//
//   charge into a floating capacitor C from its end a:  C ((va - vb) - (va' - vb'))
//   charge into an FBR of effective capacitance C_R:    C_R ((va - vb) + (va' - vb'))
//     (its plates cross each phase: the plate arriving at a carries -C_R (va' - vb'); G = 4 fclk C_R)
//   N3, N4, N5: the charges into their elements sum to zero (no DC path, ideal switches)
//   A1: V2 / A0_1 = N5 - N4;  A2: V1 / A0_2 = N3 - N4        (finite gain, settled values)
//
// Elements (every value a module parameter, defaults the tt values; see each one's comment):
//   FBR1 V1-N4, FBR2 V2-N3, FBR4 N3-E4     full FBR, C_R = KG(F) (F + 1) 2 CU
//   FBR3 N5-E3, FBR5 N5-E5                 half FBR, C_R = KGH(F) (F + 1) CU
//   CA N4-V2, CB N5-V1                     CA_U, CB_U units
//   CXA N5-EXA, CXB N5-EXB                 (CXF_U + q) units each (fixed part and the on bits)
//   CD N3-VCM, CE N5-VCM                   CD_U, CE_U units
//   node strays to VCM: each op-amp input CIN, the FBR ends' switch terminals (CFA, CFB, CHA,
//   CHB), the top's wire estimates (CW3, CW4, CW5), the off Q bits' floating bottom plates
//   (each off unit: CU in series with CQOFF); across each FBR its A-B coupling (CFAB, CHAB)
//   far ends (the mode table of flagic_mode):
//     MODE      E3   E5   E4   EXA  EXB
//     00 bp     VCM  VCM  VCM  VIN  VIN
//     01 lp     VIN  VCM  VCM  VCM  VCM
//     10 hp     VIN  VCM  VIN  VIN  VCM
//     11 notch  VIN  VIN  VIN  VIN  VCM
//
// Settling. Within a phase the charges on N3, N4, N5 are fixed, so those nodes follow the two
// outputs o = (V1, V2) through the capacitor network: n = Mnn^-1 (r - Mno o). Each op-amp is one
// pole, do_i/dt = 2 pi GBW_i (d_i - o_i / A0_i), d_i its differential input, so the outputs
// approach their settled values o_f as o - o_f = exp(-W B t) (o_start - o_f), with W = 2 pi diag(GBW)
// and B = D Mnn^-1 Mno + diag(1/A0) the loops' feedback matrix (its diagonal: each op-amp's own
// feedback factor; off the diagonal, the other loop's share). VIN is taken to move linearly over
// the phase from its last sample, so the settled values move too, from o_f0 to o_f at the rate
// k = (o_f - o_f0) / T_SETTLE, and at the phase's end, T_SETTLE (the half clock less the
// non-overlap) after the plates crossed:
//   o = o_f + R (o' - o_f0) - (I - R) (W B)^-1 k,      R = exp(-W B T_SETTLE)
// (a settling residual and a tracking lag); N3, N4, N5 then follow from the fixed charges.
// Slewing, the op-amps' second pole, charge injection and the switches' resistance are not
// modelled. At tt the residual is 3e-5 and the lag moves f0 by under 0.01 %. Not in the model
// either: what balances the transistors' notch with CE = CD + 14u (doc/design-notes.md, "Notch
// depth"); the model's notch at F = 7 is -16 dB deep at f0, the transistors' -49 dB.
//
// Both phases have the same equations (every element is symmetric under the phase swap), so the
// model is time-invariant at the half-clock rate.
`timescale 1ns / 1ps

module flagic_model #(
    // Defaults: tt, drawn op-amps, bias and FBRs extracted (build/pex), 2026-12-24. "model bench"
    // is `signoff sim signoff/flagic.toml model --corner tt` (benches/model.py, its decks
    // model/opamp.inc and model/fbr.inc), which sets every parameter it measures at its corner.
    // one unit u, cap_cmim 5.7 x 5.7 um at tt (model bench: model_cu_ff 49.649)
    parameter real CU = 49.649e-15,
    // full FBR effective capacitance over (F + 1) C_Ru, C_Ru = 2 CU, per F code: G_eff / (4 fclk
    // (F + 1) C_Ru), `signoff sim signoff/flagic.toml fbr --corner tt` (ratio_F0..7; the model
    // bench measures its own code's, F = 7: model_kg_f7 1.0389)
    parameter real KG0 = 1.0806, parameter real KG1 = 1.0551, parameter real KG2 = 1.0645,
    parameter real KG3 = 1.04752, parameter real KG4 = 1.05537, parameter real KG5 = 1.05098,
    parameter real KG6 = 1.04495, parameter real KG7 = 1.03891,
    // half FBR (FBR3, FBR5) over (F + 1) CU, the same run (ratioh_F0..7; model_kgh_f7 1.0426)
    parameter real KGH0 = 1.0746, parameter real KGH1 = 1.0740, parameter real KGH2 = 1.0599,
    parameter real KGH3 = 1.05491, parameter real KGH4 = 1.05819, parameter real KGH5 = 1.05609,
    parameter real KGH6 = 1.04687, parameter real KGH7 = 1.04263,
    // capacitors in units (cells/flagic_caps.spice)
    parameter real CA_U = 535.0,     // CA, N4 to V2
    parameter real CB_U = 535.0,     // CB, N5 to V1
    parameter real CXF_U = 45.0,     // fixed part of CXA and of CXB (Cx = 2 (CXF_U + q) units)
    parameter real CD_U = 30.0,      // CD, N3 to VCM
    parameter real CE_U = 44.0,      // CE, N5 to VCM
    parameter real CQOFF = 0.4e-15,  // bottom-plate stray a unit of an off Q bit (cells/flagic_caps.spice)
    // node strays (F): each FBR end's switch terminals and wiring with the switches open (model
    // bench's FBR run: model_cfa_ff, model_cfb_ff, model_cha_ff, model_chb_ff), and the A-B
    // coupling of each drawn FBR (build/pex/flagic_fbr*.spice: model_cfab_ff, model_chab_ff)
    parameter real CFA = 58.01e-15, parameter real CFB = 82.23e-15, parameter real CFAB = 16.24e-15,
    parameter real CHA = 33.67e-15, parameter real CHB = 45.71e-15, parameter real CHAB = 11.05e-15,
    // op-amp input, each input at a virtual short (a follower's INP; model bench: model_cin_ff)
    parameter real CIN = 14.81e-15,
    // wire estimates of cells/flagic.spice (XWN3, XWN4, XWN5)
    parameter real CW3 = 30.0e-15, parameter real CW4 = 30.0e-15, parameter real CW5 = 30.0e-15,
    // op-amps: A1 (output V2) and A2 (output V1), open-loop gain and unity-gain frequency into
    // 10 pF (model bench: model_a0_db 81.08, model_gbw_hz 7.1847e6)
    parameter real A0_1 = 11321.0, parameter real A0_2 = 11321.0,
    parameter real GBW_1 = 7.1847e6, parameter real GBW_2 = 7.1847e6,
    // settling time a phase leaves: 500 ns less the clock generator's non-overlap (17.6 ns at tt,
    // clkgen bench) and the switches' edges
    parameter real T_SETTLE = 480.0e-9
) (
    input  logic       clk,
    input  logic [1:0] mode,
    input  logic [2:0] f,
    input  logic [4:0] q,
    input  real        vin,
    output real        vout
);
    localparam int V1 = 0, V2 = 1, N3 = 2, N4 = 3, N5 = 4, VCM = 5, VIN = 6;
    localparam real PI = 3.14159265358979323846;

    real x  [0:6];          // node voltages at the end of this phase
    real xp [0:6];          // at the end of the phase before
    real m  [0:4][0:5];     // rows N3, N4, N5 (charge), A1, A2 (gain); columns V1..N5, then the right side
    real g  [0:2][0:2];     // work matrix of solve3
    real y  [0:2];          // and its solution
    real bm [0:1][0:1];     // feedback matrix B, outputs (V1, V2)
    real rs [0:1][0:1];     // settling residual R = exp(-W B T_SETTLE)
    real ms [0:2][0:2];     // Mnn of this phase, kept past solve5
    real beta_a1, beta_a2;  // each op-amp's own feedback factor (B's diagonal), for the bench
    real residual_max;      // the largest |R| element, for the bench
    integer e3, e5, e4, exa, exb;

    initial begin
        for (int i = 0; i < 7; i++) begin x[i] = 0.0; xp[i] = 0.0; end
        vout = 0.0;
    end

    // ---- the elements: each adds its charge to the rows of its high-impedance ends ----
    // charge into a floating capacitor c from end a: c ((va - vb) - (va' - vb'))
    task automatic cap(input int a, input int b, input real c);
        side(a, b, c, 1.0);
        side(b, a, c, 1.0);
    endtask

    // charge into an FBR of effective capacitance c from end a: c ((va - vb) + (va' - vb'))
    task automatic fbr(input int a, input int b, input real c);
        side(a, b, c, -1.0);
        side(b, a, c, -1.0);
    endtask

    // end k of an element of capacitance c whose other end is o: the charge c (vk - vo) minus
    // sgn c (vk' - vo') into row k, written as the row's unknowns (left) and its right side
    // (column 5); sgn = +1 for a capacitor, -1 for an FBR
    task automatic side(input int k, input int o, input real c, input real sgn);
        int r;
        if (k < N3 || k > N5) return;          // V1, V2 are driven, VCM and VIN are sources
        r = k - N3;
        m[r][k] += c;
        if (o <= N5) m[r][o] -= c;
        else m[r][5] += c * x[o];              // a source end: its value now
        m[r][5] += sgn * c * (xp[k] - xp[o]);
    endtask

    // ---- the mode table: far ends to VIN or VCM ----
    function automatic int far(input logic to_vin);
        return to_vin ? VIN : VCM;
    endfunction

    // ---- the FBRs' effective capacitance at code f ----
    function automatic real kg(input logic [2:0] code);
        case (code)
            3'd0: return KG0; 3'd1: return KG1; 3'd2: return KG2; 3'd3: return KG3;
            3'd4: return KG4; 3'd5: return KG5; 3'd6: return KG6; default: return KG7;
        endcase
    endfunction

    function automatic real kgh(input logic [2:0] code);
        case (code)
            3'd0: return KGH0; 3'd1: return KGH1; 3'd2: return KGH2; 3'd3: return KGH3;
            3'd4: return KGH4; 3'd5: return KGH5; 3'd6: return KGH6; default: return KGH7;
        endcase
    endfunction

    // ---- linear algebra: Gaussian elimination with partial pivoting ----
    // solve the 5 x 5 system m[.][0..4] x = m[.][5]; the solution goes to x[V1..N5]. Each row is
    // first scaled to its largest coefficient (charge rows are in farads, gain rows in volts).
    task automatic solve5();
        real t;
        int p;
        for (int r = 0; r < 5; r++) begin
            t = 0.0;
            for (int k = 0; k < 5; k++) if ((m[r][k] < 0 ? -m[r][k] : m[r][k]) > t)
                t = m[r][k] < 0 ? -m[r][k] : m[r][k];
            for (int k = 0; k < 6; k++) m[r][k] /= t;
        end
        for (int c = 0; c < 5; c++) begin
            p = c;
            for (int r = c + 1; r < 5; r++) if ((m[r][c] < 0 ? -m[r][c] : m[r][c]) >
                                                (m[p][c] < 0 ? -m[p][c] : m[p][c])) p = r;
            for (int k = 0; k < 6; k++) begin t = m[c][k]; m[c][k] = m[p][k]; m[p][k] = t; end
            for (int r = c + 1; r < 5; r++) begin
                t = m[r][c] / m[c][c];
                for (int k = c; k < 6; k++) m[r][k] -= t * m[c][k];
            end
        end
        for (int c = 4; c >= 0; c--) begin
            t = m[c][5];
            for (int k = c + 1; k < 5; k++) t -= m[c][k] * x[k];
            x[c] = t / m[c][c];
        end
    endtask

    // solve g y = y (3 x 3, in place)
    task automatic solve3();
        real t;
        int p;
        for (int c = 0; c < 3; c++) begin
            p = c;
            for (int r = c + 1; r < 3; r++) if ((g[r][c] < 0 ? -g[r][c] : g[r][c]) >
                                                (g[p][c] < 0 ? -g[p][c] : g[p][c])) p = r;
            for (int k = 0; k < 3; k++) begin t = g[c][k]; g[c][k] = g[p][k]; g[p][k] = t; end
            t = y[c]; y[c] = y[p]; y[p] = t;
            for (int r = c + 1; r < 3; r++) begin
                t = g[r][c] / g[c][c];
                for (int k = c; k < 3; k++) g[r][k] -= t * g[c][k];
                y[r] -= t * y[c];
            end
        end
        for (int c = 2; c >= 0; c--) begin
            t = y[c];
            for (int k = c + 1; k < 3; k++) t -= g[c][k] * y[k];
            y[c] = t / g[c][c];
        end
    endtask

    // g = Mnn (the charge rows' N3..N5 columns)
    task automatic load_mnn();
        for (int r = 0; r < 3; r++) for (int k = 0; k < 3; k++) g[r][k] = m[r][N3 + k];
    endtask

    // the residual R = exp(a), a = -W B T_SETTLE (2 x 2, closed form): with s = tr(a)/2 and
    // qd = (a00 - a11)^2/4 + a01 a10, exp(a) = e0 I + e1 (a - s I), where for qd > 0 (rt = sqrt(qd))
    // e0 = e^s cosh(rt), e1 = e^s sinh(rt) / rt, for qd < 0 the same with cos and sin
    task automatic settle_residual();
        real a00, a01, a10, a11, s, qd, rt, e0, e1;
        a00 = -2.0 * PI * GBW_2 * bm[0][0] * T_SETTLE;   // row V1: A2
        a01 = -2.0 * PI * GBW_2 * bm[0][1] * T_SETTLE;
        a10 = -2.0 * PI * GBW_1 * bm[1][0] * T_SETTLE;   // row V2: A1
        a11 = -2.0 * PI * GBW_1 * bm[1][1] * T_SETTLE;
        s = 0.5 * (a00 + a11);
        qd = 0.25 * (a00 - a11) * (a00 - a11) + a01 * a10;
        if (qd > 1e-12) begin
            rt = $sqrt(qd);
            e0 = 0.5 * ($exp(s + rt) + $exp(s - rt));
            e1 = 0.5 * ($exp(s + rt) - $exp(s - rt)) / rt;
        end else if (qd < -1e-12) begin
            rt = $sqrt(-qd);
            e0 = $exp(s) * $cos(rt);
            e1 = $exp(s) * $sin(rt) / rt;
        end else begin
            e0 = $exp(s);
            e1 = $exp(s);
        end
        rs[0][0] = e0 + e1 * (a00 - s); rs[0][1] = e1 * a01;
        rs[1][0] = e1 * a10;            rs[1][1] = e0 + e1 * (a11 - s);
    endtask

    // ---- one half clock ----
    // the charge equations of this phase with VIN at vin_now: m (rows N3, N4, N5, A1, A2)
    task automatic build(input real vin_now);
        real crf, crh, cqoff;
        x[VCM] = 0.0;
        x[VIN] = vin_now;
        e3  = far(mode[0] | mode[1]);      // FBR3: VIN but in band-pass
        e5  = far(mode[0] & mode[1]);      // FBR5: VIN in notch
        e4  = far(mode[1]);                // FBR4: VIN in high-pass and notch
        exa = far(~mode[0] | mode[1]);     // CXA: VIN but in low-pass
        exb = far(~(mode[0] | mode[1]));   // CXB: VIN in band-pass
        crf = kg(f) * (f + 1) * 2.0 * CU;
        crh = kgh(f) * (f + 1) * CU;
        cqoff = 2.0 * (31 - q) * CU * CQOFF / (CU + CQOFF);
        for (int r = 0; r < 5; r++) for (int k = 0; k < 6; k++) m[r][k] = 0.0;

        fbr(V1, N4, crf);                  // FBR1
        fbr(V2, N3, crf);                  // FBR2
        fbr(N3, e4, crf);                  // FBR4
        fbr(N5, e3, crh);                  // FBR3
        fbr(N5, e5, crh);                  // FBR5
        cap(V1, N4, CFAB);                 // the FBRs' A-B coupling
        cap(V2, N3, CFAB);
        cap(N3, e4, CFAB);
        cap(N5, e3, CHAB);
        cap(N5, e5, CHAB);
        cap(N4, V2, CA_U * CU);            // CA
        cap(N5, V1, CB_U * CU);            // CB
        cap(N5, exa, (CXF_U + q) * CU);    // CXA
        cap(N5, exb, (CXF_U + q) * CU);    // CXB
        cap(N3, VCM, CD_U * CU);           // CD
        cap(N5, VCM, CE_U * CU);           // CE
        cap(N3, VCM, CIN + CW3 + CFB + CFA);        // A2's + input, wire, FBR2's B, FBR4's A
        cap(N4, VCM, 2.0 * CIN + CW4 + CFB);        // both - inputs, wire, FBR1's B
        cap(N5, VCM, CIN + CW5 + 2.0 * CHA + cqoff); // A1's + input, wire, FBR3's and FBR5's A, off bits
        // the far ends' strays (FBR4's B, FBR3's and FBR5's B) sit on driven nodes: no charge row

        m[3][V2] = 1.0 / A0_1; m[3][N5] = -1.0; m[3][N4] = 1.0;   // A1: V2 / A0_1 = N5 - N4
        m[4][V1] = 1.0 / A0_2; m[4][N3] = -1.0; m[4][N4] = 1.0;   // A2: V1 / A0_2 = N3 - N4
    endtask

    // One half clock. VIN is taken to move linearly over the phase, from its value at the last
    // phase's end to its value now; the settled outputs then move from o_f0 (VIN as it was, the
    // phase's charges just after the plates crossed) to o_f (VIN now) at the rate k = (o_f -
    // o_f0) / T_SETTLE, and the one-pole loops end the phase at
    //   o = o_f + R (o' - o_f0) - (I - R) (W B)^-1 k
    // (a settling residual and a tracking lag: e = o - o_f(t) obeys de/dt = -W B e - k).
    task automatic step();
        real o1, o2, f01, f02, k1, k2, w1, w2, d, i00, i01, i10, i11, l1, l2;
        real mno [0:2][0:1];
        real rhs [0:2];
        if ((^{mode, f, q}) === 1'bx) return;    // codes not yet set (before reset): hold
        for (int i = 0; i < 7; i++) xp[i] = x[i];

        // settled outputs with VIN as it was at the phase's start
        build(xp[VIN]);
        solve5();
        f01 = x[V1];
        f02 = x[V2];

        // and with VIN now
        build(vin);
        for (int r = 0; r < 3; r++) begin
            mno[r][0] = m[r][V1]; mno[r][1] = m[r][V2]; rhs[r] = m[r][5];
            for (int k = 0; k < 3; k++) ms[r][k] = m[r][N3 + k];
        end
        // feedback matrix B: columns V1, V2
        for (int k = 0; k < 2; k++) begin
            load_mnn();
            for (int r = 0; r < 3; r++) y[r] = m[r][k];
            solve3();
            bm[0][k] = y[N3 - N3] - y[N4 - N3] + (k == 0 ? 1.0 / A0_2 : 0.0);   // A2: d = N3 - N4
            bm[1][k] = y[N5 - N3] - y[N4 - N3] + (k == 1 ? 1.0 / A0_1 : 0.0);   // A1: d = N5 - N4
        end
        beta_a2 = bm[0][0];
        beta_a1 = bm[1][1];
        settle_residual();
        residual_max = 0.0;
        for (int i = 0; i < 2; i++) for (int k = 0; k < 2; k++)
            if ((rs[i][k] < 0 ? -rs[i][k] : rs[i][k]) > residual_max)
                residual_max = rs[i][k] < 0 ? -rs[i][k] : rs[i][k];
        solve5();                           // settled values, finite gain: x[V1..N5]

        // the tracking lag (I - R) (W B)^-1 k
        k1 = (x[V1] - f01) / T_SETTLE;
        k2 = (x[V2] - f02) / T_SETTLE;
        w1 = 2.0 * PI * GBW_2;              // V1: A2
        w2 = 2.0 * PI * GBW_1;              // V2: A1
        d = w1 * w2 * (bm[0][0] * bm[1][1] - bm[0][1] * bm[1][0]);
        i00 = w2 * bm[1][1] / d; i01 = -w1 * bm[0][1] / d;      // (W B)^-1
        i10 = -w2 * bm[1][0] / d; i11 = w1 * bm[0][0] / d;
        l1 = i00 * k1 + i01 * k2;
        l2 = i10 * k1 + i11 * k2;
        o1 = x[V1] + rs[0][0] * (xp[V1] - f01) + rs[0][1] * (xp[V2] - f02)
             - ((1.0 - rs[0][0]) * l1 - rs[0][1] * l2);
        o2 = x[V2] + rs[1][0] * (xp[V1] - f01) + rs[1][1] * (xp[V2] - f02)
             - (-rs[1][0] * l1 + (1.0 - rs[1][1]) * l2);
        x[V1] = o1;
        x[V2] = o2;
        // N3, N4, N5 from their fixed charges: Mnn n = r - Mno o
        for (int r = 0; r < 3; r++) for (int k = 0; k < 3; k++) g[r][k] = ms[r][k];
        for (int r = 0; r < 3; r++) y[r] = rhs[r] - mno[r][0] * o1 - mno[r][1] * o2;
        solve3();
        x[N3] = y[0]; x[N4] = y[1]; x[N5] = y[2];
        vout = x[V2];
    endtask

    always @(posedge clk or negedge clk) step();
endmodule
