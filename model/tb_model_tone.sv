// Model sine-tone testbench

`timescale 1ns / 1fs

`include "model_parameters.svh"

module tb_model_tone;
  localparam real INPUT_STEP = 10.0;  // ns between input updates

  logic clk = 1'b0, rsti = 1'b1, az = 1'b1, clr = 1'b0, park = 1'b1, tsel = 1'b0, q;
  logic [7:0] gsel = 8'b1;
  real vin = 0.9, vcm = 0.9, vrefp = 1.4, vrefn = 0.4;
  real v1, v2;

  tutsig_model #(`TUTSIG_MODEL_PARAMETERS) model (.*);

  always #50 clk = ~clk;

  integer clocks, range_g, out, k, settle;
  real amplitude, frequency, t;
  string out_name;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks=N");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle=N");
    if (!$value$plusargs("g=%d", range_g)) $fatal(1, "no +g=G");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=V");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency=HZ");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out=FILE");
    gsel = 8'b1 << range_g;

    // Reset once, then run the loop with no frame resets
    #75 rsti = 1'b0;
    az = 1'b0;
    #50 park = 1'b0;
  end

  // Drive a sine about VCM from the first decision on
  initial begin
    #125;
    forever begin
      #(INPUT_STEP);
      t = ($realtime - 125.0) * 1e-9;
      vin = vcm + amplitude * $sin(6.283185307179586 * frequency * t);
    end
  end

  // Write one decision a clock after the settling clocks
  initial begin
    out = $fopen(out_name, "w");
    @(negedge park);
    for (k = 0; k < settle + clocks; k++) begin
      @(posedge clk);
      #60;
      if (k >= settle) $fwrite(out, "%0d", q);
    end
    $fwrite(out, "\n");
    $fclose(out);
    $finish;
  end

endmodule
