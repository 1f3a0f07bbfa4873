// Tutsig logic top

`timescale 1ns / 1ps

module tutsig_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 2:0] g,
    input  logic        test,
    input  logic        q,
    input  logic        cfg_we,
    input  logic [ 3:0] cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic        rsti,
    output logic        az,
    output logic        clr,
    output logic        park,
    output logic [ 7:0] gsel,
    output logic        tsel,
    output logic [11:0] dout,
    output logic        valid,
    output logic        ovr,
    output logic [15:0] res,
    output logic        bs
);

  // Release the decimator and trim synchronously
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  wire logic_rst_n = reset_sync[1];

  // Frame control
  logic       frame_valid;
  logic [2:0] frame_range;

  tutsig_ctrl control (
      .clk,
      .rst_n,
      .g,
      .test,
      .q,
      .rsti,
      .az,
      .clr,
      .park,
      .gsel,
      .tsel,
      .valid(frame_valid),
      .gout (frame_range),
      .tout (),
      .bs
  );

  // Trim words of the frame's own range
  logic signed [15:0] offset_word, gain_word;

  tutsig_trim trim (
      .clk,
      .rst_n(logic_rst_n),
      .cfg_we,
      .cfg_addr,
      .cfg_wdata(cfg_wdata),
      .range_select(frame_range),
      .offset_word,
      .gain_word
  );

  // Decode
  tutsig_decim decimator (
      .clk,
      .rst_n(logic_rst_n),
      .q,
      .rsti,
      .frame_valid,
      .offset_word,
      .gain_word,
      .res(res),
      .dout(dout),
      .ovr,
      .valid
  );

endmodule
