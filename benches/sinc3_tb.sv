`timescale 1ns / 1ps

module sinc3_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        bs = 1'b0;
  logic [16:0] word;
  logic        valid;

  sinc3 dut (.*);

  // inputs change while clk is low and the outputs are written one time unit after each rising edge
  initial begin
    string stimulus_path, trace_path;
    int    stimulus, trace, cycles, fields;
    logic  next_rst_n, next_en, next_bs;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus= file");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace= file");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);

    if ($fscanf(stimulus, "%d\n", cycles) != 1 || cycles < 1) $fatal(1, "no clock count in %s", stimulus_path);

    for (int n = 0; n < cycles; n++) begin
      fields = $fscanf(stimulus, "%b %b %b\n", next_rst_n, next_en, next_bs);
      if (fields != 3) $fatal(1, "stimulus line %0d is garbled", n + 2);
      rst_n = next_rst_n;
      en    = next_en;
      bs    = next_bs;
      #5 clk = 1'b1;
      #1 $fwrite(trace, "%b %05x\n", valid, word);
      #4 clk = 1'b0;
    end

    $fclose(trace);
    $fclose(stimulus);
    $display("clocks = %0d", cycles);
    $finish;
  end

endmodule
