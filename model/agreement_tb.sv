`timescale 1ns / 1ps

// Frames of the model at the inputs listed in +inputs=FILE, one "pwm CURRENT"
// or "direct CURRENT" line each, timed as the channel benches time them:
// az for naz clocks, rst_pd for kstretch clocks more, the column read over
// the window that ends edge_to_strobe after the edge. The model has no column
// voltage, so +vcol only labels the direct records as the transistor runs do.
module agreement_tb;

  localparam real TCLK = 50.0;
  localparam int NAZ = 260;
  localparam int KSTRETCH = 4;
  localparam real EDGE_TO_STROBE = 10000.0;
  localparam real WINDOW = 1000.0;
  // an edge later than this saturates the logic's count: a dark frame
  localparam real FRAME = (2.0 ** 19 - 3) * TCLK;

  real iph;
  logic rst, az, edge_out;
  real icol, vpd;

  channel_model dut (.iph(iph), .rst(rst), .az(az), .\edge (edge_out), .icol(icol), .vpd(vpd));

  initial begin
    string path, mode;
    int file, frames;
    real current, released, period, sum, vcol;

    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "agreement_tb: no +inputs=FILE");
    if (!$value$plusargs("vcol=%f", vcol))
      $fatal(1, "agreement_tb: no +vcol=LEVEL");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "agreement_tb: cannot open %s", path);

    frames = 0;
    iph = 0.0;
    rst = 1'b1;
    az = 1'b0;
    #(TCLK);
    while ($fscanf(file, "%s %f\n", mode, current) == 2) begin
      if (mode != "pwm" && mode != "direct")
        $fatal(1, "agreement_tb: unknown mode %s", mode);
      iph = current;
      rst = 1'b1;
      az = 1'b1;
      #(NAZ * TCLK);
      az = 1'b0;
      #(KSTRETCH * TCLK);
      rst = 1'b0;
      released = $realtime;

      fork
        wait (edge_out === 1'b1);
        #(FRAME);
      join_any
      disable fork;
      if (edge_out !== 1'b1) begin
        if (mode == "pwm")
          $display("record pwm %g %.9g dark", current, released * 1e-9);
        else
          $display("record direct %g %g dark", current, vcol);
        frames += 1;
        continue;
      end
      period = ($realtime - released) * 1e-9;

      #(EDGE_TO_STROBE - WINDOW);
      sum = 0.0;
      for (int step = 0; step < 100; step++) begin
        #(WINDOW / 100.0);
        sum += icol;
      end

      if (mode == "pwm")
        $display("record pwm %g %.9g %.9g", current, released * 1e-9, released * 1e-9 + period);
      else
        $display("record direct %g %g %.9g", current, vcol, sum / 100.0);
      frames += 1;
    end
    if (!$feof(file))
      $fatal(1, "agreement_tb: unreadable line in %s after %0d frames", path, frames);
    $display("frames = %0d", frames);
    $finish;
  end

endmodule
