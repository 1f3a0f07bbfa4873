// Tutsig logic testbench around the modulator model

`timescale 1ns / 1ps

module tb_tutsig_logic;
  localparam int N = 128;
  localparam int WORDS = 16;
  localparam real VCM = 0.9;
  localparam real TOLERANCE_PCT = 0.25;  // % FS, the model's 0.1% and the residue's 0.07%, with margin
  localparam longint DOUT_MAX = 2047;

  // Pins
  logic clk = 1'bx, rst_n = 1'bx, test = 1'bx, cfg_we = 1'bx;
  logic [2:0] g = 3'bx;
  logic [3:0] cfg_addr = 4'bx;
  logic [15:0] cfg_wdata = 16'bx;
  logic q_unknown = 1'b1;
  logic model_q, q;
  logic rsti, az, clr, park, tsel, valid, ovr, bs;
  logic [7:0] gsel;
  logic [11:0] dout;
  logic [15:0] res;
  real vin = VCM, vcm = VCM, vrefp = 1.4, vrefn = 0.4, v1, v2;

  assign q = q_unknown ? 1'bx : model_q;

  tutsig_top dut (
      .clk,
      .rst_n,
      .g,
      .test,
      .q,
      .cfg_we,
      .cfg_addr,
      .cfg_wdata,
      .rsti,
      .az,
      .clr,
      .park,
      .gsel,
      .tsel,
      .dout,
      .valid,
      .ovr,
      .res,
      .bs
  );

  tutsig_model model (
      .vin,
      .vcm,
      .vrefp,
      .vrefn,
      .clk,
      .rsti,
      .az,
      .clr,
      .park,
      .tsel,
      .gsel,
      .q(model_q),
      .v1,
      .v2
  );

  int failures = 0, unknowns = 0;
  bit watching = 1'b0, plan_done = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // Frame plan with the range, mode and input (fraction of full scale) of each frame, and a DOUT before the
  // clamp that the frame's gain word is set to reach from the previous frame's RES (0 for none)
  int plan_range[$];
  bit plan_test[$];
  real plan_x[$];
  int plan_aim[$];

  // Trim writes by word address and value, issued early in the given frame
  int write_frame[$], write_address[$], write_value[$];

  int reset_frame = -1;  // the frame that a mid-frame reset aborts
  int words[WORDS];  // the words that the logic should hold

  function automatic real fs_v(input int range);
    return 0.4 * (8 - range) / 8.0;
  endfunction

  function automatic int saturate(input int address, input int value);
    int limit = address % 2 ? 3277 : 6550;
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  function automatic longint floor_div(input longint a, input longint b);
    return a >= 0 ? a / b : -((-a + b - 1) / b);
  endfunction

  // Expected DOUT before the clamp, from the RES code and the range's words
  function automatic longint expected_wide(input longint code, input int range);
    longint offset = words[2 * range], gain = words[2 * range + 1];
    return floor_div((code * 10235 - offset * 4096) * (16384 + gain) + (64'sd1 <<< 29), 64'sd1 <<< 30);
  endfunction

  // Record every conversion and check its result
  int frame_index = -1, bit_count = 0;
  logic frame_bits[N];
  bit pending = 1'b0;
  longint expected_res, expected_dout;
  bit expected_ovr;
  longint last_code = 0;
  int pending_frame;
  logic last_tsel, last_q;
  logic [15:0] held_res;
  logic [11:0] held_dout;
  logic held_ovr;
  real worst_pct[8];

  task automatic finish_frame();
    longint s1 = 0, s2 = 0, m, code, wide;
    int y;
    real reading, error_pct, x;
    int range;
    bit mode;
    bit garbled = 1'b0;

    range = plan_range[frame_index];
    mode = plan_test[frame_index];
    x = plan_x[frame_index];

    if (bit_count != N) fail($sformatf("frame %0d has %0d decisions", frame_index, bit_count));
    if (frame_bits[0] !== 1'b0) fail($sformatf("frame %0d does not start with the preset decision", frame_index));
    for (int k = 0; k < N; k++) begin
      if (frame_bits[k] !== 1'b0 && frame_bits[k] !== 1'b1) garbled = 1'b1;
      y = frame_bits[k] === 1'b1 ? 1 : -1;
      s1 += y;
      s2 += y * (N - 1 - k);
    end
    if (garbled) fail($sformatf("frame %0d has an unknown decision", frame_index));

    // Check the exact decode, RES = floor((8 S2 + 19 S1 + 2) / 4)
    m = 8 * s2 + 19 * s1;
    code = floor_div(m + 2, 4);
    wide = expected_wide(code, range);
    expected_res = code;
    last_code = code;
    if (plan_aim[frame_index] != 0 && wide != plan_aim[frame_index])
      fail($sformatf("frame %0d missed its aim %0d: RES moved from the previous frame", frame_index,
                     plan_aim[frame_index]));
    expected_ovr = wide > DOUT_MAX || wide < -DOUT_MAX;
    expected_dout = wide > DOUT_MAX ? DOUT_MAX : wide < -DOUT_MAX ? -DOUT_MAX : wide;
    if (pending) fail($sformatf("frame %0d ended before frame %0d's VALID", frame_index, pending_frame));
    pending = 1'b1;
    pending_frame = frame_index;

    // Check the result near the input, or the internal zero in test mode
    reading = real'(code) / 16384.0 / 0.8;
    error_pct = (reading - (mode ? 0.0 : x)) * 100.0;
    $display("frame %2d G=%0d %s in %+8.3f %%FS: S1 %+4d S2 %+6d RES %+6d (%+8.3f %%FS, error %+.4f) DOUT %+5d%s",
             frame_index, range, mode ? "test" : "norm", x * 100.0, s1, s2, code, reading * 100.0, error_pct,
             expected_dout, expected_ovr ? " OVR" : "");
    if (mode || (x <= 1.0 && x >= -1.0)) begin
      if (error_pct > TOLERANCE_PCT || error_pct < -TOLERANCE_PCT)
        fail($sformatf("frame %0d reads %+.4f %%FS from its input", frame_index, error_pct));
      if (error_pct > worst_pct[range]) worst_pct[range] = error_pct;
      if (-error_pct > worst_pct[range]) worst_pct[range] = -error_pct;
    end else if (!expected_ovr || expected_dout != (x > 0 ? DOUT_MAX : -DOUT_MAX))
      fail($sformatf("frame %0d at %+.0f %%FS is not clamped with OVR", frame_index, x * 100.0));
  endtask

  task automatic check_result();
    if (!pending) begin
      fail("VALID with no frame converted");
      return;
    end
    pending = 1'b0;
    if ($signed(res) != expected_res)
      fail($sformatf("frame %0d RES %0d, decoded %0d", pending_frame, $signed(res), expected_res));
    if ($signed(dout) != expected_dout || ovr !== expected_ovr)
      fail($sformatf("frame %0d DOUT %0d OVR %b, expected %0d OVR %b", pending_frame, $signed(dout), ovr,
                     expected_dout, expected_ovr));
  endtask

  always @(negedge clk) begin
    if (watching) begin
      // Count unknown outputs
      if (^rsti === 1'bx) unknowns++;
      if (^az === 1'bx) unknowns++;
      if (^clr === 1'bx) unknowns++;
      if (^park === 1'bx) unknowns++;
      if (^gsel === 1'bx) unknowns++;
      if (^tsel === 1'bx) unknowns++;
      if (^dout === 1'bx) unknowns++;
      if (^valid === 1'bx) unknowns++;
      if (^ovr === 1'bx) unknowns++;
      if (^res === 1'bx) unknowns++;
      if (^bs === 1'bx) unknowns++;
    end

    if (rst_n !== 1'b1) begin
      bit_count = 0;
      pending   = 1'b0;
      held_res  = res;
      held_dout = dout;
      held_ovr  = ovr;
    end else begin
      // Results change only with VALID
      if (valid === 1'b1) check_result();
      else if (res !== held_res || dout !== held_dout || ovr !== held_ovr)
        fail("RES, DOUT or OVR changed without VALID");
      held_res  = res;
      held_dout = dout;
      held_ovr  = ovr;

      // The bitstream follows q one clock late in test mode, and is 0 otherwise
      if (rsti === 1'b0 || bit_count == N) begin
        if (bit_count > 0 && bs !== (last_tsel & last_q))
          fail($sformatf("BS %b after q %b with TSEL %b", bs, last_q, last_tsel));
      end

      if (rsti === 1'b0) begin
        if (bit_count == 0) frame_index++;
        if (frame_index >= plan_x.size()) begin
          if (!plan_done) fail("more frames than planned");
        end else begin
          if (gsel !== 8'b1 << plan_range[frame_index] || tsel !== plan_test[frame_index])
            fail($sformatf("frame %0d converts with GSEL %b TSEL %b", frame_index, gsel, tsel));
          if (bit_count < N) frame_bits[bit_count] = q;
        end
        bit_count++;
      end else if (bit_count > 0) begin
        if (frame_index < plan_x.size()) finish_frame();
        bit_count = 0;
      end
      last_tsel = tsel;
      last_q = q;
    end
  end

  // Wait for a decision count in a frame, or for its end
  task automatic wait_bit(input int frame, input int count);
    do @(negedge clk); while (!(frame_index == frame && bit_count >= count || frame_index > frame));
  endtask

  task automatic wait_end(input int frame);
    do @(negedge clk); while (!(frame_index == frame && bit_count == 0 || frame_index > frame));
  endtask

  task automatic write_word(input int address, input int value);
    @(negedge clk);
    cfg_we = 1'b1;
    cfg_addr = 4'(address);
    cfg_wdata = 16'(value);
    words[address] = saturate(address, value);
    @(negedge clk);
    cfg_we = 1'b0;
  endtask

  task automatic add(input int range, input bit mode, input real x, input int aim = 0);
    plan_range.push_back(range);
    plan_test.push_back(mode);
    plan_x.push_back(x);
    plan_aim.push_back(aim);
  endtask

  // Set the range's gain word so that the previous frame's RES reaches the aim exactly
  task automatic aim_gain(input int frame);
    int range = plan_range[frame];
    for (int gain = -3277; gain <= 3277; gain++) begin
      words[2 * range + 1] = gain;
      if (expected_wide(last_code, range) == plan_aim[frame]) begin
        write_word(2 * range + 1, gain);
        return;
      end
    end
    fail($sformatf("no gain word takes RES %0d to %0d", last_code, plan_aim[frame]));
  endtask

  task automatic add_write(input int address, input int value);
    write_frame.push_back(plan_x.size());
    write_address.push_back(address);
    write_value.push_back(value);
  endtask

  task automatic apply_pins(input int frame);
    g = 3'(plan_range[frame]);
    test = plan_test[frame];
  endtask

  task automatic apply_input(input int frame);
    vin = VCM + plan_x[frame] * fs_v(plan_range[frame]);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Conversions at several ranges, untrimmed
    add(0, 0, -0.98);
    add(0, 0, -0.5);
    add(0, 0, 0.0);
    add(0, 0, 0.37);
    add(0, 0, 0.75);
    add(0, 0, 0.98);
    add(7, 0, -0.75);
    add(7, 0, 0.0123);
    add(7, 0, 0.6);
    add(3, 0, 0.5);
    add(3, 0, -0.25);

    // Overrange, then the next frame
    add(0, 0, 1.5);
    add(0, 0, 0.3);
    add(5, 0, -1.5);
    add(5, 0, -0.4);

    // Test mode converts the internal zero with the input away
    add(2, 1, 0.6);
    add(2, 0, 0.6);
    add(7, 1, -0.5);

    // Trim words, written while a frame converts (some beyond +-20%, so saturated)
    add_write(0, 160);
    add_write(1, 1638);
    add_write(2, -8000);
    add_write(3, -5000);
    add_write(4, 7);
    add_write(5, 3);
    add_write(6, 30000);
    add_write(7, 32767);
    add_write(10, -32768);
    add_write(11, -1);
    add_write(14, -333);
    add_write(15, -1200);
    add(0, 0, 0.5);
    add(7, 0, 0.5);
    add(0, 0, -0.62);
    add(1, 0, 0.4);
    add(3, 0, -0.95);
    add(5, 0, 0.2);
    add(3, 0, 0.3);
    add_write(0, -2500);
    add(0, 0, 0.5);
    add(2, 0, -0.8);

    // The clamp's edges, reached through the gain word
    add(0, 0, 0.9);
    add(0, 0, 0.9, 2047);
    add(0, 0, 0.9, 2048);
    add(0, 0, -0.98);
    add(0, 0, -0.98, -2047);
    add(0, 0, -0.98, -2048);

    // A reset in mid-frame clears the words
    reset_frame = plan_x.size();
    add(7, 0, 0.25);
    add(4, 0, -0.33);
    add(0, 0, 0.8);

    // X on every input, then reset
    #10 rst_n = 1'b0;
    #1 watching = 1'b1;
    #9 clk = 1'b0;
    #5;
    apply_pins(0);
    apply_input(0);
    cfg_we = 1'b0;
    cfg_addr = 4'd0;
    cfg_wdata = 16'd0;
    q_unknown = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // Run the plan frame by frame
    // The frame at reset_frame is cut at decision 80 by a reset and gives no result. The next one is
    // the first after the reset, with the pins applied before it.
    for (int frame = 0; frame < plan_x.size(); frame++) begin
      wait_bit(frame, 8);
      foreach (write_frame[i]) if (write_frame[i] == frame) write_word(write_address[i], write_value[i]);
      if (plan_aim[frame] != 0) aim_gain(frame);
      wait_bit(frame, 64);
      if (frame + 1 < plan_x.size()) apply_pins(frame + 1);
      if (frame == reset_frame) begin
        wait_bit(frame, 80);
        #7 rst_n = 1'b0;
        foreach (words[i]) words[i] = 0;
        apply_input(frame + 1);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
      end else begin
        wait_end(frame);
        if (frame + 1 < plan_x.size()) apply_input(frame + 1);
      end
    end
    plan_done = 1'b1;

    // Wait out the last frame's multiplication
    repeat (40) @(negedge clk);
    if (pending) fail($sformatf("no VALID for frame %0d", pending_frame));

    for (int range = 0; range < 8; range++)
      if (worst_pct[range] > 0.0) $display("G=%0d: worst error %.4f %%FS", range, worst_pct[range]);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  always #50 if (clk !== 1'bx) clk = ~clk;

  // Time-out
  initial begin
    #2ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
