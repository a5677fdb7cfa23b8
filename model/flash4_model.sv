// flash4_model: real-number model of the hadal-flash converter.
//
// The sampling node tracks VIN through the input network's time constant and is
// held at the sampling instant. Each of the 15 comparators amplifies the held input
// less its threshold through the preamp's gain and first-order settling; at the start
// of lat its latch resolves the result or, below the latch's resolution, keeps its
// last decision. The decisions go to the product encoder, flash4_enc, on clkd.
// Parameters are read at time 0 from the file named by +params=FILE.

`timescale 1ns / 1fs

module flash4_model (
  input  real        vin,
  input  real        vrefp,
  input  real        vrefn,
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] d
);
  localparam real TRACK_STEP = 0.005;   // ns
  localparam int  MAX_TRACK  = 64;
  localparam int  SCALARS    = 11;

  // Parameters, times in ns
  real fclk, period, vrefp_fit, vrefn_fit;
  real t_sample, alpha, gain_dc, tau_pre, t_cmp, latch_res, t_decide, t_clkd;
  real tap [1:15];
  real offset [1:15];
  real track_level [0:MAX_TRACK-1];
  real track_tau [0:MAX_TRACK-1];
  int  track_count = 0;
  bit  loaded = 1'b0;

  function automatic string scalar_name(input int index);
    case (index)
      0:  return "fclk";
      1:  return "vrefp";
      2:  return "vrefn";
      3:  return "t_sample";
      4:  return "alpha";
      5:  return "gain_dc";
      6:  return "tau_pre";
      7:  return "t_cmp";
      8:  return "latch_res";
      9:  return "t_decide";
      10: return "t_clkd";
      default: return "";
    endcase
  endfunction

  function automatic int scalar_index(input string key);
    for (int i = 0; i < SCALARS; i++)
      if (key == scalar_name(i)) return i;
    return -1;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  // Parameter file
  task automatic load_params(input string path);
    int  fd, line_number, count, k, index;
    string line, key, extra;
    real value, level;
    real scalar [0:SCALARS-1];
    int  scalar_seen [0:SCALARS-1];
    int  tap_seen [1:15];
    int  offset_seen [1:15];

    for (int i = 0; i < SCALARS; i++) scalar_seen[i] = 0;
    for (int i = 1; i <= 15; i++) begin
      tap_seen[i] = 0;
      offset_seen[i] = 0;
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "flash4_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == "\n" || line[i] == "\015") begin
          line = line.substr(0, i - 1);
          break;
        end
      key = "";
      extra = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key == "") continue;

      if (key == "tap" || key == "offset") begin
        count = $sscanf(line, "%s %d %f %s", key, k, value, extra);
        if (count != 3 || k < 1 || k > 15 || !finite(value))
          $fatal(1, "flash4_model: %s line %0d: garbled item '%s'", path, line_number, line);
        if (key == "tap") begin
          if (tap_seen[k] > 0)
            $fatal(1, "flash4_model: %s line %0d: repeated item 'tap %0d'", path, line_number, k);
          tap_seen[k] = 1;
          tap[k] = value;
        end else begin
          if (offset_seen[k] > 0)
            $fatal(1, "flash4_model: %s line %0d: repeated item 'offset %0d'", path, line_number, k);
          offset_seen[k] = 1;
          offset[k] = value;
        end
      end else if (key == "track") begin
        count = $sscanf(line, "%s %f %f %s", key, level, value, extra);
        if (count != 3 || !finite(level) || !finite(value) || value <= 0.0)
          $fatal(1, "flash4_model: %s line %0d: garbled item '%s'", path, line_number, line);
        if (track_count == MAX_TRACK)
          $fatal(1, "flash4_model: %s line %0d: more than %0d track items", path, line_number, MAX_TRACK);
        for (int i = 0; i < track_count; i++)
          if (track_level[i] == level)
            $fatal(1, "flash4_model: %s line %0d: repeated item 'track %g'", path, line_number, level);
        track_level[track_count] = level;
        track_tau[track_count] = value * 1.0e9;
        track_count++;
      end else begin
        index = scalar_index(key);
        if (index < 0)
          $fatal(1, "flash4_model: %s line %0d: unknown item '%s'", path, line_number, key);
        count = $sscanf(line, "%s %f %s", key, value, extra);
        if (count != 2 || !finite(value))
          $fatal(1, "flash4_model: %s line %0d: garbled item '%s'", path, line_number, line);
        if (scalar_seen[index] > 0)
          $fatal(1, "flash4_model: %s line %0d: repeated item '%s'", path, line_number, key);
        scalar_seen[index] = 1;
        scalar[index] = value;
      end
    end
    $fclose(fd);

    // Every item once
    for (int i = 0; i < SCALARS; i++)
      if (scalar_seen[i] == 0) $fatal(1, "flash4_model: %s: missing item '%s'", path, scalar_name(i));
    for (int i = 1; i <= 15; i++) begin
      if (tap_seen[i] == 0) $fatal(1, "flash4_model: %s: missing item 'tap %0d'", path, i);
      if (offset_seen[i] == 0) $fatal(1, "flash4_model: %s: missing item 'offset %0d'", path, i);
    end
    if (track_count < 2)
      $fatal(1, "flash4_model: %s: %0d track items, two or more needed", path, track_count);

    fclk      = scalar[0];
    vrefp_fit = scalar[1];
    vrefn_fit = scalar[2];
    t_sample  = scalar[3] * 1.0e9;
    alpha     = scalar[4];
    gain_dc   = scalar[5];
    tau_pre   = scalar[6] * 1.0e9;
    t_cmp     = scalar[7] * 1.0e9;
    latch_res = scalar[8];
    t_decide  = scalar[9] * 1.0e9;
    t_clkd    = scalar[10] * 1.0e9;

    // Values in range
    if (!(fclk > 0.0)) $fatal(1, "flash4_model: %s: fclk %g is not positive", path, fclk);
    period = 1.0e9 / fclk;
    if (!(vrefp_fit > vrefn_fit))
      $fatal(1, "flash4_model: %s: vrefp %g is not above vrefn %g", path, vrefp_fit, vrefn_fit);
    if (!(alpha > 0.0)) $fatal(1, "flash4_model: %s: alpha %g is not positive", path, alpha);
    if (!(gain_dc > 0.0)) $fatal(1, "flash4_model: %s: gain_dc %g is not positive", path, gain_dc);
    if (!(tau_pre > 0.0)) $fatal(1, "flash4_model: %s: tau_pre %g is not positive", path, scalar[6]);
    if (latch_res < 0.0) $fatal(1, "flash4_model: %s: latch_res %g is negative", path, latch_res);
    if (t_sample < 0.0 || t_sample >= period)
      $fatal(1, "flash4_model: %s: t_sample %g outside one clock period", path, scalar[3]);
    if (t_cmp <= 0.0 || t_cmp >= period)
      $fatal(1, "flash4_model: %s: t_cmp %g outside one clock period", path, scalar[7]);
    if (t_decide < 0.0 || t_decide >= period)
      $fatal(1, "flash4_model: %s: t_decide %g outside one clock period", path, scalar[9]);
    if (t_clkd < 0.0 || t_clkd >= period)
      $fatal(1, "flash4_model: %s: t_clkd %g outside one clock period", path, scalar[10]);

    // A decision must settle after the clkd rise that starts its own cycle and before
    // the one that registers it, or the stated latency would not hold.
    if (t_sample + t_cmp + t_decide <= t_clkd || t_sample + t_cmp + t_decide >= period + t_clkd)
      $fatal(1, "flash4_model: %s: q valid %g s after the clk rise, not between clkd rises at %g and %g s",
             path, (t_sample + t_cmp + t_decide) * 1.0e-9, t_clkd * 1.0e-9, (period + t_clkd) * 1.0e-9);

    // Track table by VIN
    for (int i = 1; i < track_count; i++)
      for (int j = i; j > 0 && track_level[j - 1] > track_level[j]; j--) begin
        level = track_level[j];
        track_level[j] = track_level[j - 1];
        track_level[j - 1] = level;
        value = track_tau[j];
        track_tau[j] = track_tau[j - 1];
        track_tau[j - 1] = value;
      end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "flash4_model: no +params=FILE");
    load_params(path);
    loaded = 1'b1;
  end

  // tau(VIN): linear between track items, flat outside
  function automatic real tau(input real v);
    if (v <= track_level[0]) return track_tau[0];
    for (int i = 1; i < track_count; i++)
      if (v < track_level[i])
        return track_tau[i - 1] + (track_tau[i] - track_tau[i - 1])
               * (v - track_level[i - 1]) / (track_level[i] - track_level[i - 1]);
    return track_tau[track_count - 1];
  endfunction

  // Track: dv/dt = (vin - v) / tau(vin), exact over each 5 ps step with VIN held.
  // In the circuit each C+ restarts from its own tap every cycle; that never flips a
  // decision (what tracking costs is its VIN-dependent delay), so one common node
  // stands for all 15.
  real node, node_time;

  initial begin
    wait (loaded);
    node = vin;
    node_time = $realtime;
    forever begin
      #(TRACK_STEP);
      node = node + (vin - node) * (1.0 - $exp(-TRACK_STEP / tau(vin)));
      node_time = $realtime;
    end
  end

  // Sample: the node at t_sample after the clk rise, carried on from the last step
  real  held;
  event sampled;

  always @(posedge clk) begin
    #(t_sample);
    held = node + (vin - node) * (1.0 - $exp(-($realtime - node_time) / tau(vin)));
    -> sampled;
  end

  // Thresholds: the fitted taps follow the reference ports in proportion (a
  // resistive ladder), so they are the file's taps at the file's references.
  real ladder_tap [1:15];
  real threshold [1:15];

  always @(sampled) begin
    if (!(vrefp > vrefn)) $fatal(1, "flash4_model: vrefp %g is not above vrefn %g", vrefp, vrefn);
    for (int k = 1; k <= 15; k++) begin
      ladder_tap[k] = vrefn + (tap[k] - vrefn_fit) * (vrefp - vrefn) / (vrefp_fit - vrefn_fit);
      threshold[k] = ladder_tap[k] + offset[k];
    end
  end

  // Preamp: first-order settling over t_cmp, read at the start of lat
  real  v_pre [1:15];
  event lat;

  always @(sampled) begin
    #(t_cmp);
    for (int k = 1; k <= 15; k++)
      v_pre[k] = alpha * gain_dc * (1.0 - $exp(-t_cmp / tau_pre)) * (held - threshold[k]);
    -> lat;
  end

  // Latch: resolves at or above latch_res, else keeps its last decision.
  // The SR latches start resolved to q = 0.
  logic [15:1] q = '0;
  logic [15:1] decision;

  always @(lat) begin
    decision = q;
    for (int k = 1; k <= 15; k++)
      if (v_pre[k] >= latch_res || v_pre[k] <= -latch_res) decision[k] = v_pre[k] > 0.0;
    #(t_decide);
    q = decision;
  end

  // Encoder on clkd
  logic clkd = 1'b0;

  always @(clk) clkd <= #(t_clkd) clk;

  flash4_enc encoder (
    .clk   (clkd),
    .rst_n (rst_n),
    .t     (q),
    .d     (d)
  );
endmodule
