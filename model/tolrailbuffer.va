// tolrailbuffer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module tolrailbuffer(inp, inn, out, en, vdd, vss);
  inout inp, inn, out, en, vdd, vss;
  electrical inp, inn, out, en, vdd, vss;
  electrical n1, nz, mirror, fold, n1_slow, out_slow;

  // fitted range of common mode and output level
  parameter real level_low = 0.1;
  parameter real level_high = 1.1;

  // NMOS pair, on towards VDD
  parameter real gm_n_amplitude = 90e-6 from [0:inf);
  parameter real gm_n_centre = 0.2;
  parameter real gm_n_width = 0.04 from (0:inf);
  parameter real gm_n_tilt = 0;
  parameter real is_n_amplitude = 8e-6 from [0:inf);
  parameter real is_n_centre = 0.2;
  parameter real is_n_width = 0.04 from (0:inf);
  parameter real is_n_tilt = 0;

  // PMOS pair, on towards 0
  parameter real gm_p_amplitude = 120e-6 from [0:inf);
  parameter real gm_p_centre = 0.8;
  parameter real gm_p_width = 0.04 from (0:inf);
  parameter real gm_p_tilt = 0;
  parameter real is_p_amplitude = 12e-6 from [0:inf);
  parameter real is_p_centre = 0.8;
  parameter real is_p_width = 0.04 from (0:inf);
  parameter real is_p_tilt = 0;

  // short-circuit gain of the first stage over the pairs' sum, against common mode
  parameter real gain_c0 = 1;
  parameter real gain_c1 = 0;
  parameter real gain_c2 = 0;
  parameter real gain_c3 = 0;
  parameter real gain_c4 = 0;
  parameter real gain_c5 = 0;
  parameter real gain_c6 = 0;
  parameter real gain_c7 = 0;
  parameter real gain_c8 = 0;

  // share of the pairs' current that passes the mirror
  parameter real share_c0 = 0.5;
  parameter real share_c1 = 0;
  parameter real share_c2 = 0;
  parameter real share_c3 = 0;
  parameter real share_c4 = 0;
  parameter real share_c5 = 0;
  parameter real share_c6 = 0;
  parameter real share_c7 = 0;
  parameter real share_c8 = 0;

  // mirror pole, ln(Hz)
  parameter real mirror_pole_c0 = 16.6;
  parameter real mirror_pole_c1 = 0;
  parameter real mirror_pole_c2 = 0;
  parameter real mirror_pole_c3 = 0;
  parameter real mirror_pole_c4 = 0;
  parameter real mirror_pole_c5 = 0;
  parameter real mirror_pole_c6 = 0;
  parameter real mirror_pole_c7 = 0;
  parameter real mirror_pole_c8 = 0;

  // fold-node pole, ln(Hz)
  parameter real fold_pole_c0 = 18.4;
  parameter real fold_pole_c1 = 0;
  parameter real fold_pole_c2 = 0;
  parameter real fold_pole_c3 = 0;
  parameter real fold_pole_c4 = 0;
  parameter real fold_pole_c5 = 0;
  parameter real fold_pole_c6 = 0;
  parameter real fold_pole_c7 = 0;
  parameter real fold_pole_c8 = 0;

  // systematic offset, V
  parameter real vos_c0 = 0;
  parameter real vos_c1 = 0;
  parameter real vos_c2 = 0;
  parameter real vos_c3 = 0;
  parameter real vos_c4 = 0;
  parameter real vos_c5 = 0;
  parameter real vos_c6 = 0;
  parameter real vos_c7 = 0;
  parameter real vos_c8 = 0;

  // first-stage resistance at gp and gn, ln(ohm), against common mode
  parameter real r1_c0 = 14.4;
  parameter real r1_c1 = 0;
  parameter real r1_c2 = 0;
  parameter real r1_c3 = 0;
  parameter real r1_c4 = 0;
  parameter real r1_c5 = 0;
  parameter real r1_c6 = 0;
  parameter real r1_c7 = 0;
  parameter real r1_c8 = 0;

  // capacitance at gp and gn besides the Miller path, ln(F), against output level
  parameter real c1_c0 = -27.5;
  parameter real c1_c1 = 0;
  parameter real c1_c2 = 0;
  parameter real c1_c3 = 0;
  parameter real c1_c4 = 0;
  parameter real c1_c5 = 0;
  parameter real c1_c6 = 0;
  parameter real c1_c7 = 0;
  parameter real c1_c8 = 0;

  // output devices' transconductance, ln(S), against output level
  parameter real gm2_c0 = -6.1;
  parameter real gm2_c1 = 0;
  parameter real gm2_c2 = 0;
  parameter real gm2_c3 = 0;
  parameter real gm2_c4 = 0;
  parameter real gm2_c5 = 0;
  parameter real gm2_c6 = 0;
  parameter real gm2_c7 = 0;
  parameter real gm2_c8 = 0;

  // output resistance, ln(ohm), against output level
  parameter real r2_c0 = 10.0;
  parameter real r2_c1 = 0;
  parameter real r2_c2 = 0;
  parameter real r2_c3 = 0;
  parameter real r2_c4 = 0;
  parameter real r2_c5 = 0;
  parameter real r2_c6 = 0;
  parameter real r2_c7 = 0;
  parameter real r2_c8 = 0;

  // DC path, at VDD/2
  parameter real r1_dc = 1.8e6 from (0:inf);
  parameter real gm2_dc = 2e-3 from (0:inf);
  parameter real r2_dc = 23e3 from (0:inf);

  // Miller path, cc1 + cc2 in series with rz1 || rz2
  parameter real cc = 3e-12 from (0:inf);
  parameter real rz = 4.7e3 from (0:inf);

  // output device at full drive against each rail
  parameter real ron_low = 220 from (0:inf);
  parameter real ron_high = 110 from (0:inf);

  // gate swing of n1, current splitting and level smoothing
  parameter real gate_limit = 0.6 from (0:inf);
  parameter real gate_clamp = 1e-3 from (0:inf);
  parameter real smoothing = 0.002 from (0:inf);
  parameter real current_floor = 1e-7 from (0:inf);
  parameter real tslow = 1e3 from (0:inf);

  // enable threshold's width, V
  parameter real enable_width = 0.02 from (0:inf);

  // node scale of the first stage's internal current nodes
  parameter real rscale = 1e3 from (0:inf);

  analog function real softplus;
    input z;
    real z;
    begin
      if (z > 0)
        softplus = z + ln(1 + exp(-z));
      else
        softplus = ln(1 + exp(z));
    end
  endfunction

  analog function real logistic;
    input z;
    real z;
    begin
      if (z >= 0)
        logistic = 1 / (1 + exp(-z));
      else
        logistic = exp(z) / (1 + exp(z));
    end
  endfunction

  // smooth min of a and b, within about w
  analog function real smoothmin;
    input a, b, w;
    real a, b, w;
    begin
      smoothmin = 0.5 * (a + b - sqrt((a - b) * (a - b) + w * w));
    end
  endfunction

  // level mapped to [-1, 1] over the fitted range, softly held just outside it
  analog function real span;
    input v, low, high, w;
    real v, low, high, w, x;
    begin
      x = (2 * v - low - high) / (high - low);
      span = -1.02 + w * softplus((x + 1.02) / w) - w * softplus((x - 1.02) / w);
    end
  endfunction

  analog function real poly;
    input x, c0, c1, c2, c3, c4, c5, c6, c7, c8;
    real x, c0, c1, c2, c3, c4, c5, c6, c7, c8;
    begin
      poly = c0 + x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * (c5 + x * (c6 + x * (c7 + x * c8)))))));
    end
  endfunction

  real vcm, vid, x_cm, x_level, level, width;
  real gm_n, gm_p, is_n, is_p, gm, is, gain, share, mirror_pole, fold_pole, vos, i1;
  real g1, c1, gm2, g2, v1, v1_slow, rest, i_out, i_sink, i_source, enabled;

  analog begin
    // enable as a smooth gate at half the supply, on the input stage and the output
    enabled = logistic((V(en, vss) - 0.5 * V(vdd, vss)) / enable_width);

    vid = V(inp, inn);
    vcm = 0.5 * (V(inp, vss) + V(inn, vss));
    level = V(out_slow, vss);
    width = smoothing / (0.5 * (level_high - level_low));
    x_cm = span(vcm, level_low, level_high, width);
    x_level = span(level, level_low, level_high, width);

    // pairs, each with its own logistic in the common mode
    gm_n = gm_n_amplitude * exp(gm_n_tilt * (vcm - gm_n_centre)) * logistic((vcm - gm_n_centre) / gm_n_width);
    gm_p = gm_p_amplitude * exp(gm_p_tilt * (vcm - gm_p_centre)) * logistic((gm_p_centre - vcm) / gm_p_width);
    is_n = is_n_amplitude * exp(is_n_tilt * (vcm - is_n_centre)) * logistic((vcm - is_n_centre) / is_n_width);
    is_p = is_p_amplitude * exp(is_p_tilt * (vcm - is_p_centre)) * logistic((is_p_centre - vcm) / is_p_width);
    gain = poly(x_cm, gain_c0, gain_c1, gain_c2, gain_c3, gain_c4, gain_c5, gain_c6, gain_c7, gain_c8);
    gm = gain * (gm_n + gm_p);
    is = is_n + is_p + current_floor;

    // input stage, limited to the tail currents
    vos = poly(x_cm, vos_c0, vos_c1, vos_c2, vos_c3, vos_c4, vos_c5, vos_c6, vos_c7, vos_c8);
    i1 = enabled * is * tanh(gm * (vid - vos) / is);

    // the mirror's share through its pole, then all of it through the fold nodes' pole
    share = poly(x_cm, share_c0, share_c1, share_c2, share_c3, share_c4, share_c5, share_c6, share_c7, share_c8);
    mirror_pole = exp(poly(x_cm, mirror_pole_c0, mirror_pole_c1, mirror_pole_c2, mirror_pole_c3, mirror_pole_c4, mirror_pole_c5, mirror_pole_c6, mirror_pole_c7, mirror_pole_c8));
    fold_pole = exp(poly(x_cm, fold_pole_c0, fold_pole_c1, fold_pole_c2, fold_pole_c3, fold_pole_c4, fold_pole_c5, fold_pole_c6, fold_pole_c7, fold_pole_c8));
    I(mirror, vss) <+ V(mirror, vss) - share * i1 * rscale;
    I(mirror, vss) <+ ddt(V(mirror, vss)) / (`M_TWO_PI * mirror_pole);
    I(fold, vss) <+ V(fold, vss) - (1 - share) * i1 * rscale - V(mirror, vss);
    I(fold, vss) <+ ddt(V(fold, vss)) / (`M_TWO_PI * fold_pole);

    // first-stage node: gp and gn lumped
    // Level-dependent values act only on the departure from a slow copy of the node, and
    // constants carry the DC path, so no derivative of a value against level reaches the
    // small-signal response. A transient keeps the values of its starting level.
    v1 = V(n1, vss);
    v1_slow = V(n1_slow, vss);
    g1 = exp(-poly(x_cm, r1_c0, r1_c1, r1_c2, r1_c3, r1_c4, r1_c5, r1_c6, r1_c7, r1_c8));
    c1 = exp(poly(x_level, c1_c0, c1_c1, c1_c2, c1_c3, c1_c4, c1_c5, c1_c6, c1_c7, c1_c8));
    I(n1, vss) <+ V(fold, vss) / rscale;
    I(n1, vss) <+ g1 * (v1 - v1_slow) + v1_slow / r1_dc;
    I(n1, vss) <+ c1 * ddt(v1);

    // gates stop near the rails
    I(n1, vss) <+ gate_clamp * smoothing * (softplus((v1 - gate_limit) / smoothing) - softplus((-v1 - gate_limit) / smoothing));

    // Miller path from out to n1
    I(out, nz) <+ cc * ddt(V(out, nz));
    I(nz, n1) <+ V(nz, n1) / rz;

    // output transconductor and its output resistance, split between the rails
    gm2 = exp(poly(x_level, gm2_c0, gm2_c1, gm2_c2, gm2_c3, gm2_c4, gm2_c5, gm2_c6, gm2_c7, gm2_c8));
    g2 = exp(-poly(x_level, r2_c0, r2_c1, r2_c2, r2_c3, r2_c4, r2_c5, r2_c6, r2_c7, r2_c8));
    rest = 0.5 * V(vdd, vss);
    i_out = gm2 * (v1 - v1_slow) + gm2_dc * v1_slow + g2 * V(out, out_slow) + (level - rest) / r2_dc;
    i_sink = 0.5 * (i_out + sqrt(i_out * i_out + current_floor * current_floor));
    i_source = i_sink - i_out;

    // swing limited by the output device at full drive; out released when disabled
    I(out, vss) <+ enabled * smoothmin(i_sink, V(out, vss) / ron_low, current_floor);
    I(vdd, out) <+ enabled * smoothmin(i_source, V(vdd, out) / ron_high, current_floor);

    // slow copies of n1 and out
    I(n1_slow, vss) <+ V(n1_slow, n1);
    I(n1_slow, vss) <+ tslow * ddt(V(n1_slow, vss));
    I(out_slow, vss) <+ V(out_slow, out);
    I(out_slow, vss) <+ tslow * ddt(V(out_slow, vss));
  end
endmodule
