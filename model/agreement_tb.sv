`timescale 1ns / 1ps

// Frames of the model at the inputs listed in +inputs=FILE, one "pwm CURRENT"
// or "direct CURRENT VCOL" line each, timed as the channel benches time them:
// az for naz clocks, rst_pd for kstretch clocks more, the column read over
// the window that ends edge_to_strobe after the edge, and an early read over
// the short window that ends edge_to_early after it.
module agreement_tb;

  localparam real TCLK = 50.0;
  localparam int NAZ = 360;
  localparam int KSTRETCH = 4;
  localparam real EDGE_TO_STROBE = 10000.0;
  localparam real WINDOW = 1000.0;
  localparam real EDGE_TO_EARLY = 2000.0;
  localparam real EARLY_WINDOW = 100.0;
  // an edge later than this saturates the logic's count: a dark frame
  localparam real FRAME = (2.0 ** 19 - 3) * TCLK;

  real iph, vcol;
  logic rst, az, edge_out;
  real icol, vpd;

  channel_model dut (.iph(iph), .vcol(vcol), .rst(rst), .az(az), .\edge (edge_out),
                     .icol(icol), .vpd(vpd));

  // mean column current over a window that ends after length ns
  task automatic column_mean(input real length, output real mean);
    real sum;
    sum = 0.0;
    for (int step = 0; step < 100; step++) begin
      #(length / 100.0);
      sum += icol;
    end
    mean = sum / 100.0;
  endtask

  initial begin
    string path, mode, line;
    int file, frames, fields;
    real current, released, period, early, reading, level;

    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "agreement_tb: no +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "agreement_tb: cannot open %s", path);

    frames = 0;
    iph = 0.0;
    vcol = 1.5;
    rst = 1'b1;
    az = 1'b0;
    #(TCLK);
    while ($fgets(line, file) > 0) begin
      fields = $sscanf(line, "%s %f %f", mode, current, level);
      if (!(mode == "pwm" && fields == 2) && !(mode == "direct" && fields == 3))
        $fatal(1, "agreement_tb: unreadable line in %s after %0d frames: %s", path, frames, line);
      iph = current;
      if (mode == "direct")
        vcol = level;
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
        else begin
          $display("record direct %g %g dark", current, vcol);
          $display("early direct %g %g dark", current, vcol);
        end
        frames += 1;
        continue;
      end
      period = ($realtime - released) * 1e-9;

      #(EDGE_TO_EARLY - EARLY_WINDOW);
      column_mean(EARLY_WINDOW, early);
      #(EDGE_TO_STROBE - WINDOW - EDGE_TO_EARLY);
      column_mean(WINDOW, reading);

      if (mode == "pwm") begin
        $display("record pwm %g %.9g %.9g", current, released * 1e-9, released * 1e-9 + period);
      end else begin
        $display("record direct %g %g %.9g", current, vcol, reading);
        $display("early direct %g %g %.9g", current, vcol, early);
      end
      frames += 1;
    end
    $display("frames = %0d", frames);
    $finish;
  end

endmodule
