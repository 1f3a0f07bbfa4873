// Model frame testbench

`timescale 1ns / 1fs

`include "model_parameters.svh"

module tb_model_frames;
  localparam real LEAD = 0.2;  // ns before edges 0 and 128, where the residue is read

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [2:0] g = 3'd0;
  logic rsti, az, clr, park, tsel, valid, tout, bs, q;
  logic [7:0] gsel;
  logic [2:0] gout;
  real vin = 0.9, vcm = 0.9, vrefp = 1.4, vrefn = 0.4;
  real v1, v2;

  tutsig_ctrl ctrl (.*);
  tutsig_model #(`TUTSIG_MODEL_PARAMETERS) model (.*);

  always #50 clk = ~clk;

  // Frame list, one line a frame as "G TEST VIN" (VIN in V at the pin)
  integer frames = 0, file, status, out, m, k;
  integer frame_g[0:4095], frame_test[0:4095];
  real frame_vin[0:4095];
  string list_name, out_name;
  real v1_start, v2_start, span_start, t_start;
  logic [127:0] bits;

  initial begin
    if (!$value$plusargs("frames=%s", list_name)) $fatal(1, "no +frames=FILE");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out=FILE");
    file = $fopen(list_name, "r");
    if (file == 0) $fatal(1, "cannot read %s", list_name);
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %f\n", frame_g[frames], frame_test[frames], frame_vin[frames]);
      if (status == 3) frames++;
      else if (status != -1) $fatal(1, "%s: line %0d is not 'G TEST VIN'", list_name, frames + 1);
    end
    $fclose(file);
    if (frames == 0) $fatal(1, "%s holds no frame", list_name);
    out = $fopen(out_name, "w");

    // Set the first frame's pins and release reset at 120 ns
    g = frame_g[0];
    test = frame_test[0];
    vin = frame_vin[0];
    #120 rst_n = 1'b1;

    for (m = 0; m < frames; m++) begin
      // Read the state before edge 0, two edges after count 130
      do @(posedge clk); while (ctrl.count != 8'd130);
      #(100.0 - LEAD);
      model.observe();
      v1_start = v1;
      v2_start = v2;
      span_start = model.span_area;
      t_start = model.t_now;

      // Sample Q after each of edges 0..127
      for (k = 0; k < 128; k++) begin
        @(posedge clk);
        #1;
        if (k == 0 && rsti !== 1'b0) $fatal(1, "frame %0d: the loop is still in reset at edge 0", m);
        #(49);
        bits[127-k] = q;

        // Set the next frame's pins well before the boundary's synchronisers
        if (k == 100 && m + 1 < frames) begin
          g = frame_g[m+1];
          test = frame_test[m+1];
        end
      end
      #(50.0 - LEAD);
      model.observe();
      $fwrite(out, "frame %0d g %0d test %0d vin %.12e bits %b v1_start %.12e v2_start %.12e v1_end %.12e v2_end %.12e span %.12e\n",
              m, gsel_index(gsel), tsel, vin, bits, v1_start, v2_start, v1, v2,
              (model.span_area - span_start) / (model.t_now - t_start));

      // Set the next frame's input during the reset clocks
      @(posedge clk);
      #1;
      if (m + 1 < frames) vin = frame_vin[m+1];
    end
    $fclose(out);
    $finish;
  end

  function automatic integer gsel_index(input logic [7:0] one_hot);
    gsel_index = -1;
    for (int i = 0; i < 8; i++) if (one_hot == (8'b1 << i)) gsel_index = i;
  endfunction

endmodule
