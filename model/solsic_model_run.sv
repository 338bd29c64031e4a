// solsic_model_run: evaluates the canceller model at a list of cases
// vvp ... +params=FILE +cases=FILE; a case line is "NAME FREQ DSTEP ICODE QCODE", a negative code
// sets the sign bit. Prints "RES NAME RE IM" per case: the path gain, tap pins to the LNA output.
`timescale 1ns / 1ps

module solsic_model_run;

  real        freq, tap_re, tap_im, sic_re, sic_im;
  logic       sic_en, i_sgn, q_sgn;
  logic [4:0] dstep;
  logic [5:0] i_mag, q_mag;

  solsic_model model (.freq(freq), .sic_en(sic_en), .dstep(dstep), .i_sgn(i_sgn), .q_sgn(q_sgn),
                      .i_mag(i_mag), .q_mag(q_mag), .tap_re(tap_re), .tap_im(tap_im),
                      .sic_re(sic_re), .sic_im(sic_im));

  initial begin
    string params, cases, line, name;
    int fd, got, d, i, q, count;
    real f;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "solsic_model_run: no +params=FILE");
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "solsic_model_run: no +cases=FILE");
    model.load(params);

    // unit tap: the output phasor is the path gain
    tap_re = 1.0;
    tap_im = 0.0;
    sic_en = 1'b1;
    fd = $fopen(cases, "r");
    if (fd == 0) $fatal(1, "solsic_model_run: cannot open %s", cases);
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      got = $sscanf(line, "%s %g %d %d %d", name, f, d, i, q);
      if (got != 5) $fatal(1, "solsic_model_run: unreadable case: %s", line);
      if (d < 0 || d > 31 || i < -63 || i > 63 || q < -63 || q > 63)
        $fatal(1, "solsic_model_run: case out of range: %s", line);
      freq = f;
      dstep = d;
      i_sgn = (i < 0);
      i_mag = (i < 0) ? -i : i;
      q_sgn = (q < 0);
      q_mag = (q < 0) ? -q : q;
      #1;
      $display("RES %s %.12e %.12e", name, sic_re, sic_im);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "solsic_model_run: no cases in %s", cases);
    $finish;
  end

endmodule
