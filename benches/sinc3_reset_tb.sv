`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam real Period = 3906.25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        bs = 1'b0;
  logic [16:0] word;
  logic        valid;
  int          unknown_outputs = 0;
  int          samples = 0;
  int          valid_words = 0;
  logic        checking = 1'b0;

  sinc3 dut (.*);

  always #(Period / 2) clk = ~clk;

  // every change of an output after reset is checked, beside one sample a clock
  always @(word or valid) begin
    if (checking && $isunknown(word)) unknown_outputs++;
    if (checking && $isunknown(valid)) unknown_outputs++;
  end

  always @(negedge clk) begin
    if (checking) begin
      samples++;
      if ($isunknown(word)) unknown_outputs++;
      if ($isunknown(valid)) unknown_outputs++;
      if (valid === 1'b1) valid_words++;
    end
  end

  // bs from a fixed-seed lfsr, changed while clk is low
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs   <= lfsr[0];
  end

  initial begin
    #(Period / 4) checking = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    repeat (40) @(negedge clk);
    en = 1'b1;
    repeat (10 * 32) @(negedge clk);

    en = 1'b0;
    repeat (64) @(negedge clk);
    en = 1'b1;
    repeat (6 * 32) @(negedge clk);

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (6 * 32) @(negedge clk);

    // a run with few valid words has not exercised the outputs
    if (valid_words < 8) begin
      $display("sinc3_reset_tb: only %0d valid words", valid_words);
      $fatal(1);
    end
    $display("samples = %0d", samples);
    $display("valid_words = %0d", valid_words);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
