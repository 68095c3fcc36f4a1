`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam real Period = 3906.25;
  localparam real SampleStep = 10.0;
  localparam real CheckStart = 2.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        bs = 1'b0;
  logic [16:0] word;
  logic        valid;
  int          unknown_outputs = 0;
  int          outputs_in_reset = 0;
  int          samples = 0;
  int          reset_samples = 0;
  int          valid_words = 0;
  logic        checking = 1'b0;
  logic        done = 1'b0;

  sinc3 dut (.*);

  always #(Period / 2) clk = ~clk;

  task automatic check_outputs();
    if ($isunknown(word)) unknown_outputs++;
    if ($isunknown(valid)) unknown_outputs++;
    if (rst_n === 1'b0) begin
      reset_samples++;
      if (word !== '0) outputs_in_reset++;
      if (valid !== 1'b0) outputs_in_reset++;
    end
  endtask

  // rst_n falls before the first clk edge, so only an asynchronous reset clears the outputs in time
  initial #1 rst_n = 1'b0;

  // a fixed step from the start of checking, which clk edges never meet, beside every change of an output
  initial begin
    #(CheckStart) checking = 1'b1;
    while (!done) begin
      samples++;
      check_outputs();
      #(SampleStep);
    end
  end

  always @(word or valid) if (checking) check_outputs();

  always @(negedge clk) if (checking && valid === 1'b1) valid_words++;

  // bs from a fixed-seed lfsr, changed while clk is low
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs   <= lfsr[0];
  end

  initial begin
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
    done = 1'b1;

    // a run with few valid words has not exercised the outputs, and one that never sampled the reset checked none
    if (valid_words < 8 || reset_samples < 1000) begin
      $display("sinc3_reset_tb: only %0d valid words and %0d samples in reset", valid_words, reset_samples);
      $fatal(1);
    end
    $display("samples = %0d", samples);
    $display("reset_samples = %0d", reset_samples);
    $display("valid_words = %0d", valid_words);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("outputs_in_reset = %0d", outputs_in_reset);
    $finish;
  end

endmodule
