// Tutsig per-range trim words

`timescale 1ns / 1ps

module tutsig_trim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cfg_we,
    input  logic        [3:0]  cfg_addr,
    input  logic signed [15:0] cfg_wdata,
    input  logic        [2:0]  range_select,
    output logic signed [15:0] offset_word,
    output logic signed [15:0] gain_word
);

  localparam logic signed [15:0] OFFSET_LIMIT = 16'sd6550;  // 20% of 2047 LSB, in 1/16 LSB
  localparam logic signed [15:0] GAIN_LIMIT = 16'sd3277;  // 20% in 2^-14

  // Word 2 G is range G's offset, word 2 G + 1 its gain
  logic [15:0][15:0] words;

  // Saturate a write beyond the word's +-20% to the limit
  wire signed [15:0] limit = cfg_addr[0] ? GAIN_LIMIT : OFFSET_LIMIT;
  wire signed [15:0] saturated = cfg_wdata > limit ? limit : cfg_wdata < -limit ? -limit : cfg_wdata;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) words <= '0;
    else if (cfg_we) words[cfg_addr] <= saturated;
  end

  // Select the range's pair
  assign offset_word = words[{range_select, 1'b0}];
  assign gain_word   = words[{range_select, 1'b1}];

endmodule
