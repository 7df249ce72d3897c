`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 50.0;
  localparam int  THRESHOLD = 90;
  localparam int  K = 4;
  localparam logic [18:0] FULL = '1;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        frame = 1'b0;
  logic        edge_in = 1'b0;
  logic [18:0] threshold = THRESHOLD;
  logic [18:0] count;
  logic        direct, valid, az, rst_pd;

  int  passed = 0;
  int  failed = 0;
  real fall_time;
  real rst_last_high;
  real az_rise, az_fall, rst_pd_rise, rst_pd_fall;
  bit  first_clock_done = 1'b0;
  bit  first_reset_done = 1'b0;
  bit  unknown_seen = 1'b0;
  bit  control_unknown_seen = 1'b0;

  channel_logic #(.K(K)) dut (
    .clk(clk), .rst(rst), .frame(frame), .\edge (edge_in),
    .threshold(threshold), .count(count), .direct(direct), .valid(valid),
    .az(az), .rst_pd(rst_pd)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    if (first_reset_done && !outputs_known())
      unknown_seen = 1'b1;
    if (first_clock_done && (^{az, rst_pd}) === 1'bx)
      control_unknown_seen = 1'b1;
  end

  always @(posedge az) az_rise = $realtime;
  always @(negedge az) az_fall = $realtime;
  always @(posedge rst_pd) rst_pd_rise = $realtime;
  always @(negedge rst_pd) rst_pd_fall = $realtime;

  // checks
  // A reduction xor is used because $isunknown on a concatenation gave
  // wrong answers in Icarus 13.
  function automatic bit outputs_known();
    return (^{count, direct, valid}) !== 1'bx;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_outputs(input string name, input logic [18:0] want_count,
                               input logic want_direct);
    check(name, count === want_count && direct === want_direct && valid === 1'b1,
          $sformatf("count %0d direct %b valid %b, expected count %0d direct %b valid 1",
                    count, direct, valid, want_count, want_direct));
  endtask

  // stimulus
  // The clock edge at which rst_pd falls, K + 1 clocks after rst is last
  // sampled high, is the time origin of a frame, so an edge te clock periods
  // later is counted as floor(te) + 2.
  task automatic reset_frame(input int clocks, input bit clear_edge = 1'b1);
    @(posedge clk) rst <= 1'b1;
    #1;
    if (clear_edge)
      edge_in = 1'b0;
    repeat (clocks) @(posedge clk);
    rst <= 1'b0;
    rst_last_high = $realtime;
    fall_time = rst_last_high + (K + 1) * PERIOD;
  endtask

  task automatic wait_until(input real clocks);
    real target;
    target = fall_time + clocks * PERIOD;
    if (target > $realtime)
      #(target - $realtime);
  endtask

  task automatic edge_at(input real clocks, input logic level);
    wait_until(clocks);
    edge_in = level;
  endtask

  task automatic strobe_at(input int clocks);
    wait_until(clocks);
    @(posedge clk) frame <= 1'b1;
    @(posedge clk) frame <= 1'b0;
    #1;
  endtask

  function automatic logic [18:0] expected(input real te);
    return 19'($rtoi(te) + 2);
  endfunction

  initial begin
    // reset from power-up
    @(posedge clk);
    #1;
    first_clock_done = 1'b1;
    check("power_up_control_known", (^{az, rst_pd}) !== 1'bx && az === 1'b1 && rst_pd === 1'b1,
          $sformatf("az %b rst_pd %b after the first clock with rst high", az, rst_pd));
    repeat (2) @(posedge clk);
    #1;
    first_reset_done = 1'b1;
    check("reset_known", outputs_known(),
          $sformatf("count %b direct %b valid %b", count, direct, valid));
    check("reset_zero", count === 0 && direct === 0 && valid === 0,
          $sformatf("count %0d direct %b valid %b", count, direct, valid));
    @(posedge clk) rst <= 1'b0;
    rst_last_high = $realtime;
    fall_time = rst_last_high + (K + 1) * PERIOD;
    repeat (K) @(posedge clk);
    #1;
    check("power_up_stretch", az === 1'b0 && rst_pd === 1'b1,
          $sformatf("az %b rst_pd %b %0d clocks after the first reset", az, rst_pd, K));
    @(posedge clk);
    #1;
    check("power_up_release", rst_pd === 1'b0 && rst_pd_fall == fall_time,
          $sformatf("rst_pd %b fell at %0.1f, expected %0.1f", rst_pd, rst_pd_fall, fall_time));

    // first frame straight after power-up
    edge_at(1000.3, 1'b1);
    strobe_at(1100);
    check_outputs("first_frame", expected(1000.3), 1'b0);

    // az follows rst by one register, rst_pd rises with it and falls K clocks later
    reset_frame(200);
    wait_until(0.5);
    check("az_rise", az_rise == rst_last_high - 199 * PERIOD && rst_pd_rise == az_rise,
          $sformatf("az rose at %0.1f, rst_pd at %0.1f, expected both at %0.1f",
                    az_rise, rst_pd_rise, rst_last_high - 199 * PERIOD));
    check("az_width", az_fall - az_rise == 200 * PERIOD,
          $sformatf("az high for %0.1f ns, expected %0.1f", az_fall - az_rise, 200 * PERIOD));
    check("rst_pd_stretch", rst_pd_fall - az_fall == K * PERIOD,
          $sformatf("rst_pd fell %0.1f ns after az, expected %0.1f", rst_pd_fall - az_fall, K * PERIOD));

    // the count starts at rst_pd's fall; an edge while only rst_pd is high is never counted
    edge_at(100.5, 1'b1);
    strobe_at(200);
    check_outputs("count_from_rst_pd_fall", 19'd102, 1'b0);
    reset_frame(200);
    edge_at(-2.5, 1'b1);
    strobe_at(300);
    check_outputs("edge_during_stretch", FULL, 1'b0);

    // one clock of rst still gives K + 1 clocks of rst_pd
    reset_frame(1);
    wait_until(0.5);
    check("short_rst", az_fall - az_rise == PERIOD && rst_pd_fall - rst_pd_rise == (K + 1) * PERIOD,
          $sformatf("az high for %0.1f ns, rst_pd for %0.1f ns", az_fall - az_rise,
                    rst_pd_fall - rst_pd_rise));

    // normal frame
    reset_frame(4);
    edge_at(4567.3, 1'b1);
    check("valid_low_before_strobe", valid === 1'b0, $sformatf("valid %b", valid));
    strobe_at(4600);
    check_outputs("normal_frame", 19'd4569, 1'b0);
    repeat (20) @(posedge clk);
    #1;
    check("valid_holds", valid === 1'b1 && count === 19'd4569,
          $sformatf("valid %b count %0d", valid, count));

    // latency across the clock period
    reset_frame(4);
    edge_at(200.05, 1'b1);
    strobe_at(300);
    check_outputs("latency_early_in_period", 19'd202, 1'b0);
    reset_frame(4);
    edge_at(200.95, 1'b1);
    strobe_at(300);
    check_outputs("latency_late_in_period", 19'd202, 1'b0);

    // direct frame
    reset_frame(4);
    edge_at(40.5, 1'b1);
    strobe_at(300);
    check_outputs("direct_frame", 19'd42, 1'b1);

    // fast edge in the first period after the fall of rst
    reset_frame(4);
    edge_at(0.3, 1'b1);
    strobe_at(50);
    check_outputs("fast_edge", 19'd2, 1'b1);

    // threshold boundary
    reset_frame(4);
    edge_at(THRESHOLD - 3 + 0.5, 1'b1);
    strobe_at(300);
    check_outputs("threshold_minus_one", 19'(THRESHOLD - 1), 1'b1);
    reset_frame(4);
    edge_at(THRESHOLD - 2 + 0.5, 1'b1);
    strobe_at(300);
    check_outputs("threshold_equal", 19'(THRESHOLD), 1'b0);

    // no edge before the strobe, then a later strobe after it
    reset_frame(4);
    strobe_at(300);
    check_outputs("no_edge", FULL, 1'b0);
    edge_at(400.5, 1'b1);
    strobe_at(500);
    check_outputs("edge_after_early_strobe", 19'd402, 1'b0);

    // rst clears the outputs
    reset_frame(4);
    #1;
    check("rst_clears", count === 0 && direct === 0 && valid === 0,
          $sformatf("count %0d direct %b valid %b", count, direct, valid));

    // saturation without an edge
    strobe_at(2 ** 19 + 5);
    check_outputs("saturation_no_edge", FULL, 1'b0);

    // saturation with a late edge, which must not wrap the counter
    reset_frame(4);
    edge_at(2 ** 19 + 3.5, 1'b1);
    strobe_at(2 ** 19 + 10);
    check_outputs("saturation_late_edge", FULL, 1'b0);

    // direct frame then a dim frame with the edge still high after the fall
    reset_frame(4);
    edge_at(30.5, 1'b1);
    strobe_at(100);
    check_outputs("r6_direct_frame", 19'd32, 1'b1);
    reset_frame(2, 1'b0);
    edge_at(3.5, 1'b0);
    edge_at(2000.5, 1'b1);
    strobe_at(2100);
    check_outputs("r6_dim_frame", 19'd2002, 1'b0);

    // edge high through a whole short rst
    reset_frame(2, 1'b0);
    strobe_at(200);
    check_outputs("edge_high_through_rst", FULL, 1'b0);
    edge_at(250.5, 1'b0);
    edge_at(500.5, 1'b1);
    strobe_at(700);
    check_outputs("edge_high_through_rst_then_edge", 19'd502, 1'b0);

    check("outputs_never_unknown", !unknown_seen, "x or z on an output after the first reset");
    check("control_never_unknown", !control_unknown_seen, "x or z on az or rst_pd after the first clock");

    $display("logic_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic_tb failed");
    $finish(0);
  end

endmodule
