// tb_risvma_model: self-checking bench of model/risvma_model.sv with known answers.
//
// The bench clocks every instance below from one clk (20 us period: phase 1 with clk high,
// phase 2 with clk low, 10 us each, the model's default T2), sets vinp, vinn, cal and code in the
// middle of phase 1, reads the outputs 100 ns before phase 2 ends (the held sample) and cmp 1 ns
// after clk rises. Figures that the model takes from its defaults (CS, CF, CP, A0_0, C_LEFF, T2,
// LSB, GM) are typed here again, so a change to one of those defaults fails; the defaults of
// I_PEAK and VSAT are not checked.
// Checks:
//   1 gain: A0 huge, fast settling: vo = 20*vin within 1e-6 relative for +-25 mV, 0 and 10 mV in
//     sequence (each period shows its own input), each side (voutp - vcm, vcm - voutn) vo/2, the
//     outputs' mean equal to vcm; every instance's outputs equal vcm in every phase 1.
//   2 finite A0: vo = (CS/CF)*vin*(1 - eps), eps = 1/(1 + A0_0*beta), within 1e-9 relative; with
//     VSAT = 0.5 V the held vo solves vo = G*vin*(1 - eps(A0_0/(1 + (vo/VSAT)^2))) to 1e-12 V,
//     is odd in vin and lies below the constant-A0 value.
//   3 settling: tau = T2/2 (GM = 2*C_LEFF/(beta*T2)), no slewing (I_PEAK = 1 A). The approach
//     starts at vo = 0, where phase 1 left the outputs, so the held error is exp(-2) of the whole
//     target: vo = vo_inf*(1 - exp(-2)) within 1e-9 relative, at +25 mV and at -10 mV in the
//     next period (a start from the previous period's sample would differ).
//   4 slewing: I_PEAK = 0.05 uA: +-25 mV slews for all of T2, vo = +-I_PEAK*T2/C_LEFF;
//     I_PEAK = 0.1 uA: slews until the output error is I_PEAK/(beta*GM), then settles with
//     tau = C_LEFF/(beta*GM) for the rest of T2; 2 mV never slews. All within 1e-9 relative.
//   5 trim: vo(code) = -NG*LSB*(code - 32) (NG = 1 + (CS + CP)/CF = 22) within 1e-12 V for
//     every code, each step -NG*LSB; with a DNL table of 64 unequal values (DNL_FILE, written by
//     tests/model/run.sh from dnl_case() below) vo = -NG*(LSB*(code - 32) + DNL(code)); cal = 1
//     moves vtrim by -LSB/2 at every code and shorts the inputs (25 mV applied, not seen);
//     VOS = 1 mV gives vo = +NG*1 mV.
//   6 comparator: vo + VOS_C at +-1 uV gives cmp 1 and 0 (vo near 0 with VOS_C = 0, and vo near
//     3.2 mV with VOS_C = -3.2 mV), each period's decision on its own sample, no decision and
//     cmp held while cal = 0, cmp unknown before the first decision; with VN_C = 1 mV at
//     vo + VOS_C = +1 mV, the share of ones over 2000 decisions within 3 sigma of Phi(1).
//   7 noise (2000 periods, input-referred n = vo/(G*(1 - eps))): kT/C alone at 10 uV: sample
//     rms within 10% of 10 uV, mean within 3 sigma of 0, lag-1 correlation within 3/sqrt(N) of 0;
//     the same seed gives the same sequence (a second instance), another seed another one; the
//     thermal part alone at 10 uV the same rms, a sequence other than kT/C's; the 1/f part's
//     lag-1 correlation above 0.9. tests/model/run.sh runs the bench twice and compares the logs.
// Prints PASS or FAIL a check, then "model tests: N failures"; $fatal(1) when N > 0 or when no
// check ran.
`timescale 1ns / 1ps

// One model instance with its output variables: DUT(name, (parameter overrides)).
`define DUT(name, params) \
  real name``_p, name``_n; \
  logic name``_c; \
  risvma_model #params name ( \
      .vinp(vinp), .vinn(vinn), .vcm(vcm), .clk(clk), .cal(cal), .code(code), \
      .voutp(name``_p), .voutn(name``_n), .cmp(name``_c))

module tb_risvma_model #(
    parameter DNL_FILE = "build/model/dnl_case.txt"  // written by tests/model/run.sh
);
  localparam real TPER = 20000.0;  // ns, clock period (50 kHz)

  // The model's default figures (tt), typed again.
  localparam real CS     = 6.0e-12;   // F
  localparam real CF     = 0.3e-12;   // F
  localparam real CP     = 0.3e-12;   // F
  localparam real A0_TT  = 10.0 ** (84.6 / 20.0);  // V/V
  localparam real GM_TT  = 40.0e-6;   // S
  localparam real C_LEFF = 1.5e-12;   // F
  localparam real T2     = 10.0e-6;   // s
  localparam real LSB    = 288.0e-6;  // V
  localparam real G      = CS / CF;                // 20
  localparam real BETA   = CF / (CS + CF + CP);    // 1/22
  localparam real NG     = 1.0 + (CS + CP) / CF;   // 22

  // Bench settings.
  localparam real A0_BIG  = 1.0e12;   // V/V, "huge"
  localparam real VSAT_NO = 1.0e30;   // V, no fall with swing
  localparam real VSAT_T  = 0.5;      // V, a strong fall, for check 2
  localparam real GM_FAST = 1.0e-3;   // S: tau = 33 ns, T2/tau = 303, settled to exp(-303)
  localparam real GM_SET  = 2.0 * C_LEFF / (BETA * T2);  // S: tau = T2/2
  localparam real IP_ALL  = 0.05e-6;  // A: slews for all of T2 at 25 mV
  localparam real IP_PART = 0.1e-6;   // A: slews for part of T2 at 25 mV
  localparam real VHALF   = NG * LSB / 2.0;  // V, vo at code 32, cal = 1, VOS = 0
  localparam real VN      = 10.0e-6;  // V rms, check 7's noise parts
  localparam int  NNOISE  = 2000;     // periods in checks 6 (noisy comparator) and 7

  real        vinp = 0.9, vinn = 0.9, vcm = 0.9;
  logic       clk = 1'b1;
  logic       cal = 1'b0;
  logic [5:0] code = 6'd32;

  // Ideal amplifier (huge A0, no fall, fast settling).
  `define IDEAL .A0_0(A0_BIG), .VSAT(VSAT_NO), .GM(GM_FAST)
  `DUT(ideal, (`IDEAL));
  `DUT(a0,    (.VSAT(VSAT_NO), .GM(GM_FAST)));
  `DUT(a0s,   (.VSAT(VSAT_T), .GM(GM_FAST)));
  `DUT(set,   (.A0_0(A0_BIG), .VSAT(VSAT_NO), .GM(GM_SET), .I_PEAK(1.0)));
  `DUT(sl1,   (.A0_0(A0_BIG), .VSAT(VSAT_NO), .I_PEAK(IP_ALL)));
  `DUT(sl2,   (.A0_0(A0_BIG), .VSAT(VSAT_NO), .I_PEAK(IP_PART)));
  `DUT(dnl,   (`IDEAL, .DNL_FILE(DNL_FILE)));
  `DUT(vos,   (`IDEAL, .VOS(1.0e-3)));
  `DUT(c1,    (`IDEAL, .VOS(-LSB / 2.0 + 1.0e-6 / NG)));   // vo = +1 uV at code 32, cal = 1
  `DUT(c0,    (`IDEAL, .VOS(-LSB / 2.0 - 1.0e-6 / NG)));   // vo = -1 uV
  `DUT(cp,    (`IDEAL, .VOS_C(-VHALF + 1.0e-6)));          // vo + VOS_C = +1 uV
  `DUT(cn,    (`IDEAL, .VOS_C(-VHALF - 1.0e-6)));          // vo + VOS_C = -1 uV
  `DUT(cnz,   (`IDEAL, .VOS_C(-VHALF + 1.0e-3), .VN_C(1.0e-3)));
  `DUT(ktc,   (`IDEAL, .VN_KTC(VN)));
  `DUT(ktc2,  (`IDEAL, .VN_KTC(VN)));
  `DUT(ktc3,  (`IDEAL, .VN_KTC(VN), .SEED_KTC(12345)));
  `DUT(th,    (`IDEAL, .VN_TH(VN)));
  `DUT(f1,    (`IDEAL, .VN_1F(VN)));

  int failures = 0;
  int checks = 0;
  int ph1_bad = 0;   // outputs other than vcm in phase 1
  int ph1_seen = 0;

  // The DNL table that run.sh writes: 64 unequal values, both signs, +-31.5 uV.
  function automatic real dnl_case(input int k);
    return ($itor((k * 37) % 64) - 31.5) * 1.0e-6;
  endfunction

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Relative error; absolute where the answer is 0.
  function automatic real relerr(input real got, input real want);
    return (want == 0.0) ? absr(got) : absr(got - want) / absr(want);
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("PASS %0s: %0s", name, detail);
    else begin
      failures++;
      $display("FAIL %0s: %0s", name, detail);
    end
  endtask

  // Every instance's outputs at vcm (exactly) in phase 1.
  task automatic look_ph1();
    real outs[$];
    outs = '{ideal_p, ideal_n, a0_p, a0_n, a0s_p, a0s_n, set_p, set_n, sl1_p, sl1_n, sl2_p,
             sl2_n, dnl_p, dnl_n, vos_p, vos_n, c1_p, c1_n, c0_p, c0_n, cp_p, cp_n, cn_p, cn_n,
             cnz_p, cnz_n, ktc_p, ktc_n, ktc2_p, ktc2_n, ktc3_p, ktc3_n, th_p, th_n, f1_p, f1_n};
    foreach (outs[i]) if (outs[i] != vcm) ph1_bad++;
    ph1_seen++;
  endtask

  // From the middle of phase 1 (clk = 1) to 100 ns before phase 2 ends: applies the inputs,
  // looks at the phase 1 outputs, lets clk fall. The caller then reads the held samples.
  task automatic to_ph2_end(input real vin, input logic cal_i, input logic [5:0] code_i);
    vinp = vcm + vin / 2.0;
    vinn = vcm - vin / 2.0;
    cal  = cal_i;
    code = code_i;
    #(TPER / 8.0);
    look_ph1();
    #(TPER / 8.0);
    clk = 1'b0;
    #(TPER / 2.0 - 100.0);
  endtask

  // From 100 ns before phase 2 ends to 1 ns after clk rises (cmp decided), then to the middle of
  // phase 1.
  task automatic to_ph1();
    #(100.0);
    clk = 1'b1;
    #(1.0);
  endtask

  task automatic to_mid_ph1();
    #(TPER / 4.0 - 1.0);
  endtask

  real vo, vo_inf, want, err, worst, worst2, eps, t_slew, tau, vlin, sr, res, a0v;
  real vo_cal0[0:63];
  real vplus, vminus;
  real n_ktc[0:NNOISE-1], n_ktc2[0:NNOISE-1], n_ktc3[0:NNOISE-1], n_th[0:NNOISE-1];
  real n_f1[0:NNOISE-1];
  real sum, sum2, mean, rms, r1, m1, s11;
  int  bad, ones, differ;
  string s;

  // Lag-1 correlation of the sequence in xs, mean removed (Icarus passes no unpacked array).
  real xs[0:NNOISE-1];
  function automatic real lag1_xs();
    real m, num, den;
    m = 0.0;
    for (int i = 0; i < NNOISE; i++) m += xs[i];
    m = m / NNOISE;
    num = 0.0;
    den = 0.0;
    for (int i = 0; i < NNOISE; i++) begin
      den += (xs[i] - m) * (xs[i] - m);
      if (i > 0) num += (xs[i] - m) * (xs[i - 1] - m);
    end
    return (den > 0.0) ? num / den : 0.0;
  endfunction

  // Input lists of checks 1 to 4 (element by element: Icarus 12 has no whole-array assignment).
  real vins[0:4];
  task automatic set_vins(input real v0, input real v1, input real v2, input real v3,
                          input real v4);
    vins[0] = v0;
    vins[1] = v1;
    vins[2] = v2;
    vins[3] = v3;
    vins[4] = v4;
  endtask

  initial begin
    #(TPER / 4.0);  // middle of the first phase 1

    // ---------------------------------------------------------------- 1 gain (ideal amplifier)
    set_vins(25.0e-3, -25.0e-3, 0.0, 10.0e-3, 25.0e-3);
    foreach (vins[i]) begin
      if (i == 4) vcm = 0.85;  // another common mode
      to_ph2_end(vins[i], 1'b0, 6'd32);
      vo = ideal_p - ideal_n;
      $sformat(s, "vin %+g mV: vo = %.9g V, want %.9g V", vins[i] * 1e3, vo, G * vins[i]);
      check("1 gain", relerr(vo, G * vins[i]) <= 1.0e-6, s);
      $sformat(s, "vin %+g mV: voutp - vcm = %.9g V, vcm - voutn = %.9g V, want %.9g V each",
               vins[i] * 1e3, ideal_p - vcm, vcm - ideal_n, G * vins[i] / 2.0);
      check("1 gain", relerr(ideal_p - vcm, G * vins[i] / 2.0) <= 1.0e-6
                   && relerr(vcm - ideal_n, G * vins[i] / 2.0) <= 1.0e-6, s);
      $sformat(s, "vin %+g mV: output common mode %.9g V, vcm %.9g V", vins[i] * 1e3,
               (ideal_p + ideal_n) / 2.0, vcm);
      check("1 gain", absr((ideal_p + ideal_n) / 2.0 - vcm) <= 1.0e-12, s);
      to_ph1();
      to_mid_ph1();
    end
    vcm = 0.9;

    // ---------------------------------------------------------------- 2 finite A0
    eps = 1.0 / (1.0 + A0_TT * BETA);
    set_vins(25.0e-3, -25.0e-3, 10.0e-3, 0.0, 25.0e-3);
    for (int i = 0; i < 4; i++) begin
      to_ph2_end(vins[i], 1'b0, 6'd32);
      vo = a0_p - a0_n;
      want = G * vins[i] * (1.0 - eps);
      $sformat(s, "vin %+g mV: vo = %.12g V, want %.12g V (eps = %.6g)", vins[i] * 1e3, vo, want,
               eps);
      check("2 finite A0", relerr(vo, want) <= 1.0e-9, s);
      // A0 falling with swing: the held vo solves its own equation.
      vo  = a0s_p - a0s_n;
      a0v = A0_TT / (1.0 + (vo / VSAT_T) * (vo / VSAT_T));
      res = vo - G * vins[i] * (1.0 - 1.0 / (1.0 + a0v * BETA));
      $sformat(s, "VSAT %g V, vin %+g mV: vo = %.12g V, residual %.3g V", VSAT_T, vins[i] * 1e3,
               vo, res);
      check("2 finite A0", absr(res) <= 1.0e-12, s);
      if (i == 0) vplus = vo;
      if (i == 1) vminus = vo;
      to_ph1();
      to_mid_ph1();
    end
    $sformat(s, "VSAT %g V: vo(+25 mV) = %.12g V, vo(-25 mV) = %.12g V, gain %.6g",
             VSAT_T, vplus, vminus, vplus / 25.0e-3);
    check("2 finite A0", absr(vplus + vminus) <= 1.0e-12 && vplus < G * 25.0e-3 * (1.0 - eps), s);

    // ---------------------------------------------------------------- 3 settling
    set_vins(25.0e-3, -10.0e-3, 0.0, 0.0, 0.0);
    for (int i = 0; i < 2; i++) begin
      to_ph2_end(vins[i], 1'b0, 6'd32);
      vo = set_p - set_n;
      want = G * vins[i] * (1.0 - 1.0 / (1.0 + A0_BIG * BETA)) * (1.0 - $exp(-2.0));
      $sformat(s, "tau = T2/2, vin %+g mV: vo = %.12g V, want %.12g V", vins[i] * 1e3, vo, want);
      check("3 settling", relerr(vo, want) <= 1.0e-9, s);
      to_ph1();
      to_mid_ph1();
    end

    // ---------------------------------------------------------------- 4 slewing
    sr   = IP_PART / C_LEFF;
    tau  = C_LEFF / (BETA * GM_TT);
    vlin = IP_PART / (BETA * GM_TT);
    set_vins(25.0e-3, -25.0e-3, 2.0e-3, 0.0, 0.0);
    for (int i = 0; i < 3; i++) begin
      to_ph2_end(vins[i], 1'b0, 6'd32);
      if (i < 2) begin
        vo   = sl1_p - sl1_n;
        want = (vins[i] > 0.0 ? 1.0 : -1.0) * IP_ALL * T2 / C_LEFF;
        $sformat(s, "I_PEAK %g uA, vin %+g mV: vo = %.12g V, want +-I_PEAK*T2/C_LEFF = %.12g V",
                 IP_ALL * 1e6, vins[i] * 1e3, vo, want);
        check("4 slewing", relerr(vo, want) <= 1.0e-9, s);
      end
      // I_PEAK 0.1 uA: from 0, slews at sr until the error is vlin, then settles; 2 mV (40 mV
      // out, below vlin = 55 mV) only settles.
      vo = sl2_p - sl2_n;
      vo_inf = G * vins[i] * (1.0 - 1.0 / (1.0 + A0_BIG * BETA));
      if (absr(vo_inf) > vlin) begin
        t_slew = (absr(vo_inf) - vlin) / sr;
        want = (vins[i] > 0.0 ? 1.0 : -1.0)
             * (absr(vo_inf) - vlin * $exp(-(T2 - t_slew) / tau));
      end else begin
        t_slew = 0.0;
        want = vo_inf * (1.0 - $exp(-T2 / tau));
      end
      $sformat(s, "I_PEAK %g uA, vin %+g mV: slews %.4g us, vo = %.12g V, want %.12g V",
               IP_PART * 1e6, vins[i] * 1e3, t_slew * 1e6, vo, want);
      check("4 slewing", relerr(vo, want) <= 1.0e-9, s);
      to_ph1();
      to_mid_ph1();
    end

    // ---------------------------------------------------------------- 5 trim
    worst = 0.0;
    worst2 = 0.0;
    bad = 0;
    for (int c = 0; c < 64; c++) begin
      to_ph2_end(0.0, 1'b0, 6'(c));
      vo = ideal_p - ideal_n;
      vo_cal0[c] = vo;
      err = absr(vo - (-NG * LSB * ($itor(c) - 32.0)));
      if (err > worst) worst = err;
      if (c > 0) begin
        err = absr((vo - vo_cal0[c - 1]) - (-NG * LSB));
        if (err > worst2) worst2 = err;
      end
      err = absr((dnl_p - dnl_n) - (-NG * (LSB * ($itor(c) - 32.0) + dnl_case(c))));
      if (err > 1.0e-12) bad++;
      if (c == 32) begin
        $sformat(s, "VOS 1 mV, code 32: vo = %.12g V, want %.12g V", vos_p - vos_n, NG * 1.0e-3);
        check("5 trim", absr((vos_p - vos_n) - NG * 1.0e-3) <= 1.0e-12, s);
      end
      to_ph1();
      to_mid_ph1();
    end
    $sformat(s, "codes 0..63: worst |vo + NG*LSB*(code - 32)| = %.3g V (vo(0) = %.9g V)", worst,
             vo_cal0[0]);
    check("5 trim", worst <= 1.0e-12 && vo_cal0[0] > 0.0, s);
    $sformat(s, "codes 1..63: worst |step + NG*LSB| = %.3g V, NG*LSB = %.9g V", worst2, NG * LSB);
    check("5 trim", worst2 <= 1.0e-12, s);
    $sformat(s, "DNL table: %0d of 64 codes off -NG*(LSB*(code - 32) + DNL(code)) by > 1e-12 V",
             bad);
    check("5 trim", bad == 0, s);
    worst = 0.0;
    for (int c = 0; c < 64; c++) begin
      to_ph2_end(25.0e-3, 1'b1, 6'(c));   // cal = 1 shorts the inputs: 25 mV must not show
      err = absr(((ideal_p - ideal_n) - vo_cal0[c]) - NG * LSB / 2.0);
      if (err > worst) worst = err;
      to_ph1();
      to_mid_ph1();
    end
    $sformat(s, "cal = 1, 25 mV applied: worst |vo(cal) - vo(no cal) - NG*LSB/2| = %.3g V", worst);
    check("5 trim", worst <= 1.0e-12, s);

    // ---------------------------------------------------------------- 6 comparator
    // {c1, c0, cp, cn}: vo + VOS_C = +1 uV, -1 uV (VOS_C = 0), +1 uV, -1 uV (vo = 3.2 mV) at
    // code 32; a code step moves vo by -NG*LSB = -6.3 mV. cal = 0: no decision, cmp holds.
    begin
      // Period i takes element i (from the right) of each list.
      logic [4:0][5:0] codes;
      logic [4:0]      cals;
      logic [4:0][3:0] want_c;
      codes  = {6'd32, 6'd33, 6'd31, 6'd33, 6'd32};
      cals   = 5'b10111;
      want_c = {4'b1010, 4'b1111, 4'b1111, 4'b0000, 4'b1010};  // {c1, c0, cp, cn}
      for (int i = 0; i < 5; i++) begin
        to_ph2_end(0.0, cals[i], codes[i]);
        to_ph1();
        $sformat(s, "code %0d cal %b: {c1 c0 cp cn} = %b%b%b%b, want %b", codes[i], cals[i],
                 c1_c, c0_c, cp_c, cn_c, want_c[i]);
        check("6 comparator", {c1_c, c0_c, cp_c, cn_c} === want_c[i], s);
        to_mid_ph1();
      end
    end
    ones = 0;
    bad = 0;
    for (int i = 0; i < NNOISE; i++) begin
      to_ph2_end(0.0, 1'b1, 6'd32);
      to_ph1();
      if (cnz_c === 1'b1) ones++;
      if (!(c1_c === 1'b1 && c0_c === 1'b0)) bad++;
      to_mid_ph1();
    end
    begin
      real p, sd, got;
      p   = 0.841344746;  // Phi(1): vo + VOS_C = +1 mV, VN_C = 1 mV
      sd  = $sqrt(p * (1.0 - p) / NNOISE);
      got = $itor(ones) / NNOISE;
      $sformat(s, "VN_C 1 mV at +1 mV: %0d ones of %0d = %.4f, want %.4f +- %.4f (3 sigma)", ones,
               NNOISE, got, p, 3.0 * sd);
      check("6 comparator", absr(got - p) <= 3.0 * sd, s);
    end
    $sformat(s, "VN_C 0 (default) at +-1 uV: %0d of %0d decisions wrong", bad, NNOISE);
    check("6 comparator", bad == 0, s);

    // ---------------------------------------------------------------- 7 noise
    eps = 1.0 / (1.0 + A0_BIG * BETA);
    for (int i = 0; i < NNOISE; i++) begin
      to_ph2_end(0.0, 1'b0, 6'd32);
      n_ktc[i]  = (ktc_p - ktc_n) / (G * (1.0 - eps));
      n_ktc2[i] = (ktc2_p - ktc2_n) / (G * (1.0 - eps));
      n_ktc3[i] = (ktc3_p - ktc3_n) / (G * (1.0 - eps));
      n_th[i]   = (th_p - th_n) / (G * (1.0 - eps));
      n_f1[i]   = (f1_p - f1_n) / (G * (1.0 - eps));
      to_ph1();
      to_mid_ph1();
    end
    sum = 0.0;
    sum2 = 0.0;
    for (int i = 0; i < NNOISE; i++) begin
      sum += n_ktc[i];
      sum2 += n_ktc[i] * n_ktc[i];
    end
    mean = sum / NNOISE;
    rms  = $sqrt(sum2 / NNOISE);
    $sformat(s, "kT/C %g uV: sample rms %.4f uV over %0d", VN * 1e6, rms * 1e6, NNOISE);
    check("7 noise", absr(rms - VN) <= 0.1 * VN, s);
    $sformat(s, "kT/C %g uV: mean %.4f uV, 3 sigma %.4f uV", VN * 1e6, mean * 1e6,
             3.0 * VN / $sqrt(NNOISE) * 1e6);
    check("7 noise", absr(mean) <= 3.0 * VN / $sqrt(NNOISE), s);
    for (int i = 0; i < NNOISE; i++) xs[i] = n_ktc[i];
    r1 = lag1_xs();
    $sformat(s, "kT/C: lag-1 correlation %.4f, bound %.4f", r1, 3.0 / $sqrt(NNOISE));
    check("7 noise", absr(r1) <= 3.0 / $sqrt(NNOISE), s);
    bad = 0;
    differ = 0;
    for (int i = 0; i < NNOISE; i++) begin
      if (n_ktc2[i] != n_ktc[i]) bad++;
      if (n_ktc3[i] != n_ktc[i]) differ++;
    end
    $sformat(s, "same seed: %0d of %0d samples differ", bad, NNOISE);
    check("7 noise", bad == 0, s);
    $sformat(s, "other seed: %0d of %0d samples differ", differ, NNOISE);
    check("7 noise", differ >= NNOISE - 10, s);
    sum2 = 0.0;
    differ = 0;
    for (int i = 0; i < NNOISE; i++) begin
      sum2 += n_th[i] * n_th[i];
      if (n_th[i] != n_ktc[i]) differ++;
    end
    rms = $sqrt(sum2 / NNOISE);
    $sformat(s, "thermal %g uV: sample rms %.4f uV, %0d of %0d samples other than kT/C's",
             VN * 1e6, rms * 1e6, differ, NNOISE);
    check("7 noise", absr(rms - VN) <= 0.1 * VN && differ >= NNOISE - 10, s);
    for (int i = 0; i < NNOISE; i++) xs[i] = n_f1[i];
    r1 = lag1_xs();
    $sformat(s, "1/f %g uV: lag-1 correlation %.4f, want above 0.9", VN * 1e6, r1);
    check("7 noise", r1 > 0.9, s);
    // Sums for the two-run comparison in run.sh (same seed, same sequence).
    sum = 0.0;
    sum2 = 0.0;
    for (int i = 0; i < NNOISE; i++) begin
      sum += n_ktc[i] + n_th[i] + n_f1[i];
      sum2 += n_ktc[i] * n_ktc[i] + n_th[i] * n_th[i] + n_f1[i] * n_f1[i];
    end
    $display("noise sequence sums: %.17g %.17g", sum, sum2);

    // ---------------------------------------------------------------- phase 1 outputs
    $sformat(s, "%0d of %0d phase 1 looks found an output other than vcm", ph1_bad, ph1_seen);
    check("1 gain", ph1_bad == 0 && ph1_seen > 0, s);

    $display("model checks: %0d", checks);
    $display("model tests: %0d failures", failures);
    if (failures > 0 || checks == 0) $fatal(1, "tb_risvma_model: %0d failures", failures);
    $finish;
  end

  // cmp is unknown until the first decision (the SR latch at power-up).
  initial begin
    string d;
    #(1.0);
    $sformat(d, "before any decision: {c1 c0 cp cn} = %b%b%b%b, want xxxx", c1_c, c0_c, cp_c,
             cn_c);
    check("6 comparator", {c1_c, c0_c, cp_c, cn_c} === 4'bxxxx, d);
  end

endmodule
