// solsic_model: real-number model of the solsic canceller path
// The canceller's complex gain from the differential tap pins to the differential LNA output, as a
// phasor at the carrier, per divider step and code. Its parameters come from model/characterise at
// the corner and sample being judged, as a table over the band that the model interpolates.
`timescale 1ns / 1ps

module solsic_model #(
  parameter int POINTS = 64               // most frequency points a table may hold
) (
  input  real        freq,                // carrier (Hz)
  input  logic       sic_en,
  input  logic [4:0] dstep,               // 0 = least attenuation
  input  logic       i_sgn, q_sgn,        // 1 = negative
  input  logic [5:0] i_mag, q_mag,
  input  real        tap_re, tap_im,      // differential tap pin phasor (V)
  output real        sic_re, sic_im       // canceller's share of the differential output phasor (V)
);

  localparam real FULL = 63.0;

  // characterised table, one entry per frequency point
  int  points = 0;
  real f_tab [0:POINTS-1];
  real feed_re [0:POINTS-1], feed_im [0:POINTS-1];      // path gain at code 0, step 0
  real unit_re [0:3][0:POINTS-1], unit_im [0:3][0:POINTS-1];  // per LSB: I+, I-, Q+, Q-
  real bend_re [0:3][0:POINTS-1], bend_im [0:3][0:POINTS-1];  // within-axis term: I+, I-, Q+, Q-
  real cross_re [0:1][0:POINTS-1], cross_im [0:1][0:POINTS-1];  // one axis on the other: like, unlike signs
  real step_re [0:4][0:POINTS-1], step_im [0:4][0:POINTS-1];  // divider bit k: 1/R(2^k) - 1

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
      if (name == "feed") begin feed_re[n] = re; feed_im[n] = im; end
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
      else $fatal(1, "solsic_model: unknown parameter %s in %s", name, path);
      lines++;
    end
    $fclose(fd);
    // every parameter at every point: 16 lines a point
    if (points == 0 || lines != 16 * points)
      $fatal(1, "solsic_model: %s holds %0d lines for %0d points, not 16 each", path, lines, points);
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

  // ---- the ports: a disabled canceller adds nothing
  always @* begin
    real g_re, g_im;
    if (sic_en !== 1'b1 || points == 0) begin
      sic_re = 0.0;
      sic_im = 0.0;
    end else begin
      gain(freq, dstep, i_mag, q_mag, i_sgn, q_sgn, g_re, g_im);
      sic_re = mul_re(g_re, g_im, tap_re, tap_im);
      sic_im = mul_im(g_re, g_im, tap_re, tap_im);
    end
  end

endmodule
