// flash4_model_tb: the model converting a sine or a ramp, written as a conversion record.

`timescale 1ns / 1fs

module flash4_model_tb;
  real        vin = 0.0;
  real        vrefp = 0.0;
  real        vrefn = 0.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] d;

  flash4_model dut (
    .vin   (vin),
    .vrefp (vrefp),
    .vrefn (vrefn),
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d)
  );

  string record, kind;
  int    conversions, warm;
  real   fin, amp, mid, vstart, vstop;
  real   period, first_sample;

  // Plusargs, each checked whole
  function automatic string text_plusarg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text == "")
      $fatal(1, "flash4_model_tb: no +%s=", name);
    return text;
  endfunction

  function automatic real real_plusarg(input string name);
    string text, extra;
    real value;
    text = text_plusarg(name);
    if ($sscanf(text, "%f%s", value, extra) != 1 || !(value == value) || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "flash4_model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_plusarg(input string name);
    string text, extra;
    int value;
    text = text_plusarg(name);
    if ($sscanf(text, "%d%s", value, extra) != 1)
      $fatal(1, "flash4_model_tb: +%s=%s is not an integer", name, text);
    return value;
  endfunction

  // Source voltage at time t (ns)
  function automatic real source(input real t);
    real x;
    if (kind == "sine")
      return mid + amp * $sin(2.0 * 3.14159265358979323846 * fin * (t - first_sample) * 1.0e-9);
    x = conversions > 1 ? (t - first_sample) / (period * (conversions - 1)) : 0.0;
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    return vstart + (vstop - vstart) * x;
  endfunction

  initial begin
    int fd;
    real sample_time;

    record = text_plusarg("record");
    kind = text_plusarg("kind");
    conversions = int_plusarg("n");
    warm = 4;
    if ($test$plusargs("warm=")) warm = int_plusarg("warm");
    if (kind == "sine") begin
      fin = real_plusarg("fin");
      amp = real_plusarg("amp");
      mid = real_plusarg("mid");
      if (!(fin > 0.0)) $fatal(1, "flash4_model_tb: +fin=%g is not positive", fin);
    end else if (kind == "ramp") begin
      vstart = real_plusarg("vstart");
      vstop = real_plusarg("vstop");
    end else
      $fatal(1, "flash4_model_tb: +kind=%s is neither sine nor ramp", kind);
    if (conversions < 1) $fatal(1, "flash4_model_tb: +n=%0d is not positive", conversions);

    // Conversion 0 is registered while the encoder is still in reset.
    if (warm < 1) $fatal(1, "flash4_model_tb: +warm=%0d, at least 1 needed", warm);

    wait (dut.loaded);
    period = dut.period;
    vrefp = dut.vrefp_fit;
    vrefn = dut.vrefn_fit;

    // Cycle c starts at the clk rise at (c + 1/2) T
    first_sample = (warm + 0.5) * period + dut.t_sample;

    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "flash4_model_tb: cannot write %s", record);
    $fwrite(fd, "record %s %0d %.10g\n", kind, conversions, dut.fclk);

    // Code of conversion c read half a period after the second clkd rise after it
    for (int n = 0; n < conversions; n++) begin
      #((warm + n + 3.0) * period + dut.t_clkd - $realtime);
      if ($isunknown(d)) $fatal(1, "flash4_model_tb: d = %b at conversion %0d", d, n);
      sample_time = (warm + n + 0.5) * period + dut.t_sample;
      $fwrite(fd, "%0d %.9f %0d\n", n, source(sample_time), d);
    end
    $fwrite(fd, "end\n");
    $fclose(fd);
    $display("flash4_model_tb: %0d conversions (%s) written to %s", conversions, kind, record);
    $finish;
  end

  // Clock
  initial begin
    wait (dut.loaded);
    for (int c = 0; ; c++) begin
      #((c + 0.5) * dut.period - $realtime) clk = 1'b1;
      #((c + 1.0) * dut.period - $realtime) clk = 1'b0;
    end
  end

  // Reset: low through the clkd rises of cycles 0 and 1, released at clkd's fall
  initial begin
    wait (dut.loaded);
    #(2.0 * dut.period + dut.t_clkd);
    rst_n = 1'b1;
  end

  // VIN at the midpoints of the model's tracking steps
  initial begin
    wait (dut.loaded);
    #(dut.TRACK_STEP / 2.0);
    forever begin
      vin = source($realtime);
      #(dut.TRACK_STEP);
    end
  end
endmodule
