// tutsig_ctrl testbench

`timescale 1ns / 1ps

module tb_tutsig_ctrl;
  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, q = 1'b0;
  logic [2:0] g = 3'd0;
  logic rsti, az, clr, park, tsel, valid, tout, bs;
  logic [7:0] gsel;
  logic [2:0] gout;

  tutsig_ctrl dut (.*);

  always #50 clk = ~clk;  // 10 MHz

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Check that every output is known from the first clock edge after reset assertion
  bit  watch_x = 1'b0;
  always @(negedge clk)
    if (watch_x && ^{rsti, az, clr, park, gsel, tsel, valid, gout, tout, bs} === 1'bx) begin
      failed++;
      $display("FAIL at %0t: unknown output after reset", $time);
    end

  // Check that park changes only on falling edges and the others only on rising edges or at reset
  always @(park)
    if (watch_x && rst_n && clk !== 1'b0) begin
      failed++;
      $display("FAIL at %0t: park changed while the clock was high", $time);
    end
  always @(rsti or az or clr or valid)
    if (watch_x && rst_n && clk !== 1'b1) begin
      failed++;
      $display("FAIL at %0t: rsti, az, clr or valid changed while the clock was low", $time);
    end

  // Record the phase bits of one frame just after each falling edge
  task automatic record_frame(output bit [131:0] r, a, p, v, l);
    for (int k = 0; k < 132; k++) begin
      @(negedge clk);
      #1;
      r[k] = rsti;
      a[k] = az;
      p[k] = park;
      v[k] = valid;
      l[k] = clr;
    end
  endtask

  // Wait for the first conversion clock (count 0), the clock after rsti falls
  task automatic to_frame_start;
    @(negedge clk);
    while (!rsti) @(negedge clk);
    while (rsti) @(negedge clk);
  endtask

  bit [131:0] r, a, p, v, l;
  int n_valid, c;
  bit seen_wrong;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // check the reset state right after assertion
    #1 watch_x = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(rsti && az && park, "reset holds rsti, az and park high");
    check(gsel == 8'b1 && !tsel && !valid, "reset state of gsel, tsel and valid");

    // check that G = 6 on the pins before release applies to the first frame
    g = 3'd6;
    @(negedge clk) rst_n = 1'b1;
    to_frame_start;
    check(gsel == 8'b0100_0000, $sformatf("first frame after reset uses the pins' G (gsel %b)", gsel));

    // check the phases of a whole frame from count 0
    record_frame(r, a, p, v, l);
    for (int k = 0; k < 132; k++) begin
      // k counts clocks from count 1 (the first falling edge after the start), so count = (k + 1) % 132
      c = (k + 1) % 132;
      check(r[k] == (c >= 128), $sformatf("rsti at count %0d", c));
      check(a[k] == (c >= 128 && c <= 130), $sformatf("az at count %0d", c));
      check(p[k] == (c >= 127 && c <= 130), $sformatf("park at count %0d", c));
      check(v[k] == (c == 128), $sformatf("valid at count %0d", c));
      check(l[k] == (c == 128), $sformatf("clr at count %0d", c));
    end

    // check that VALID carries the frame's own G and TEST
    to_frame_start;
    g = 3'd2;  // changed mid-frame, takes effect at the next boundary
    while (!valid) @(negedge clk);
    check(gout == 3'd6 && !tout, $sformatf("valid carries the frame's G = 6 (gout %0d)", gout));
    check(gsel == 8'b0000_0100, $sformatf("G = 2 taken at the boundary (gsel %b)", gsel));

    // change a word bit by bit across the boundary, 3 -> 4 (011 -> 100), at every phase against it
    // A range that is neither 3 nor 4 must never appear.
    for (int shift = 0; shift < 8; shift++) begin
      g = 3'd3;
      to_frame_start;
      to_frame_start;  // now G = 3 is in force
      repeat (120 + shift) @(negedge clk);
      g[2] = 1'b1;  // 111
      @(negedge clk) g[0] = 1'b0;  // 110
      @(negedge clk) g[1] = 1'b0;  // 100
      seen_wrong = 1'b0;
      repeat (140) begin
        @(negedge clk);
        if (gsel != 8'b0000_1000 && gsel != 8'b0001_0000) seen_wrong = 1'b1;
      end
      check(!seen_wrong, $sformatf("a G word changing across the boundary (shift %0d) gives only G = 3 or 4", shift));
      to_frame_start;
      check(gsel == 8'b0001_0000, $sformatf("G = 4 in force one frame later (shift %0d)", shift));
    end

    // check TEST at the boundary and bs following q one clock later in test mode only
    test = 1'b1;
    to_frame_start;
    to_frame_start;
    check(tsel, "TEST taken at the boundary");
    q = 1'b1;
    @(negedge clk);
    @(negedge clk);
    check(bs === 1'b1, "bs follows q in test mode");
    q = 1'b0;
    @(negedge clk);
    @(negedge clk);
    check(bs === 1'b0, "bs follows q low in test mode");
    while (!valid) @(negedge clk);
    check(tout, "valid carries TEST = 1 for a test-mode frame");
    test = 1'b0;
    to_frame_start;
    to_frame_start;
    q = 1'b1;
    repeat (3) @(negedge clk);
    check(!tsel && bs === 1'b0, "bs is 0 outside test mode");

    // count one VALID per frame over ten frames
    n_valid = 0;
    repeat (1320) begin
      @(negedge clk);
      n_valid += valid;
    end
    check(n_valid == 10, $sformatf("one valid per 132 clocks (%0d in 1320)", n_valid));

    // assert reset mid-frame, which must restore the reset state at once
    repeat (40) @(negedge clk);
    #7 rst_n = 1'b0;
    #1;
    check(rsti && az && park && !valid, "asynchronous reset assertion");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(rsti && az && park, "reset state held until the first boundary");

    $display("ctrl: %0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1, "tutsig_ctrl bench failed");
    $finish;
  end
endmodule
