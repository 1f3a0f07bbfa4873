// Tutsig incremental decimator

`timescale 1ns / 1ps

module tutsig_decim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               q,
    input  logic               rsti,
    input  logic               frame_valid,
    input  logic signed [15:0] offset_word,
    input  logic signed [15:0] gain_word,
    output logic signed [15:0] res,
    output logic signed [11:0] dout,
    output logic               ovr,
    output logic               valid
);

  localparam logic signed [17:0] DOUT_LIMIT = 18'sd2047;

  // Sum the frame's decisions
  // While rsti is low, q holds decision y_k at edge k + 1 (k = 0..127), so the sums take the 128
  // decisions on the 128 edges after rsti falls and hold them through the first reset clock.
  logic signed [8:0] sum1;  // S1
  logic signed [14:0] sum2;  // S2, the sum of the running S1
  wire signed [1:0] decision = q ? 2'sd1 : -2'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum1 <= '0;
      sum2 <= '0;
    end else if (rsti) begin
      sum1 <= '0;
      sum2 <= '0;
    end else begin
      sum1 <= sum1 + decision;
      sum2 <= sum2 + sum1;
    end
  end

  // RES: 8 (S2 + w S1) with w = 19/8, halves rounded up
  wire signed [17:0] weighted = 18'sd8 * sum2 + 18'sd19 * sum1;
  wire signed [17:0] rounded = weighted + 18'sd2;
  wire signed [15:0] code = 16'(rounded >>> 2);

  // Trim and scale to DOUT
  // 10235 / 2^16 is 2047 / (16384 x 0.8) exactly. The offset word is in 1/16 LSB and the gain word
  // in 2^-14, so the product carries 2^-30 LSB and a half is added before the floor.
  wire signed [30:0] reading = code * 15'sd10235 - (offset_word <<< 12);
  wire signed [16:0] scale = 17'sd16384 + gain_word;
  wire signed [47:0] product = reading * scale;
  wire signed [47:0] product_rounded = product + 48'sd536870912;
  wire signed [17:0] wide = 18'(product_rounded >>> 30);

  // Clamp to full scale
  wire over = wide > DOUT_LIMIT;
  wire under = wide < -DOUT_LIMIT;
  wire signed [11:0] clamped = over ? 12'sd2047 : under ? -12'sd2047 : 12'(wide);

  // Present the frame's result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      res   <= '0;
      dout  <= '0;
      ovr   <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= frame_valid;
      if (frame_valid) begin
        res  <= code;
        dout <= clamped;
        ovr  <= over || under;
      end
    end
  end

endmodule
