// reset_tb: flash4_enc's output in reset, with its inputs moving and partly unknown, and after.

`timescale 1ns / 1ps

module reset_tb;
  localparam real PERIOD = 4.0;
  localparam int  RESET_CYCLES = 12;
  localparam int  RELEASE_CODE = 9;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:1] t;
  logic [3:0]  d;

  flash4_enc encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .t     (t),
    .d     (d)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int unknowns = 0;
  int bit_checks = 0;
  int wrong = 0;

  // Every bit of d: unknown, or known but not the reset value
  task automatic check_bits(input bit in_reset, input string when);
    for (int b = 0; b <= 3; b++) begin
      bit_checks++;
      if ($isunknown(d[b])) begin
        unknowns++;
        if (unknowns + wrong <= 20) $display("reset_tb: d[%0d] = %b %s", b, d[b], when);
      end else if (in_reset && d[b] !== 1'b0) begin
        wrong++;
        if (unknowns + wrong <= 20) $display("reset_tb: d[%0d] = 1 %s", b, when);
      end
    end
  endtask

  // Inputs in reset: random words, every third cycle with random bits unknown
  integer seed = 20261223;

  initial begin
    logic [15:1] mask;

    t = 'x;
    #(PERIOD / 4.0) rst_n = 1'b0;
    for (int c = 0; c < RESET_CYCLES; c++) begin
      @(negedge clk);
      t = $random(seed);
      if (c % 3 == 0) begin
        mask = $random(seed);
        for (int k = 1; k <= 15; k++) if (mask[k]) t[k] = 1'bx;
      end
    end
  end

  // Checks 0.1 ns after every clk edge in reset
  initial begin
    for (int e = 0; e < 2 * RESET_CYCLES; e++) begin
      @(clk);
      #0.1 check_bits(1'b1, $sformatf("in reset, %0d ns", int'($realtime)));
    end

    // Release at a falling edge with a known code in; two rising edges later d must
    // be known and off its reset value. The code itself is enc_tb's to check.
    @(negedge clk);
    t = '0;
    for (int k = 1; k <= RELEASE_CODE; k++) t[k] = 1'b1;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #0.1 check_bits(1'b0, "two edges after release");
    if (d === 4'd0) begin
      wrong++;
      $display("reset_tb: d still 0 two edges after release, thermometer code %0d in", RELEASE_CODE);
    end

    $display("reset_checks = %0d", bit_checks);
    $display("reset_wrong = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
