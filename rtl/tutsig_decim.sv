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

  // Form RES = 8 (S2 + w S1) with w = 19/8, halves rounded up
  wire signed [17:0] weighted = 18'sd8 * sum2 + 18'sd19 * sum1;
  wire signed [17:0] rounded = weighted + 18'sd2;
  wire signed [15:0] code = 16'(rounded >>> 2);

  // Trim and scale to DOUT, one reading bit a clock
  // DOUT is floor(((code x 10235 - offset x 4096) (16384 + gain) + 2^29) / 2^30), where 10235 / 2^16
  // is 2047 / (16384 x 0.8) exactly, the offset word is in 1/16 LSB and the gain word in 2^-14. The
  // code and words are latched with frame_valid, so a trim write during the 30 steps reaches only the
  // next frame. VALID follows frame_valid by 31 clocks (count 28 of the next frame).
  localparam int STEPS = 30;  // bits of the reading, enough for any 16-bit code and offset word

  logic               busy;
  logic        [ 4:0] step;
  logic signed [15:0] held_code;
  logic signed [28:0] code_line;
  logic signed [15:0] offset_line;
  logic        [ 2:0] carry;
  logic signed [16:0] scale;
  logic signed [16:0] upper;
  logic               half;

  wire done = busy && step == 5'(STEPS);
  wire sign_step = step == 5'(STEPS - 1);

  // Form the reading's next bit
  // 10235 = 2^13 + 2^11 - 2^2 - 1, so bit i of the reading sums code bits i - 13, i - 11, i - 2
  // and i (taps 0, 2, 11 and 13 of the shifted line) less offset bit i - 12, with a carry of -3..1,
  // summed modulo 16.
  wire       offset_bit = step >= 5'd12 && offset_line[0];
  wire [3:0] column = 4'(code_line[0]) + 4'(code_line[2]) - 4'(code_line[11]) - 4'(code_line[13])
                      - 4'(offset_bit) + {carry[2], carry};
  wire       reading_bit = column[0];

  // Add the scale for each set bit
  // The reading's bit 29 weighs -2^29, so the last step subtracts. Each step shifts the product
  // right, so after the last one upper holds bits 46..30 and half bit 29.
  wire signed [17:0] addend = !reading_bit ? 18'sd0 : sign_step ? -18'(scale) : 18'(scale);
  wire signed [17:0] partial = upper + addend;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      step        <= '0;
      held_code   <= '0;
      code_line   <= '0;
      offset_line <= '0;
      carry       <= '0;
      scale       <= '0;
      upper       <= '0;
      half        <= 1'b0;
    end else if (frame_valid) begin
      busy        <= 1'b1;
      step        <= '0;
      held_code   <= code;
      code_line   <= {code, 13'd0};
      offset_line <= offset_word;
      carry       <= '0;
      scale       <= 17'sd16384 + gain_word;
      upper       <= '0;
    end else if (busy && !done) begin
      step      <= step + 5'd1;
      code_line <= code_line >>> 1;
      if (step >= 5'd12) offset_line <= offset_line >>> 1;
      carry <= column[3:1];
      upper <= partial[17:1];
      half  <= partial[0];
    end else begin
      busy <= 1'b0;
    end
  end

  // Round half up and clamp to full scale
  wire signed [17:0] wide = upper + $signed({1'b0, half});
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
      valid <= done;
      if (done) begin
        res  <= held_code;
        dout <= clamped;
        ovr  <= over || under;
      end
    end
  end

endmodule
