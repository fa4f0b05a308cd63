// Real-number model of the Barloop LNA at 2.44 GHz: gain against vctrl and range, wake-up, noise figure, IIP3 and supply current.
`timescale 1ns / 1ps

module barloop #(
  // stage 1 as a Norton source at d1, per volt of source EMF
  parameter real VOC_RE = 0.0, VOC_IM = 0.0,
  parameter real ZD1_RE = 0.0, ZD1_IM = 0.0,
  // stage 2: A2 = A0 / (1 + GM Zs), Yin2 = Y0 + Y1 A2 / A0
  parameter real A0_RE = 0.0, A0_IM = 0.0,
  parameter real GM_RE = 0.0, GM_IM = 0.0,
  parameter real YS2_RE = 0.0, YS2_IM = 0.0,
  parameter real Y0_RE = 0.0, Y0_IM = 0.0,
  parameter real Y1_RE = 0.0, Y1_IM = 0.0,
  // src path and branch
  parameter real RW = 0.0,
  parameter real YOFF_RE = 0.0, YOFF_IM = 0.0,
  parameter real CGC = 1.0e-12,
  parameter real UT = 0.0259,
  // channel law of each segment
  parameter real MA_BETA = 0.0, MA_VT = 0.0, MA_N = 1.0, MA_THETA = 0.0,
  parameter real MB_BETA = 0.0, MB_VT = 0.0, MB_N = 1.0, MB_THETA = 0.0,
  parameter real MBL_BETA = 0.0, MBL_VT = 0.0, MBL_N = 1.0, MBL_CAP = 0.0,
  // noise: F = NF_F1 + NF_F2 |A0 / A2|^2
  parameter real NF_F1 = 1.0, NF_F2 = 0.0,
  // IIP3 (dBm) at the two ends of each range, input P1dB + 9.6 dB of single-tone compression runs,
  // interpolated against gain in dB
  parameter real IIP3_HI_TOP = 0.0, IIP3_HI_BOTTOM = 0.0,
  parameter real IIP3_LO_TOP = 0.0, IIP3_LO_BOTTOM = 0.0,
  // wake-up and supply
  parameter real WAKE_DELAY = 0.0, WAKE_TAU = 1.0e-9,
  parameter real I_ON = 0.0, I_OFF = 0.0,
  parameter real VDD = 1.8,
  parameter real STEP = 0.1   // ns between updates
) (
  input  real  rf_re, rf_im,      // source EMF, complex amplitude at 2.44 GHz (V peak)
  input  logic en,
  input  logic range_high,
  input  real  vctrl,             // V
  output real  out_re, out_im,    // v(out) into the mixer, complex amplitude (V peak)
  output real  gain_db,           // settled small-signal gain over the available source voltage
  output real  nf_db,
  output real  iip3_dbm,
  output real  i_supply           // A, into vdd and iref
);

  localparam real PI = 3.14159265358979;
  localparam real OMEGA = 2.0 * PI * 2.44e9;
  localparam real R_SOURCE = 50.0;

  // COMPLEX ARITHMETIC
  task automatic c_mul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic c_div(input real ar, ai, br, bi, output real cr, ci);
    real d;
    d = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  task automatic c_inv(input real ar, ai, output real cr, ci);
    c_div(1.0, 0.0, ar, ai, cr, ci);
  endtask

  // coth(x + jy); far from the origin it is 1
  task automatic c_coth(input real x, y, output real cr, ci);
    real sr, si, hr, hi;
    if (x > 20.0) begin
      cr = 1.0;
      ci = 0.0;
    end else begin
      sr = $sinh(x) * $cos(y);
      si = $cosh(x) * $sin(y);
      hr = $cosh(x) * $cos(y);
      hi = $sinh(x) * $sin(y);
      c_div(hr, hi, sr, si, cr, ci);
    end
  endtask

  // CHANNEL LAW
  // f = 2 n UT ln(1 + e^x) s, s = 1 / (1 + e^-x), x = (v - VT) / (2 n UT)
  function automatic real inversion_share(input real v, vt, n);
    real x;
    x = (v - vt) / (2.0 * n * UT);
    if (x < -200.0) x = -200.0;
    if (x > 200.0) x = 200.0;
    inversion_share = 1.0 / (1.0 + $exp(-x));
  endfunction

  function automatic real inversion(input real v, vt, n);
    real x, softplus;
    x = (v - vt) / (2.0 * n * UT);
    if (x > 30.0) softplus = x;
    else if (x < -200.0) softplus = 0.0;
    else softplus = $ln(1.0 + $exp(x));
    inversion = 2.0 * n * UT * softplus * inversion_share(v, vt, n);
  endfunction

  function automatic real short_segment(input real v, beta, vt, n, theta);
    real f;
    f = inversion(v, vt, n);
    short_segment = beta * f / (1.0 + theta * f);
  endfunction

  // the long segment as a distributed RC line: g gamma coth(gamma), gamma = sqrt(jw C s / g)
  task automatic long_segment(input real v, output real yr, yi);
    real g, k, cr, ci;
    g = MBL_BETA * inversion(v, MBL_VT, MBL_N) + 1.0e-15;
    k = $sqrt(OMEGA * MBL_CAP * inversion_share(v, MBL_VT, MBL_N) / (2.0 * g));
    c_coth(k, k, cr, ci);
    c_mul(g * k, g * k, cr, ci, yr, yi);
  endtask

  task automatic channel(input real v, input logic high, output real yr, yi);
    if (high) begin
      long_segment(v, yr, yi);
      yr = yr + short_segment(v, MB_BETA, MB_VT, MB_N, MB_THETA);
    end else begin
      yr = short_segment(v, MA_BETA, MA_VT, MA_N, MA_THETA);
      yi = 0.0;
    end
  endtask

  // CIRCUIT
  // G = VOC A2 / (1 + ZD1 Yin2) / 0.5, with Zs = 1 / (YS2 + Yext), Yext = 1 / (RW + 1 / (YOFF + Ych))
  task automatic circuit(input real v, input logic high, output real gr, gi, f_noise);
    real yr, yi, zr, zi, tr, ti, sr, si, dr, di, a2r, a2i, yinr, yini;
    channel(v, high, yr, yi);
    c_inv(yr, yi, zr, zi);
    zi = zi - 1.0 / (OMEGA * CGC);
    c_inv(zr, zi, yr, yi);
    c_inv(YOFF_RE + yr, YOFF_IM + yi, zr, zi);
    c_inv(RW + zr, zi, yr, yi);
    c_inv(YS2_RE + yr, YS2_IM + yi, sr, si);
    c_mul(GM_RE, GM_IM, sr, si, dr, di);
    c_div(A0_RE, A0_IM, 1.0 + dr, di, a2r, a2i);
    c_mul(Y1_RE, Y1_IM, a2r, a2i, tr, ti);
    c_div(tr, ti, A0_RE, A0_IM, tr, ti);
    yinr = Y0_RE + tr;
    yini = Y0_IM + ti;
    c_mul(ZD1_RE, ZD1_IM, yinr, yini, tr, ti);
    c_mul(VOC_RE, VOC_IM, a2r, a2i, zr, zi);
    c_div(zr, zi, 1.0 + tr, ti, gr, gi);
    gr = 2.0 * gr;
    gi = 2.0 * gi;
    f_noise = NF_F1 + NF_F2 * ((1.0 + dr) * (1.0 + dr) + di * di);
  endtask

  // WAKE-UP
  real t_enable;
  real awake;

  always @(posedge en) t_enable = $realtime;

  // OUTPUT
  // Bandpass cubic: out = G x (1 - |x|^2 / A^2), A the IIP3's EMF amplitude; held at its peak beyond.
  real gr, gi, f_noise, er, ei, f_end, g_top, g_bottom, share, a_iip3, x2, compress, elapsed;

  always begin
    #(STEP);
    elapsed = ($realtime - t_enable) * 1.0e-9;
    if (en !== 1'b1) awake = 0.0;
    else if (elapsed < WAKE_DELAY) awake = 0.0;
    else awake = 1.0 - $exp(-(elapsed - WAKE_DELAY) / WAKE_TAU);

    circuit(vctrl, range_high, gr, gi, f_noise);
    gain_db = 10.0 * $log10(gr * gr + gi * gi);
    nf_db = 10.0 * $log10(f_noise);

    circuit(VDD, range_high, er, ei, f_end);
    g_top = 10.0 * $log10(er * er + ei * ei);
    circuit(0.0, range_high, er, ei, f_end);
    g_bottom = 10.0 * $log10(er * er + ei * ei);
    share = (gain_db - g_bottom) / (g_top - g_bottom);
    if (range_high)
      iip3_dbm = IIP3_HI_BOTTOM + share * (IIP3_HI_TOP - IIP3_HI_BOTTOM);
    else
      iip3_dbm = IIP3_LO_BOTTOM + share * (IIP3_LO_TOP - IIP3_LO_BOTTOM);

    a_iip3 = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (iip3_dbm / 10.0));
    x2 = (rf_re * rf_re + rf_im * rf_im) / (a_iip3 * a_iip3);
    compress = (x2 < 1.0 / 3.0) ? 1.0 - x2 : 2.0 / (3.0 * $sqrt(3.0 * x2));
    c_mul(gr, gi, rf_re, rf_im, out_re, out_im);
    out_re = 0.5 * awake * compress * out_re;
    out_im = 0.5 * awake * compress * out_im;

    i_supply = (en === 1'b1) ? I_ON : I_OFF;
  end

endmodule
