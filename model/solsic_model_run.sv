// solsic_model_run: evaluates the model at a list of cases
// vvp ... +params=FILE +cases=FILE. A case line "gain NAME FREQ DSTEP ICODE QCODE" (a negative code
// sets the sign bit) prints "RES NAME RE IM", the path gain from the tap pins to the LNA output. A
// line "out NAME FREQ SIC_EN DSTEP ICODE QCODE ERE EIM TRE TIM" (RX EMF and tap pin phasors,
// differential) prints "RES NAME RE IM", the output phasor. A line "pick NAME FREQ ERE EIM TRE TIM"
// prints "PICK NAME DSTEP ICODE QCODE IN_RANGE OUT0 OUT": the model's code selection and the
// output's magnitude at code 0 and at the selected code, both at the selected step. A line "nf NAME
// FREQ" prints "RES NAME NF 0", the LNA's noise figure (dB).
`timescale 1ns / 1ps

module solsic_model_run;

  real        freq, rx_re, rx_im, tap_re, tap_im, out_re, out_im, nf_db;
  logic       sic_en, i_sgn, q_sgn;
  logic [4:0] dstep;
  logic [5:0] i_mag, q_mag;

  solsic_model model (.freq(freq), .sic_en(sic_en), .dstep(dstep), .i_sgn(i_sgn), .q_sgn(q_sgn),
                      .i_mag(i_mag), .q_mag(q_mag), .rx_re(rx_re), .rx_im(rx_im), .tap_re(tap_re),
                      .tap_im(tap_im), .out_re(out_re), .out_im(out_im), .nf_db(nf_db));

  // drive the pins with a signed code and read the output
  task automatic apply(input real f, input int d, i, q, output real o_re, o_im);
    freq = f;
    dstep = d;
    i_sgn = (i < 0);
    i_mag = (i < 0) ? -i : i;
    q_sgn = (q < 0);
    q_mag = (q < 0) ? -q : q;
    #1;
    o_re = out_re;
    o_im = out_im;
  endtask

  initial begin
    string params, cases, line, kind, name;
    int fd, got, en, d, i, q, count;
    bit in_range;
    real f, a, b, c, e, o_re, o_im, z_re, z_im;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "solsic_model_run: no +params=FILE");
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "solsic_model_run: no +cases=FILE");
    model.load(params);
    sic_en = 1'b1;
    fd = $fopen(cases, "r");
    if (fd == 0) $fatal(1, "solsic_model_run: cannot open %s", cases);
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      got = $sscanf(line, "%s %s %g", kind, name, f);
      if (got != 3) $fatal(1, "solsic_model_run: unreadable case: %s", line);
      if (kind == "gain") begin
        got = $sscanf(line, "%s %s %g %d %d %d", kind, name, f, d, i, q);
        if (got != 6) $fatal(1, "solsic_model_run: unreadable case: %s", line);
        if (d < 0 || d > 31 || i < -63 || i > 63 || q < -63 || q > 63)
          $fatal(1, "solsic_model_run: case out of range: %s", line);
        // the small-signal path gain, without the large-signal term that the ports apply
        model.gain_at(f, d, i, q, o_re, o_im);
        $display("RES %s %.12e %.12e", name, o_re, o_im);
      end else if (kind == "out") begin
        got = $sscanf(line, "%s %s %g %d %d %d %d %g %g %g %g", kind, name, f, en, d, i, q, a, b, c, e);
        if (got != 11) $fatal(1, "solsic_model_run: unreadable case: %s", line);
        if (d < 0 || d > 31 || i < -63 || i > 63 || q < -63 || q > 63)
          $fatal(1, "solsic_model_run: case out of range: %s", line);
        sic_en = (en != 0);
        rx_re = a;
        rx_im = b;
        tap_re = c;
        tap_im = e;
        apply(f, d, i, q, o_re, o_im);
        $display("RES %s %.12e %.12e", name, o_re, o_im);
        sic_en = 1'b1;
      end else if (kind == "pick") begin
        got = $sscanf(line, "%s %s %g %g %g %g %g", kind, name, f, a, b, c, e);
        if (got != 7) $fatal(1, "solsic_model_run: unreadable case: %s", line);
        model.pick(f, a, b, c, e, d, i, q, in_range);
        rx_re = a;
        rx_im = b;
        tap_re = c;
        tap_im = e;
        apply(f, d, 0, 0, z_re, z_im);
        apply(f, d, i, q, o_re, o_im);
        $display("PICK %s %0d %0d %0d %0d %.12e %.12e", name, d, i, q, in_range,
                 $sqrt(z_re ** 2 + z_im ** 2), $sqrt(o_re ** 2 + o_im ** 2));
      end else if (kind == "nf") begin
        apply(f, 0, 0, 0, o_re, o_im);
        $display("RES %s %.12e 0", name, nf_db);
      end else
        $fatal(1, "solsic_model_run: unknown case kind %s", kind);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "solsic_model_run: no cases in %s", cases);
    $finish;
  end

endmodule
