`timescale 1ns / 10ps

module sinc3_power_tb;
  localparam real Period = 3906.25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        bs = 1'b0;
  logic [16:0] word;
  logic        valid;
  logic        bits [0:65535];
  int          clocks;
  int          settle;

  sinc3 dut (.clk, .rst_n, .en, .bs, .word, .valid);

  always #(Period / 2) clk = ~clk;

  // bs changes while clk is low, as the modulator's latch drives it
  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle");
    $readmemb("bits.txt", bits, 0, settle + clocks - 1);
    #(Period / 4) rst_n = 1'b1;
    @(negedge clk) en = 1'b1;

    // activity is dumped once the decimator has run past its first words
    for (int k = 0; k < settle + clocks; k++) begin
      @(negedge clk);
      #(Period / 8);
      if (bits[k] === 1'bx) $fatal(1, "bit %0d is missing", k);
      bs = bits[k];
      if (k == settle) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
    end
    $dumpoff;
    $finish;
  end
endmodule
