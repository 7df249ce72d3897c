`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 50.0;
  localparam real FCLK = 20e6;
  localparam int K = 4;
  localparam int NAZ = 360;
  localparam int THRESHOLD = 90;
  localparam logic [18:0] FULL = '1;
  localparam real EDGE_TO_STROBE = 10000.0;
  localparam real WINDOW = 1000.0;
  localparam real PWM_TOLERANCE = 0.05;
  localparam real DIRECT_TOLERANCE = 0.05;
  localparam real DIRECT_FLOOR = 1e-9;
  localparam real NEVER = 1.0e12;
  localparam real WATCHDOG = 2.0e8;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        frame = 1'b0;
  logic [18:0] threshold = THRESHOLD;
  logic [18:0] count;
  logic        direct, valid, az, rst_pd;
  logic        edge_out;
  real         iph = 0.0;
  real         vcol = 1.5;
  real         icol, vpd;

  channel_logic #(.K(K)) logic_dut (
    .clk(clk), .rst(rst), .frame(frame), .\edge (edge_out),
    .threshold(threshold), .count(count), .direct(direct), .valid(valid),
    .az(az), .rst_pd(rst_pd)
  );

  channel_model model (
    .iph(iph), .vcol(vcol), .rst(rst_pd), .az(az), .\edge (edge_out), .icol(icol), .vpd(vpd)
  );

  always #(PERIOD / 2) clk = ~clk;

  // bench state
  string corner = "unnamed";
  int    checks = 0;
  int    failures = 0;
  int    unknown_outputs = 0;
  int    clocks = 0;
  real   cint, vrst, vinj, vref, offset, td, ileak;
  real   a_pwm, b_pwm, a_dir, b_dir;
  real   az_rise, az_fall, rst_pd_rise, rst_pd_fall, edge_rise;

  always @(posedge az) az_rise = $realtime;
  always @(negedge az) az_fall = $realtime;
  always @(posedge rst_pd) rst_pd_rise = $realtime;
  always @(posedge edge_out) edge_rise = $realtime;

  // rst as the logic samples it
  int  rst_samples = 0;
  real first_sample;
  bit  rst_sampled = 1'b0;

  always @(posedge clk) begin
    if (rst === 1'b1) begin
      if (!rst_sampled) begin
        first_sample = $realtime;
        rst_samples = 0;
      end
      rst_samples++;
    end
    rst_sampled = rst === 1'b1;
  end

  // reset test
  // Every output bit is sampled at each falling clock edge from the second
  // rising edge on, for the whole run. The reduction xor screens the word
  // first because testing each bit on every clock is slow in Icarus.
  always @(posedge clk) clocks++;

  always @(negedge clk) begin
    logic [22:0] outputs;
    outputs = {count, direct, valid, az, rst_pd};
    if (clocks >= 2 && (^outputs) === 1'bx) begin
      for (int i = 0; i < 23; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown_outputs++;
      if (unknown_outputs <= 23)
        $display("FAIL %s unknown_output: count %b direct %b valid %b az %b rst_pd %b at %0t ns",
                 corner, count, direct, valid, az, rst_pd, $realtime);
    end
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "logic_bench: %s did not finish within %0.0f ns", corner, WATCHDOG);
  end

  // parameters
  // The expected counts are taken from the model's own parameters, once it has
  // read its file, so that they share its charge, trip point and delay.
  task automatic load_parameters();
    wait (model.loaded === 1'b1);
    cint = model.cint;
    vrst = model.vrst;
    vinj = model.vinj;
    vref = model.vref;
    offset = model.offset;
    td = model.td;
    ileak = model.ileak;
  endtask

  task automatic load_fit();
    if (!$value$plusargs("a_pwm=%f", a_pwm) || !$value$plusargs("b_pwm=%f", b_pwm) ||
        !$value$plusargs("a_dir=%f", a_dir) || !$value$plusargs("b_dir=%f", b_dir))
      $fatal(1, "logic_bench: +a_pwm, +b_pwm, +a_dir and +b_dir are all needed");
  endtask

  // physics
  function automatic real swing();
    return vrst - vinj - vref - offset;
  endfunction

  function automatic real edge_time(input real current);
    if (current + ileak <= 0.0)
      return NEVER;
    return cint * swing() / (current + ileak) + td;
  endfunction

  function automatic real current_for(input real seconds);
    return cint * swing() / (seconds - td) - ileak;
  endfunction

  function automatic real pwm_reading(input int counted);
    real seconds;
    seconds = (counted - 1.5) / FCLK;
    return (1.0 / seconds - b_pwm) / a_pwm;
  endfunction

  function automatic real direct_reading(input real column);
    return (column - b_dir) / a_dir;
  endfunction

  // checks
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s %s: %s", corner, name, detail);
    end
  endtask

  // frame
  // rst is sampled high on width clocks. The frame's time origin is the
  // clock edge at which rst_pd falls, and the strobe is placed strobe_ns
  // after it. The first frame continues the power-up reset, whose first
  // clock has already passed.
  task automatic run_frame(input string name, input real current, input int width,
                           input real strobe_ns);
    real te, strobe_clocks, fraction, sum, column, reading, bound, wait_ns;
    int  whole, expected, expected_other;
    bit  seen, count_ok;
    string model_edge;

    iph = current;
    if (rst === 1'b1) begin
      repeat (width - rst_samples) @(posedge clk);
    end else begin
      @(posedge clk);
      rst <= 1'b1;
      repeat (width) @(posedge clk);
    end
    rst <= 1'b0;
    @(negedge rst_pd);
    rst_pd_fall = $realtime;

    check({name, ".reset_timing"},
          rst_samples == width && az_rise == first_sample &&
          az_fall == first_sample + width * PERIOD &&
          rst_pd_fall == az_fall + K * PERIOD && rst_pd_rise <= az_rise,
          $sformatf("rst sampled high on %0d clocks from %0.0f ns, az %0.0f to %0.0f ns, rst_pd %0.0f to %0.0f ns",
                    rst_samples, first_sample, az_rise, az_fall, rst_pd_rise, rst_pd_fall));

    // expected outputs
    // An edge within 10 ps of a clock edge may be counted either way, because
    // the model's delays are rounded to the picosecond.
    te = edge_time(current) * FCLK;
    strobe_clocks = strobe_ns / PERIOD;
    if (te < strobe_clocks + 4.0 && te > strobe_clocks - 4.0)
      $fatal(1, "logic_bench: %s strobe at %g clocks is too close to the edge at %g clocks",
             name, strobe_clocks, te);
    seen = te < strobe_clocks;
    whole = seen ? $rtoi(te) : 0;
    fraction = te - whole;
    expected = seen && whole + 2 < FULL ? whole + 2 : FULL;
    expected_other = expected;
    if (seen && fraction < 1e-11 * FCLK && whole + 1 < FULL)
      expected_other = whole + 1;
    else if (seen && fraction > 1.0 - 1e-11 * FCLK && whole + 3 < FULL)
      expected_other = whole + 3;

    // column window before the strobe
    column = 0.0;
    wait_ns = strobe_ns - WINDOW - ($realtime - rst_pd_fall);
    if (wait_ns >= 0.0) begin
      #(wait_ns);
      sum = 0.0;
      for (int step = 0; step < 100; step++) begin
        #(WINDOW / 100.0);
        sum += icol;
      end
      column = sum / 100.0;
    end else begin
      #(strobe_ns - ($realtime - rst_pd_fall));
    end

    @(posedge clk) frame <= 1'b1;
    @(posedge clk) frame <= 1'b0;
    #1;

    count_ok = count === 19'(expected) || count === 19'(expected_other);
    if (seen)
      model_edge = $sformatf("the model's edge at %0.3f clocks", (edge_rise - rst_pd_fall) / PERIOD);
    else
      model_edge = "no edge expected before the strobe";
    check({name, ".count"}, count_ok,
          $sformatf("count %0d, expected %0d (edge %0.3f clocks after rst_pd falls, %s)",
                    count, expected, te, model_edge));
    check({name, ".direct"}, direct === (seen && expected < threshold),
          $sformatf("direct %b, expected %b (count %0d, threshold %0d)",
                    direct, seen && expected < threshold, count, threshold));
    check({name, ".valid"}, valid === 1'b1, $sformatf("valid %b", valid));

    // reading
    // The presented outputs choose the mode, as the readout would.
    if (seen && expected < FULL) begin
      if (direct === 1'b1) begin
        reading = direct_reading(column);
        bound = DIRECT_TOLERANCE * current > DIRECT_FLOOR ? DIRECT_TOLERANCE * current : DIRECT_FLOOR;
        check({name, ".reading"}, reading - current <= bound && current - reading <= bound,
              $sformatf("direct reading %0.4g A from icol %0.4g A, input %0.4g A, bound %0.3g A",
                        reading, column, current, bound));
      end else if (direct === 1'b0 && count > 2 && count < FULL) begin
        reading = pwm_reading(count);
        bound = (PWM_TOLERANCE + 0.5 / (count - 1.5)) * current;
        check({name, ".reading"}, reading - current <= bound && current - reading <= bound,
              $sformatf("pwm reading %0.4g A from %0d counts, input %0.4g A, error %0.2f %%, bound %0.2f %%",
                        reading, count, current, 100.0 * (reading - current) / current,
                        100.0 * bound / current));
      end else begin
        check({name, ".reading"}, 1'b0,
              $sformatf("no reading from count %0d direct %b, input %0.4g A", count, direct, current));
      end
    end
  endtask

  // frame strobed after its edge
  task automatic settled_frame(input string name, input real current);
    real te_ns;
    te_ns = edge_time(current) * 1e9;
    run_frame(name, current, NAZ, (te_ns < 0.0 ? 0.0 : te_ns) + EDGE_TO_STROBE);
  endtask

  initial begin
    real near, beyond;

    void'($value$plusargs("corner=%s", corner));
    load_parameters();
    load_fit();

    // power-up
    @(posedge clk);
    #1;
    check("power_up", az === 1'b1 && rst_pd === 1'b1,
          $sformatf("az %b rst_pd %b one clock after power-up with rst high", az, rst_pd));

    // pwm, handover and direct
    settled_frame("dim_1n", 1e-9);
    settled_frame("dim_3n", 3e-9);
    settled_frame("handover_8n", 8e-9);
    settled_frame("handover_12n", 12e-9);
    settled_frame("handover_20n", 20e-9);
    settled_frame("handover_30n", 30e-9);
    settled_frame("bright_1u", 1e-6);
    settled_frame("bright_10u", 10e-6);

    // The model keeps no analog state from one frame to the next, so this frame tests
    // the counter's restart after a bright frame at the minimum rst width, and not what
    // the bright frame leaves in the channel (the channel bench runs that on transistors).
    settled_frame("counter_restart_after_bright", 1e-9);

    // strobe before any edge
    run_frame("early_strobe", 1e-9, NAZ, 20 * PERIOD);

    // saturation
    // The counter must hold at 2^19 - 1. One that wraps to zero after 2^19 - 1
    // instead reads the second frame's edge, 20000 clocks after the counter is
    // full, as a short count (20002, direct low). The dark frame cannot show it,
    // because a strobe with no edge presents 2^19 - 1 whatever the counter holds.
    beyond = (2.0 ** 19 + 20000.5) / FCLK;
    run_frame("saturated_dark", 0.0, NAZ, (2.0 ** 19 + 1000) * PERIOD);
    run_frame("saturated_late_edge", current_for(beyond), NAZ, (2.0 ** 19 + 40000) * PERIOD);

    // threshold pin
    // The edge is placed mid-clock so that the frame counts exactly THRESHOLD.
    near = current_for((THRESHOLD - 1.5) / FCLK);
    threshold = THRESHOLD;
    settled_frame("threshold_equal", near);
    threshold = THRESHOLD + 1;
    settled_frame("threshold_above", near);
    threshold = THRESHOLD - 1;
    settled_frame("threshold_below", near);
    threshold = THRESHOLD;

    repeat (2) @(posedge clk);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
