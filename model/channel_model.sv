`timescale 1ns / 1ps

// Real-number model of the pixel channel for chip simulations. The parameter
// file is named by +model_params=FILE and holds one "name value unit" line
// for each parameter below; the unit must match.
module channel_model (
  input  real  iph,
  input  real  vcol,
  input  logic rst,
  input  logic az,
  output logic \edge ,
  output real  icol,
  output real  vpd
);

  // parameters, SI units
  real cint;            // F, photodiode node with its own parasitics
  real vrst;            // V, reset level
  real vinj;            // V, step of pd at the reset switch's release
  real vref;            // V, comparator reference
  real offset;          // V, comparator trip point against vref
  real td;              // s, comparator delay from the trip point to edge
  real ileak;           // A, leakage out of pd in pwm mode
  real vcol_low;        // V, column level of gain_low and residue_low
  real vcol_high;       // V, column level of gain_high and residue_high
  real gain_low;        // A/A, mirror gain from iph to the column
  real gain_high;
  real residue_low;     // A, column current left by the idle-current sample
  real residue_high;
  real current_dim;     // A, inputs at which the settling was measured
  real current_bright;
  real pulse_dim;       // s, handover pulse on the column after the edge
  real pulse_bright;
  real charge_dim;      // C, charge of that pulse
  real charge_bright;
  real bias;            // A, FVF bias, which joins iph at the mirror's input
  real fast_dim;        // A, fast tail 0.3 us after the pulse, at current_dim
  real tau_fast_dim;    // s, its time constant there
  real slow_dim;        // A, slow tail at the pulse's end
  real slow_bright;
  real tau_slow_dim;    // s
  real tau_slow_bright;

  localparam real STEP = 10e-9;
  localparam real FAST_FROM = 0.3e-6;
  localparam real SETTLED = 1e-13;
  localparam real NS = 1e9;

  logic loaded = 1'b0;
  logic direct = 1'b0;
  real  vstart, vtrip, updated_at, edge_at;

  // parameter file
  localparam int COUNT = 26;

  task automatic entry(input int index, output string name, output string unit);
    case (index)
      0: begin name = "cint"; unit = "F"; end
      1: begin name = "vrst"; unit = "V"; end
      2: begin name = "vinj"; unit = "V"; end
      3: begin name = "vref"; unit = "V"; end
      4: begin name = "offset"; unit = "V"; end
      5: begin name = "td"; unit = "s"; end
      6: begin name = "ileak"; unit = "A"; end
      7: begin name = "vcol_low"; unit = "V"; end
      8: begin name = "vcol_high"; unit = "V"; end
      9: begin name = "gain_low"; unit = "A/A"; end
      10: begin name = "gain_high"; unit = "A/A"; end
      11: begin name = "residue_low"; unit = "A"; end
      12: begin name = "residue_high"; unit = "A"; end
      13: begin name = "current_dim"; unit = "A"; end
      14: begin name = "current_bright"; unit = "A"; end
      15: begin name = "pulse_dim"; unit = "s"; end
      16: begin name = "pulse_bright"; unit = "s"; end
      17: begin name = "charge_dim"; unit = "C"; end
      18: begin name = "charge_bright"; unit = "C"; end
      19: begin name = "bias"; unit = "A"; end
      20: begin name = "fast_dim"; unit = "A"; end
      21: begin name = "tau_fast_dim"; unit = "s"; end
      22: begin name = "slow_dim"; unit = "A"; end
      23: begin name = "slow_bright"; unit = "A"; end
      24: begin name = "tau_slow_dim"; unit = "s"; end
      25: begin name = "tau_slow_bright"; unit = "s"; end
      default: $fatal(1, "channel_model: no parameter %0d", index);
    endcase
  endtask

  task automatic load(input string path);
    real   values[COUNT];
    bit    given[COUNT];
    int    file, fields, found;
    string line, name, unit, known, wanted;
    real   value;

    for (int index = 0; index < COUNT; index++)
      given[index] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "channel_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %s", name, value, unit);
      if (fields != 3)
        $fatal(1, "channel_model: unreadable line in %s: %s", path, line);
      found = -1;
      for (int index = 0; index < COUNT; index++) begin
        entry(index, known, wanted);
        if (known == name)
          found = index;
      end
      if (found < 0)
        $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
      entry(found, known, wanted);
      if (unit != wanted)
        $fatal(1, "channel_model: %s is in %s, %s expected", name, unit, wanted);
      if (given[found])
        $fatal(1, "channel_model: %s given twice", name);
      given[found] = 1'b1;
      values[found] = value;
    end
    $fclose(file);
    for (int index = 0; index < COUNT; index++) begin
      entry(index, known, wanted);
      if (!given[index])
        $fatal(1, "channel_model: %s lacks %s", path, known);
    end

    cint = values[0];
    vrst = values[1];
    vinj = values[2];
    vref = values[3];
    offset = values[4];
    td = values[5];
    ileak = values[6];
    vcol_low = values[7];
    vcol_high = values[8];
    gain_low = values[9];
    gain_high = values[10];
    residue_low = values[11];
    residue_high = values[12];
    current_dim = values[13];
    current_bright = values[14];
    pulse_dim = values[15];
    pulse_bright = values[16];
    charge_dim = values[17];
    charge_bright = values[18];
    bias = values[19];
    fast_dim = values[20];
    tau_fast_dim = values[21];
    slow_dim = values[22];
    slow_bright = values[23];
    tau_slow_dim = values[24];
    tau_slow_bright = values[25];
    if (vcol_high <= vcol_low || current_bright <= current_dim || current_dim <= 0.0)
      $fatal(1, "channel_model: %s gives no span of column level or current", path);
    if (slow_dim <= 0.0 || slow_bright <= 0.0 || tau_fast_dim <= 0.0 || bias <= 0.0)
      $fatal(1, "channel_model: %s gives a tail that does not decay", path);
    vstart = vrst - vinj;
    vtrip = vref + offset;
  endtask

  // linear in the column level, held at the measured ends
  function automatic real by_column(input real at_low, input real at_high);
    real share;
    share = (vcol - vcol_low) / (vcol_high - vcol_low);
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return at_low + share * (at_high - at_low);
  endfunction

  // linear in log(iph), held at the measured inputs
  function automatic real by_current(input real at_dim, input real at_bright);
    real share;
    share = iph > 0.0 ? $ln(iph / current_dim) / $ln(current_bright / current_dim) : 0.0;
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return at_dim + share * (at_bright - at_dim);
  endfunction

  // a power of iph through both measured points
  function automatic real power_of_current(input real at_dim, input real at_bright);
    return $exp(by_current($ln(at_dim), $ln(at_bright)));
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "channel_model: no +model_params=FILE");
    load(path);
    loaded = 1'b1;
  end

  // reset, ramp and mode latch
  // The ramp is solved for its crossing and rescheduled whenever iph moves,
  // so pd costs no events between changes.
  always begin : ramp
    real slope, wait_ns;
    wait (loaded);
    \edge = 1'b0;
    direct = 1'b0;
    vpd = vrst;
    wait (rst === 1'b0);
    updated_at = $realtime;
    vpd = vstart;
    while (rst === 1'b0 && !direct) begin
      slope = (iph + ileak) / cint;
      wait_ns = slope > 0.0 ? (vpd - vtrip) / slope * NS : 1.0e12;
      if (wait_ns < 0.0)
        wait_ns = 0.0;
      fork
        begin #(wait_ns) direct = 1'b1; end
        @(iph or rst);
      join_any
      disable fork;
      vpd -= slope * ($realtime - updated_at) / NS;
      updated_at = $realtime;
    end
    if (direct) begin
      vpd = vtrip;
      fork
        begin #(td * NS) \edge = 1'b1; end
        @(posedge rst);
      join_any
      disable fork;
    end
    wait (rst === 1'b1);
  end

  // column current
  // S4 is open in az. In pwm mode the column carries what the sample leaves. After
  // the edge the handover drives the column with a pulse until x has recovered,
  // then it approaches the mirror's copy of iph with a fast and a slow tail. The
  // fast tail is held for its first 0.3 us, where it was measured, because its
  // time constant at a bright input would blow it up if traced back further.
  always @(posedge \edge ) edge_at = $realtime;

  always begin : column
    real target, since, pulse, tail, fast_since;
    wait (loaded);
    if (az === 1'b1) begin
      icol = 0.0;
      @(az or \edge );
    end else if (\edge !== 1'b1) begin
      icol = by_column(residue_low, residue_high);
      @(az or \edge or vcol);
    end else begin
      // the value at the middle of the coming step stands for the whole step
      #0;
      target = by_column(gain_low, gain_high) * iph + by_column(residue_low, residue_high);
      since = ($realtime - edge_at) / NS + STEP / 2.0;
      pulse = by_current(pulse_dim, pulse_bright);
      if (since < pulse) begin
        icol = target + by_current(charge_dim, charge_bright) / pulse;
        tail = 1.0;
      end else begin
        fast_since = since - pulse - FAST_FROM;
        tail = fast_dim * $exp(-(fast_since > 0.0 ? fast_since : 0.0) *
                               (bias + iph) / ((bias + current_dim) * tau_fast_dim)) +
               power_of_current(slow_dim, slow_bright) *
               $exp(-(since - pulse) / by_current(tau_slow_dim, tau_slow_bright));
        icol = target + tail;
      end
      if (tail < SETTLED && tail > -SETTLED) begin
        icol = target;
        @(az or \edge or vcol or iph);
      end else begin
        fork
          #(STEP * NS);
          @(az or \edge );
        join_any
        disable fork;
      end
    end
  end

endmodule
