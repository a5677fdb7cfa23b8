// enc_tb: flash4_enc against a reference encoder, then flash4_model on the mid-code staircase.

`timescale 1ns / 1fs

module enc_tb;
  localparam real ENC_PERIOD = 4.0;
  localparam int  MAX_VECTORS = 2048;
  localparam int  STAIR_WARM = 4;
  localparam int  STAIR_CONVERSIONS = 64;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("enc_tb: FAIL %s", what);
    end
  endtask

  // Reference: quasi-gray words as tabulated for the encoder
  function automatic logic [3:0] quasi_gray(input int code);
    case (code)
      0:  return 4'b0000;
      1:  return 4'b0001;
      2:  return 4'b0010;
      3:  return 4'b0011;
      4:  return 4'b0110;
      5:  return 4'b0111;
      6:  return 4'b0100;
      7:  return 4'b0101;
      8:  return 4'b1110;
      9:  return 4'b1111;
      10: return 4'b1100;
      11: return 4'b1101;
      12: return 4'b1000;
      13: return 4'b1001;
      14: return 4'b1010;
      default: return 4'b1011;
    endcase
  endfunction

  function automatic int from_quasi_gray(input logic [3:0] word);
    for (int code = 0; code < 16; code++)
      if (quasi_gray(code) == word) return code;
    return -1;
  endfunction

  // Reference: majority of three, then the count of ones if one transition is left,
  // else the code whose word is the OR of the words of every transition left
  function automatic int expected_code(input logic [15:1] word);
    logic [16:0] padded, voted;
    logic [3:0]  ored;
    int ones, transitions;

    padded = {1'b0, word, 1'b1};
    voted[0] = 1'b1;
    voted[16] = 1'b0;
    for (int k = 1; k <= 15; k++)
      voted[k] = (int'(padded[k - 1]) + int'(padded[k]) + int'(padded[k + 1])) >= 2;

    ones = 0;
    for (int k = 1; k <= 15; k++) ones += voted[k];
    transitions = 0;
    ored = 4'b0000;
    for (int k = 0; k <= 15; k++)
      if (voted[k] && !voted[k + 1]) begin
        transitions++;
        ored = ored | quasi_gray(k);
      end
    return transitions == 1 ? ones : from_quasi_gray(ored);
  endfunction

  function automatic logic [15:1] thermometer(input int code);
    logic [15:1] word;
    for (int k = 1; k <= 15; k++) word[k] = k <= code;
    return word;
  endfunction

  // Encoder alone
  logic        enc_clk = 1'b0;
  logic        enc_rst_n = 1'b0;
  logic [15:1] t = '1;
  logic [3:0]  enc_d;

  flash4_enc encoder (
    .clk   (enc_clk),
    .rst_n (enc_rst_n),
    .t     (t),
    .d     (enc_d)
  );

  always #(ENC_PERIOD / 2.0) enc_clk = ~enc_clk;

  logic [15:1] vectors [0:MAX_VECTORS-1];
  int          expected [0:MAX_VECTORS-1];
  int          vector_count = 0;
  int          separators = 0;
  int          previous = 15;

  // A separator code goes in wherever two vectors in a row expect the same code, so
  // that d's not yet having changed one edge early is a real check for every vector.
  task automatic add_vector(input logic [15:1] word);
    int code;
    code = expected_code(word);
    if (code == previous) begin
      vectors[vector_count] = thermometer((code + 8) % 16);
      expected[vector_count] = (code + 8) % 16;
      vector_count++;
      separators++;
    end
    vectors[vector_count] = word;
    expected[vector_count] = code;
    vector_count++;
    previous = code;
  endtask

  task automatic encoder_bench;
    logic [15:1] word;

    // Thermometer codes, single bubbles, double bubbles (adjacent and one apart)
    for (int m = 0; m <= 15; m++) add_vector(thermometer(m));
    for (int m = 0; m <= 15; m++)
      for (int j = 1; j <= 15; j++) begin
        word = thermometer(m);
        word[j] = ~word[j];
        add_vector(word);
      end
    for (int m = 0; m <= 15; m++)
      for (int j = 1; j <= 14; j++) begin
        word = thermometer(m);
        word[j] = ~word[j];
        word[j + 1] = ~word[j + 1];
        add_vector(word);
      end
    for (int m = 0; m <= 15; m++)
      for (int j = 1; j <= 13; j++) begin
        word = thermometer(m);
        word[j] = ~word[j];
        word[j + 2] = ~word[j + 2];
        add_vector(word);
      end

    // Reset, then all ones until d = 15
    repeat (2) @(negedge enc_clk);
    enc_rst_n = 1'b1;
    repeat (3) @(negedge enc_clk);
    check(enc_d === 4'd15, $sformatf("encoder: d = %b before the vectors, 15 expected", enc_d));

    // Vector i is registered at edge i: d must not show it after edge i, must after edge i + 1
    t = vectors[0];
    for (int i = 0; i < vector_count; i++) begin
      @(negedge enc_clk);
      check(enc_d !== 4'(expected[i]),
            $sformatf("encoder: t = %b gave d = %b one edge early", vectors[i], enc_d));
      if (i > 0)
        check(enc_d === 4'(expected[i - 1]),
              $sformatf("encoder: t = %b gave d = %b, %0d expected", vectors[i - 1], enc_d, expected[i - 1]));
      t = i + 1 < vector_count ? vectors[i + 1] : '1;
    end
    @(negedge enc_clk);
    check(enc_d === 4'(expected[vector_count - 1]),
          $sformatf("encoder: t = %b gave d = %b, %0d expected",
                    vectors[vector_count - 1], enc_d, expected[vector_count - 1]));
  endtask

  // Model: mid-code staircase through its own clock
  real        vin = 0.0;
  real        vrefp = 0.0;
  real        vrefn = 0.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] d;

  flash4_model model (
    .vin   (vin),
    .vrefp (vrefp),
    .vrefn (vrefn),
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d)
  );

  task automatic staircase_bench;
    real period, lsb, level;
    int  code;

    wait (model.loaded);
    for (int k = 1; k <= 15; k++)
      if (model.offset[k] != 0.0)
        $fatal(1, "enc_tb: the staircase needs zero offsets; offset %0d is %g", k, model.offset[k]);
    period = model.period;
    vrefp = model.vrefp_fit;
    vrefn = model.vrefn_fit;
    lsb = (vrefp - vrefn) / 16.0;
    vin = vrefn + 0.5 * lsb;

    fork
      // Clock: cycle c starts at the clk rise at (c + 1/2) T
      for (int c = 0; c < STAIR_WARM + STAIR_CONVERSIONS + 3; c++) begin
        #((c + 0.5) * period - $realtime) clk = 1'b1;
        #((c + 1.0) * period - $realtime) clk = 1'b0;
      end

      // Reset through the clkd rises of cycles 0 and 1
      begin
        #(2.0 * period + model.t_clkd - $realtime);
        rst_n = 1'b1;
      end

      // Level k for conversions 4k to 4k + 3, set half a period before the first's sample
      for (int n = 0; n < STAIR_CONVERSIONS; n++) begin
        #((STAIR_WARM + n + 0.5) * period + model.t_sample - period / 2.0 - $realtime);
        vin = vrefn + (n / 4 + 0.5) * lsb;
      end

      // Code of conversion n half a period after the second clkd rise after it
      for (int n = 0; n < STAIR_CONVERSIONS; n++) begin
        #((STAIR_WARM + n + 3.0) * period + model.t_clkd - $realtime);
        level = vrefn + (n / 4 + 0.5) * lsb;
        code = $floor((level - vrefn) / lsb);
        check(d === 4'(code), $sformatf("model: conversion %0d at %.5f V gave d = %b, %0d expected",
                                       n, level, d, code));
      end
    join
  endtask

  initial begin
    fork
      encoder_bench;
      staircase_bench;
    join
    $display("encoder vectors = %0d (%0d separators)", vector_count, separators);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
