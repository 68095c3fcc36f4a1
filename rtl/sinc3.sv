`timescale 1ns / 1ps

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        bs,
    output logic [16:0] word,
    output logic        valid
);

  // a full-scale input gives +2^15, so 17 bits hold every word exactly. The integrators may wrap,
  // because only differences of their values reach the word.
  localparam int Width = 17;

  logic             en_meta, en_sync;
  logic [4:0]       phase;
  logic [1:0]       words_seen;
  logic [Width-1:0] integ1, integ2, integ3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic [Width-1:0] sample, diff1, diff2, diff3;

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // integrators at the modulator clock, bs = 1 adds +1 and bs = 0 adds -1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {integ1, integ2, integ3} <= '0;
    end else if (!en_sync) begin
      {integ1, integ2, integ3} <= '0;
    end else begin
      integ1 <= bs ? integ1 + 1'b1 : integ1 - 1'b1;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // combs at the word rate
  assign sample = integ3;
  assign diff1  = sample - comb1;
  assign diff2  = diff1 - comb2;
  assign diff3  = diff2 - comb3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {phase, words_seen, comb1, comb2, comb3, word, valid} <= '0;
    end else if (!en_sync) begin
      {phase, words_seen, comb1, comb2, comb3, word, valid} <= '0;
    end else begin
      phase <= phase + 1'b1;
      valid <= 1'b0;
      if (phase == 5'd31) begin
        comb1 <= sample;
        comb2 <= diff1;
        comb3 <= diff2;
        word  <= diff3;

        // the first three words still hold the cleared state
        if (words_seen == 2'd3) valid <= 1'b1;
        else words_seen <= words_seen + 1'b1;
      end
    end
  end

endmodule
