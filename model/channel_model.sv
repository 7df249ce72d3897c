`timescale 1ns / 1ps

// Real-number model of the pixel channel for chip simulations. The parameter
// file is named by +model_params=FILE and holds one "name value unit" line
// for each parameter below; the unit must match.
module channel_model (
  input  real  iph,
  input  logic rst,
  input  logic az,
  output logic \edge ,
  output real  icol,
  output real  vpd
);

  // parameters, SI units
  real cint;      // F, photodiode node with its own parasitics
  real vrst;      // V, reset level
  real vinj;      // V, step of pd at the reset switch's release
  real vref;      // V, comparator reference
  real offset;    // V, comparator trip point against vref
  real td;        // s, comparator delay from the trip point to edge
  real ileak;     // A, leakage out of pd in pwm mode
  real gain;      // A/A, mirror gain from iph to the column
  real residue;   // A, column current left by the idle-current sample
  real tau_col;   // s, column settling after the edge

  localparam real STEP = 50e-9;
  localparam real NS = 1e9;

  logic loaded = 1'b0;
  logic direct = 1'b0;
  real  vstart, vtrip, updated_at;

  // parameter file
  task automatic load(input string path);
    int file, found, fields;
    string line, name, unit;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "channel_model: cannot open %s", path);
    found = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %s", name, value, unit);
      if (fields != 3)
        $fatal(1, "channel_model: unreadable line in %s: %s", path, line);
      if (name == "cint") take(cint, name, unit, "F", value, found, 0);
      else if (name == "vrst") take(vrst, name, unit, "V", value, found, 1);
      else if (name == "vinj") take(vinj, name, unit, "V", value, found, 2);
      else if (name == "vref") take(vref, name, unit, "V", value, found, 3);
      else if (name == "offset") take(offset, name, unit, "V", value, found, 4);
      else if (name == "td") take(td, name, unit, "s", value, found, 5);
      else if (name == "ileak") take(ileak, name, unit, "A", value, found, 6);
      else if (name == "gain") take(gain, name, unit, "A/A", value, found, 7);
      else if (name == "residue") take(residue, name, unit, "A", value, found, 8);
      else if (name == "tau_col") take(tau_col, name, unit, "s", value, found, 9);
      else $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (found != 10'h3ff)
      $fatal(1, "channel_model: %s lacks parameters (found mask %b)", path, found[9:0]);
    vstart = vrst - vinj;
    vtrip = vref + offset;
  endtask

  task automatic take(output real target, input string name, input string unit,
                      input string wanted, input real value, inout int found, input int bit_index);
    if (unit != wanted)
      $fatal(1, "channel_model: %s is in %s, %s expected", name, unit, wanted);
    if (found[bit_index])
      $fatal(1, "channel_model: %s given twice", name);
    found[bit_index] = 1'b1;
    target = value;
  endtask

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
  // S4 is open in az. In pwm mode the column carries what the sample leaves;
  // in direct mode it settles to the mirror's copy of iph.
  always begin : column
    real target;
    wait (loaded);
    if (az === 1'b1)
      target = 0.0;
    else if (\edge === 1'b1)
      target = gain * iph + residue;
    else
      target = residue;
    if (az === 1'b1 || \edge !== 1'b1) begin
      icol = target;
      @(az or \edge );
    end else begin
      icol += (target - icol) * (1.0 - $exp(-STEP / tau_col));
      #(STEP * NS);
    end
  end

endmodule
