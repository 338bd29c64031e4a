// solsic_model: real-number model of the solsic front end at the carrier
// The differential LNA output as a phasor: the LNA's gain from the RX port plus the canceller's complex
// gain from the tap pins, per divider step and code, each with its odd-order large-signal term, and
// the code selection that nulls a given leak; the LNA's noise figure. Its parameters come from
// model/characterise at the corner and sample being judged, as a table over the band that the model
// interpolates.
`timescale 1ns / 1ps

module solsic_model #(
  parameter int POINTS = 64               // most frequency points a table may hold
) (
  input  real        freq,                // carrier (Hz)
  input  logic       sic_en,
  input  logic [4:0] dstep,               // 0 = least attenuation
  input  logic       i_sgn, q_sgn,        // 1 = negative
  input  logic [5:0] i_mag, q_mag,
  input  real        rx_re, rx_im,        // differential EMF phasor of the RX port (V)
  input  real        tap_re, tap_im,      // differential tap pin phasor (V)
  output real        out_re, out_im,      // differential LNA output phasor (V)
  output real        nf_db                // the LNA's noise figure, out held (dB)
);

  localparam real FULL = 63.0;

  // characterised table, one entry per frequency point
  int  points = 0;
  real f_tab [0:POINTS-1];
  real lna_re [0:2][0:POINTS-1], lna_im [0:2][0:POINTS-1];  // LNA output per RX EMF: code 0, I, Q terms
  real off_re [0:POINTS-1], off_im [0:POINTS-1];        // the same with the canceller disabled
  real feed_re [0:POINTS-1], feed_im [0:POINTS-1];      // path gain at code 0, step 0
  real unit_re [0:3][0:POINTS-1], unit_im [0:3][0:POINTS-1];  // per LSB: I+, I-, Q+, Q-
  real bend_re [0:3][0:POINTS-1], bend_im [0:3][0:POINTS-1];  // within-axis term: I+, I-, Q+, Q-
  real cross_re [0:1][0:POINTS-1], cross_im [0:1][0:POINTS-1];  // one axis on the other: like, unlike signs
  real step_re [0:4][0:POINTS-1], step_im [0:4][0:POINTS-1];  // divider bit k: 1/R(2^k) - 1
  real lcomp_re [0:POINTS-1], lcomp_im [0:POINTS-1];    // LNA current's odd-order term (1/V^2 of EMF)
  real pcomp_re [0:POINTS-1], pcomp_im [0:POINTS-1];    // path's odd-order term (1/V^2 of tap at step 0)
  real nf_tab [0:POINTS-1];                             // LNA's noise factor, out held

  // ---- complex helpers (re, im pairs)
  function automatic real mul_re(input real a, b, c, d); return a * c - b * d; endfunction
  function automatic real mul_im(input real a, b, c, d); return a * d + b * c; endfunction
  function automatic real div_re(input real a, b, c, d); return (a * c + b * d) / (c * c + d * d); endfunction
  function automatic real div_im(input real a, b, c, d); return (b * c - a * d) / (c * c + d * d); endfunction

  // ---- table loading: lines "NAME FREQ RE IM", '#' starts a comment
  function automatic int point_of(input real f);
    for (int n = 0; n < points; n++)
      if (f_tab[n] == f) return n;
    if (points == POINTS) $fatal(1, "solsic_model: more than %0d frequency points", POINTS);
    f_tab[points] = f;
    points++;
    return points - 1;
  endfunction

  task automatic load(input string path);
    int fd, n, got, lines;
    string line, name;
    real f, re, im;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "solsic_model: cannot open %s", path);
    lines = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      got = $sscanf(line, "%s %g %g %g", name, f, re, im);
      if (got != 4) $fatal(1, "solsic_model: unreadable line in %s: %s", path, line);
      n = point_of(f);
      if (name == "lna") begin lna_re[0][n] = re; lna_im[0][n] = im; end
      else if (name == "lna_i") begin lna_re[1][n] = re; lna_im[1][n] = im; end
      else if (name == "lna_q") begin lna_re[2][n] = re; lna_im[2][n] = im; end
      else if (name == "lna_off") begin off_re[n] = re; off_im[n] = im; end
      else if (name == "feed") begin feed_re[n] = re; feed_im[n] = im; end
      else if (name == "unit_i_pos") begin unit_re[0][n] = re; unit_im[0][n] = im; end
      else if (name == "unit_i_neg") begin unit_re[1][n] = re; unit_im[1][n] = im; end
      else if (name == "unit_q_pos") begin unit_re[2][n] = re; unit_im[2][n] = im; end
      else if (name == "unit_q_neg") begin unit_re[3][n] = re; unit_im[3][n] = im; end
      else if (name == "bend_i_pos") begin bend_re[0][n] = re; bend_im[0][n] = im; end
      else if (name == "bend_i_neg") begin bend_re[1][n] = re; bend_im[1][n] = im; end
      else if (name == "bend_q_pos") begin bend_re[2][n] = re; bend_im[2][n] = im; end
      else if (name == "bend_q_neg") begin bend_re[3][n] = re; bend_im[3][n] = im; end
      else if (name == "cross_like") begin cross_re[0][n] = re; cross_im[0][n] = im; end
      else if (name == "cross_unlike") begin cross_re[1][n] = re; cross_im[1][n] = im; end
      else if (name == "step0") begin step_re[0][n] = re; step_im[0][n] = im; end
      else if (name == "step1") begin step_re[1][n] = re; step_im[1][n] = im; end
      else if (name == "step2") begin step_re[2][n] = re; step_im[2][n] = im; end
      else if (name == "step3") begin step_re[3][n] = re; step_im[3][n] = im; end
      else if (name == "step4") begin step_re[4][n] = re; step_im[4][n] = im; end
      else if (name == "lna_comp") begin lcomp_re[n] = re; lcomp_im[n] = im; end
      else if (name == "path_comp") begin pcomp_re[n] = re; pcomp_im[n] = im; end
      else if (name == "lna_nf") begin
        if (re < 1.0 || im != 0.0) $fatal(1, "solsic_model: noise factor %g %g in %s", re, im, path);
        nf_tab[n] = re;
      end
      else $fatal(1, "solsic_model: unknown parameter %s in %s", name, path);
      lines++;
    end
    $fclose(fd);
    // every parameter at every point: 23 lines a point
    if (points == 0 || lines != 23 * points)
      $fatal(1, "solsic_model: %s holds %0d lines for %0d points, not 23 each", path, lines, points);
  endtask

  // ---- interpolation over the band: the two points around f, linear in re and im
  function automatic int below(input real f);
    int lo;
    lo = -1;
    for (int n = 0; n < points; n++)
      if (f_tab[n] <= f && (lo < 0 || f_tab[n] > f_tab[lo])) lo = n;
    return lo;
  endfunction

  function automatic int above(input real f);
    int hi;
    hi = -1;
    for (int n = 0; n < points; n++)
      if (f_tab[n] >= f && (hi < 0 || f_tab[n] < f_tab[hi])) hi = n;
    return hi;
  endfunction

  function automatic real weight(input real f, input int lo, hi);
    return (hi == lo) ? 0.0 : (f - f_tab[lo]) / (f_tab[hi] - f_tab[lo]);
  endfunction

  // ---- the path gain G = G0(i, q) R(step)
  //   A_x   = m_x u_x,s (1 + b_x,s m_x / 63)                   each axis, m its magnitude, s its sign
  //   G0    = F + A_I (1 + c m_Q / 63) + A_Q (1 + c m_I / 63)   c for like or unlike signs
  //   1 / R = 1 + sum over set bits k of d_k
  task automatic gain(input real f, input int d, im_, qm, input bit is, qs, output real g_re, g_im);
    int lo, hi;
    real w, a_re [0:1], a_im [0:1], x_re, x_im, m [0:1], r_re, r_im, tr, ti;
    real fe_re, fe_im, u_re [0:1], u_im [0:1], b_re [0:1], b_im [0:1], c_re, c_im, s_re [0:4], s_im [0:4];
    lo = below(f);
    hi = above(f);
    if (lo < 0 || hi < 0) $fatal(1, "solsic_model: %g Hz is outside the characterised band", f);
    w = weight(f, lo, hi);
    fe_re = (1 - w) * feed_re[lo] + w * feed_re[hi];
    fe_im = (1 - w) * feed_im[lo] + w * feed_im[hi];
    u_re[0] = (1 - w) * unit_re[is ? 1 : 0][lo] + w * unit_re[is ? 1 : 0][hi];
    u_im[0] = (1 - w) * unit_im[is ? 1 : 0][lo] + w * unit_im[is ? 1 : 0][hi];
    u_re[1] = (1 - w) * unit_re[qs ? 3 : 2][lo] + w * unit_re[qs ? 3 : 2][hi];
    u_im[1] = (1 - w) * unit_im[qs ? 3 : 2][lo] + w * unit_im[qs ? 3 : 2][hi];
    b_re[0] = (1 - w) * bend_re[is ? 1 : 0][lo] + w * bend_re[is ? 1 : 0][hi];
    b_im[0] = (1 - w) * bend_im[is ? 1 : 0][lo] + w * bend_im[is ? 1 : 0][hi];
    b_re[1] = (1 - w) * bend_re[qs ? 3 : 2][lo] + w * bend_re[qs ? 3 : 2][hi];
    b_im[1] = (1 - w) * bend_im[qs ? 3 : 2][lo] + w * bend_im[qs ? 3 : 2][hi];
    c_re = (1 - w) * cross_re[is != qs][lo] + w * cross_re[is != qs][hi];
    c_im = (1 - w) * cross_im[is != qs][lo] + w * cross_im[is != qs][hi];
    for (int k = 0; k < 5; k++) begin
      s_re[k] = (1 - w) * step_re[k][lo] + w * step_re[k][hi];
      s_im[k] = (1 - w) * step_im[k][lo] + w * step_im[k][hi];
    end

    // each axis
    m[0] = im_;
    m[1] = qm;
    for (int x = 0; x < 2; x++) begin
      a_re[x] = m[x] * mul_re(u_re[x], u_im[x], 1 + b_re[x] * m[x] / FULL, b_im[x] * m[x] / FULL);
      a_im[x] = m[x] * mul_im(u_re[x], u_im[x], 1 + b_re[x] * m[x] / FULL, b_im[x] * m[x] / FULL);
    end

    // both axes with their load on each other
    x_re = fe_re + mul_re(a_re[0], a_im[0], 1 + c_re * m[1] / FULL, c_im * m[1] / FULL)
                 + mul_re(a_re[1], a_im[1], 1 + c_re * m[0] / FULL, c_im * m[0] / FULL);
    x_im = fe_im + mul_im(a_re[0], a_im[0], 1 + c_re * m[1] / FULL, c_im * m[1] / FULL)
                 + mul_im(a_re[1], a_im[1], 1 + c_re * m[0] / FULL, c_im * m[0] / FULL);

    // divider step
    r_re = 1.0;
    r_im = 0.0;
    for (int k = 0; k < 5; k++)
      if (d[k]) begin
        r_re += s_re[k];
        r_im += s_im[k];
      end
    tr = div_re(x_re, x_im, r_re, r_im);
    ti = div_im(x_re, x_im, r_re, r_im);
    g_re = tr;
    g_im = ti;
  endtask

  // the path gain at a signed code
  task automatic gain_at(input real f, input int d, i, q, output real g_re, g_im);
    gain(f, d, (i < 0) ? -i : i, (q < 0) ? -q : q, i < 0, q < 0, g_re, g_im);
  endtask

  // ---- the LNA: output per RX EMF e. The VM's output conductance loads out with the code, and the
  // LNA's current has an odd-order term in the EMF's peak (out held, as the canceller holds it):
  //   H = H0 (1 + h_I m_I / 63 + h_Q m_Q / 63) (1 + c_N |e|^2), and H_off (1 + c_N |e|^2) disabled
  task automatic lna(input real f, input bit enabled, input real im_, qm, e2, output real h_re, h_im);
    int lo, hi;
    real w, x_re [0:2], x_im [0:2], c_re, c_im, a_re, a_im;
    lo = below(f);
    hi = above(f);
    if (lo < 0 || hi < 0) $fatal(1, "solsic_model: %g Hz is outside the characterised band", f);
    w = weight(f, lo, hi);
    c_re = 1 + e2 * ((1 - w) * lcomp_re[lo] + w * lcomp_re[hi]);
    c_im = e2 * ((1 - w) * lcomp_im[lo] + w * lcomp_im[hi]);
    if (!enabled) begin
      a_re = (1 - w) * off_re[lo] + w * off_re[hi];
      a_im = (1 - w) * off_im[lo] + w * off_im[hi];
    end else begin
      for (int k = 0; k < 3; k++) begin
        x_re[k] = (1 - w) * lna_re[k][lo] + w * lna_re[k][hi];
        x_im[k] = (1 - w) * lna_im[k][lo] + w * lna_im[k][hi];
      end
      a_re = mul_re(x_re[0], x_im[0], 1 + x_re[1] * im_ / FULL + x_re[2] * qm / FULL,
                    x_im[1] * im_ / FULL + x_im[2] * qm / FULL);
      a_im = mul_im(x_re[0], x_im[0], 1 + x_re[1] * im_ / FULL + x_re[2] * qm / FULL,
                    x_im[1] * im_ / FULL + x_im[2] * qm / FULL);
    end
    h_re = mul_re(a_re, a_im, c_re, c_im);
    h_im = mul_im(a_re, a_im, c_re, c_im);
  endtask

  // ---- the path's large-signal factor at step d for a tap pin t: its odd-order term in the swing
  // that the step passes, |t R(d)| with R(0) = 1:
  //   K = 1 + c_P |t|^2 / |1/R(d)|^2
  task automatic path_factor(input real f, input int d, input real t2, output real k_re, k_im);
    int lo, hi;
    real w, r_re, r_im;
    lo = below(f);
    hi = above(f);
    if (lo < 0 || hi < 0) $fatal(1, "solsic_model: %g Hz is outside the characterised band", f);
    w = weight(f, lo, hi);
    r_re = 1.0;
    r_im = 0.0;
    for (int k = 0; k < 5; k++)
      if (d[k]) begin
        r_re += (1 - w) * step_re[k][lo] + w * step_re[k][hi];
        r_im += (1 - w) * step_im[k][lo] + w * step_im[k][hi];
      end
    k_re = 1 + t2 / (r_re ** 2 + r_im ** 2) * ((1 - w) * pcomp_re[lo] + w * pcomp_re[hi]);
    k_im = t2 / (r_re ** 2 + r_im ** 2) * ((1 - w) * pcomp_im[lo] + w * pcomp_im[hi]);
  endtask

  // the whole output at a signed code: leak per RX EMF e and canceller per tap pin t, each at its
  // own level
  task automatic output_at(input real f, input int d, i, q, input real e_re, e_im, t_re, t_im,
                           output real o_re, o_im);
    real g_re, g_im, h_re, h_im, k_re, k_im, x_re, x_im;
    lna(f, 1'b1, (i < 0) ? -i : i, (q < 0) ? -q : q, e_re ** 2 + e_im ** 2, h_re, h_im);
    gain_at(f, d, i, q, x_re, x_im);
    path_factor(f, d, t_re ** 2 + t_im ** 2, k_re, k_im);
    g_re = mul_re(x_re, x_im, k_re, k_im);
    g_im = mul_im(x_re, x_im, k_re, k_im);
    o_re = mul_re(h_re, h_im, e_re, e_im) + mul_re(g_re, g_im, t_re, t_im);
    o_im = mul_im(h_re, h_im, e_re, e_im) + mul_im(g_re, g_im, t_re, t_im);
  endtask

  // the LNA's noise figure at f (dB)
  function automatic real noise_figure(input real f);
    int lo, hi;
    real w;
    lo = below(f);
    hi = above(f);
    if (lo < 0 || hi < 0) $fatal(1, "solsic_model: %g Hz is outside the characterised band", f);
    w = weight(f, lo, hi);
    return 10.0 * $log10((1 - w) * nf_tab[lo] + w * nf_tab[hi]);
  endfunction

  // ---- code selection
  // For an RX EMF e and a tap t, the path gain that nulls the leak is x = -H e / (K t), with H at the
  // code sought and K the path's large-signal factor at the step. At each step, from the most
  // attenuating down, the code is solved on the chords from code 0 to full scale of each axis and
  // sign, three times over with H at the last solution; the first step whose code lies within full
  // scale is taken. The code then walks over its 3 x 3 neighbours by the whole model until the output
  // stops falling.
  task automatic pick(input real f, e_re, e_im, t_re, t_im, output int d_sel, i_sel, q_sel,
                      output bit in_range);
    real h_re, h_im, z_re, z_im, a_re, a_im, b_re, b_im, x_re, x_im, det, i_r, q_r, best, r, o_re, o_im;
    real k_re, k_im, u_re, u_im;
    int i0, q0, bi, bq, si, sq, moved;
    if (t_re == 0.0 && t_im == 0.0) $fatal(1, "solsic_model: code selection without a tap");
    in_range = 1'b0;
    d_sel = 0;
    i_r = 0.0;
    q_r = 0.0;
    for (int d = 31; d >= 0 && !in_range; d--) begin
      path_factor(f, d, t_re ** 2 + t_im ** 2, k_re, k_im);
      // the tap as the path sees it at this step
      u_re = mul_re(k_re, k_im, t_re, t_im);
      u_im = mul_im(k_re, k_im, t_re, t_im);
      gain_at(f, d, 0, 0, z_re, z_im);
      // each sign pair: the chords of both axes, and a solution whose signs agree with them
      for (int s = 0; s < 4 && !in_range; s++) begin
        si = (s & 1) ? -1 : 1;
        sq = (s & 2) ? -1 : 1;
        gain_at(f, d, si * 63, 0, a_re, a_im);
        gain_at(f, d, 0, sq * 63, b_re, b_im);
        a_re = (a_re - z_re) / (si * FULL);
        a_im = (a_im - z_im) / (si * FULL);
        b_re = (b_re - z_re) / (sq * FULL);
        b_im = (b_im - z_im) / (sq * FULL);
        det = a_re * b_im - b_re * a_im;
        if (det == 0.0) $fatal(1, "solsic_model: the I and Q gains are parallel at %g Hz", f);
        i_r = 0.0;
        q_r = 0.0;
        for (int pass = 0; pass < 3; pass++) begin
          // target gain with the LNA at the last solution's magnitudes
          lna(f, 1'b1, (i_r < 0) ? -i_r : i_r, (q_r < 0) ? -q_r : q_r, e_re ** 2 + e_im ** 2, h_re, h_im);
          x_re = -div_re(mul_re(h_re, h_im, e_re, e_im), mul_im(h_re, h_im, e_re, e_im), u_re, u_im);
          x_im = -div_im(mul_re(h_re, h_im, e_re, e_im), mul_im(h_re, h_im, e_re, e_im), u_re, u_im);
          i_r = ((x_re - z_re) * b_im - b_re * (x_im - z_im)) / det;
          q_r = (a_re * (x_im - z_im) - a_im * (x_re - z_re)) / det;
        end
        if (i_r * si >= 0 && q_r * sq >= 0 && i_r * si <= FULL && q_r * sq <= FULL) begin
          in_range = 1'b1;
          d_sel = d;
        end
      end
    end
    // beyond full scale even at the least attenuating step: the clipped code at step 0
    i0 = $rtoi(i_r + ((i_r < 0) ? -0.5 : 0.5));
    q0 = $rtoi(q_r + ((q_r < 0) ? -0.5 : 0.5));
    i0 = (i0 > 63) ? 63 : (i0 < -63) ? -63 : i0;
    q0 = (q0 > 63) ? 63 : (q0 < -63) ? -63 : q0;
    output_at(f, d_sel, i0, q0, e_re, e_im, t_re, t_im, o_re, o_im);
    best = o_re ** 2 + o_im ** 2;
    moved = 1;
    for (int round = 0; round < 32 && moved; round++) begin
      moved = 0;
      bi = i0;
      bq = q0;
      for (int di = -1; di <= 1; di++)
        for (int dq = -1; dq <= 1; dq++)
          if (i0 + di >= -63 && i0 + di <= 63 && q0 + dq >= -63 && q0 + dq <= 63) begin
            output_at(f, d_sel, i0 + di, q0 + dq, e_re, e_im, t_re, t_im, o_re, o_im);
            r = o_re ** 2 + o_im ** 2;
            if (r < best) begin
              best = r;
              bi = i0 + di;
              bq = q0 + dq;
              moved = 1;
            end
          end
      i0 = bi;
      q0 = bq;
    end
    i_sel = i0;
    q_sel = q0;
  endtask

  // ---- the ports: a disabled canceller adds nothing, and its LNA has its own gain; no table or no
  // carrier yet (freq 0 at time 0) gives no output
  always @* begin
    real o_re, o_im;
    int i, q;
    if (points == 0 || freq == 0.0) begin
      out_re = 0.0;
      out_im = 0.0;
      nf_db = 0.0;
    end else if (sic_en === 1'b1) begin
      i = i_mag;
      q = q_mag;
      output_at(freq, dstep, i_sgn ? -i : i, q_sgn ? -q : q, rx_re, rx_im, tap_re, tap_im, o_re, o_im);
      out_re = o_re;
      out_im = o_im;
    end else begin
      lna(freq, 1'b0, 0, 0, rx_re ** 2 + rx_im ** 2, o_re, o_im);
      out_re = mul_re(o_re, o_im, rx_re, rx_im);
      out_im = mul_im(o_re, o_im, rx_re, rx_im);
    end
    if (points != 0 && freq != 0.0) nf_db = noise_figure(freq);
  end

endmodule
