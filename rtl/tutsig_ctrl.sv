// Tutsig conversion control

`timescale 1ns / 1ps

module tutsig_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] g,
    input  logic       test,
    input  logic       q,
    output logic       rsti,
    output logic       az,
    output logic       clr,
    output logic       park,
    output logic [7:0] gsel,
    output logic       tsel,
    output logic       valid,
    output logic [2:0] gout,
    output logic       tout,
    output logic       bs
);

  // Frame of 128 conversion clocks (count 0..127) and 4 reset clocks (count 128..131)
  localparam int unsigned NCONV = 128;  // conversion clocks, each ends in one decision
  localparam int unsigned NRST = 4;  // reset clocks
  localparam int unsigned NFRAME = NCONV + NRST;

  // Reset synchroniser, asynchronous assert and synchronous release
  // From reset the modulator is held in its reset state (rsti, az, park high) until the first frame
  // boundary. It comes five clocks after the release, once the synchronisers hold the pins' G and
  // TEST, so the first frame already converts with them.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  wire rst_i = ~rst_sync[1];

  // Synchronise G and TEST
  // Each asynchronous bit passes two flip-flops, and a third stage compares successive samples. A new
  // value is accepted only when two samples agree, so a word that changes near a boundary is never
  // taken half-changed (one bit resolved, another not yet).
  logic [3:0] cfg_s1, cfg_s2, cfg_s3, cfg_ok;
  always_ff @(posedge clk or posedge rst_i) begin
    if (rst_i) begin
      cfg_s1 <= 4'b0;
      cfg_s2 <= 4'b0;
      cfg_s3 <= 4'b0;
      cfg_ok <= 4'b0;
    end else begin
      cfg_s1 <= {test, g};
      cfg_s2 <= cfg_s1;
      cfg_s3 <= cfg_s2;
      if (cfg_s2 == cfg_s3) cfg_ok <= cfg_s2;  // two successive samples agree
    end
  end

  // Sequence the frame
  // Every output is a register, so nothing glitches into the analog switches. Each must settle within
  // about 45 ns of its edge.
  //   rsti  count 128..131  C1 shorted (OTA1 a follower)
  //   az    count 128..130  amp2 and the quantizer's gain stage autozero, released one clock before
  //                         rsti so their release steps settle before the frame starts
  //   clr   count 128       amp2 shorts C2 and holds X off V1 for the first autozero clock, so it
  //                         recovers from a saturated V2 (an overranged frame) within the autozero
  // gsel (one-hot range) and tsel (test mode) change only at edge 128, from values sampled at that
  // frame boundary, so the next frame converts with them. valid is high for one clock at count 128
  // after each whole frame, and gout and tout carry the range and mode that frame was converted with.
  // bs is the raw bitstream (q sampled each clock) in test mode and 0 otherwise.
  logic [7:0] count;
  wire  [7:0] count_next = (count == NFRAME - 1) ? 8'd0 : count + 8'd1;
  wire        boundary = (count_next == NCONV);  // the next edge starts the reset clocks
  logic       started;  // the first frame boundary since reset has passed
  logic       converted;  // a whole frame has been converted since reset
  logic [3:0] cfg_frame;  // {test, g} of the frame being converted

  always_ff @(posedge clk or posedge rst_i) begin
    if (rst_i) begin
      count     <= 8'(NCONV - 5);
      started   <= 1'b0;
      rsti      <= 1'b1;
      az        <= 1'b1;
      clr       <= 1'b0;
      gsel      <= 8'b0000_0001;
      tsel      <= 1'b0;
      cfg_frame <= 4'b0;
      converted <= 1'b0;
      valid     <= 1'b0;
      gout      <= 3'b0;
      tout      <= 1'b0;
      bs        <= 1'b0;
    end else begin
      count <= count_next;
      rsti  <= !started || (count_next >= NCONV);
      az    <= !started || (count_next >= NCONV) && (count_next <= NFRAME - 2);
      clr   <= (count_next == NCONV);
      if (boundary) started <= 1'b1;
      valid <= boundary && converted;
      if (boundary) begin
        gout      <= cfg_frame[2:0];
        tout      <= cfg_frame[3];
        cfg_frame <= cfg_ok;
        gsel      <= 8'b1 << cfg_ok[2:0];
        tsel      <= cfg_ok[3];
      end
      if (count_next == 0) converted <= 1'b1;
      bs <= tsel & q;
    end
  end

  // Park on the falling edge, from the count of the clock in progress
  // park is high from 127.5 to 131.5, and the DACs park and the quantizer presets y = -1 while it is.
  // The quantizer's flip-flops sample it 3-7 ns after CLK rises and must see count n's value at edge
  // n+1, so the DACs park from edge 128 + tau to edge 0 + tau, the decision is the preset from edge
  // 129 + tau to edge 1 + tau, and the frame's first decision is always the same. The quantizer closes
  // its autozero switches on az and its own retimed park (128 + tau to 131 plus this logic's delay),
  // while amp2 takes az as it is.
  always_ff @(negedge clk or posedge rst_i) begin
    if (rst_i) park <= 1'b1;
    else park <= !started || (count >= NCONV - 1) && (count <= NFRAME - 2);
  end

endmodule
