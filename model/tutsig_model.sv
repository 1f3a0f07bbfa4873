// Tutsig modulator, real-number model

`timescale 1ns / 1fs

module tutsig_model #(
    // Input path from the VIN pin to VG (ladder, gain and test switches) for G = 0..7
    parameter real R1_0 = 160e3,
    parameter real R1_1 = 140e3,
    parameter real R1_2 = 120e3,
    parameter real R1_3 = 100e3,
    parameter real R1_4 = 80e3,
    parameter real R1_5 = 60e3,
    parameter real R1_6 = 40e3,
    parameter real R1_7 = 20e3,
    parameter real R_SOURCE = 20.0,  // the monitor's buffer
    parameter real R_REF = 100.0,  // VREFP and VREFN from the chip's reference

    // Integrators, with each DAC's settled resistance to VREFP and to VREFN through its switch
    parameter real R2_P = 160e3,
    parameter real R2_N = 160e3,
    parameter real C1 = 4e-12,
    parameter real R3 = 60e3,
    parameter real R4_P = 200e3,
    parameter real R4_N = 200e3,
    parameter real C2 = 4e-12,

    // C1 reset switch on-resistance and the charge it leaves on VG as it opens
    parameter real R_RST1 = 0.0,
    parameter real Q_RST1 = 0.0,

    // Clock edge to DAC edge, with SKEW the step to y = +1 less the step to y = -1
    parameter real TAU1 = 4.5e-9,
    parameter real TAU2 = 4.5e-9,
    parameter real SKEW1 = 0.0,
    parameter real SKEW2 = 0.0,

    // OTA1 (0 stands for an ideal, infinite A0 or UGF)
    parameter real A0 = 0.0,
    parameter real UGF = 0.0,
    parameter real VOS1 = 0.0,

    // amp2 (A2 = 0 for infinite), its autozero residue at X, and the quantizer's offset at V2
    parameter real A2 = 0.0,
    parameter real AZ2 = 0.0,
    parameter real VOSQ = 0.0,

    // Noise of OTA1 input-referred (white equivalent) and resistors 4kT/R, off at SEED 0
    parameter real EN1 = 0.0,
    parameter real TEMP_C = 27.0,
    parameter integer SEED = 0,

    parameter real T_CLK = 100e-9
) (
    input  real        vin,
    input  real        vcm,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,
    input  logic       rsti,
    input  logic       az,
    input  logic       clr,  // amp2 clears C2 at the first reset clock, which the autozero covers here
    input  logic       park,
    input  logic       tsel,
    input  logic [7:0] gsel,
    output logic       q,
    output real        v1,
    output real        v2
);

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real TWO_PI = 6.283185307179586;
  localparam real V2_AZ = 0.9;  // amp2's output at its trip point, which the quantizer autozeroes to

  // Longest integration step
  // 0.15/UGF puts 0.94 rad of OTA1's pole in a step, where fourth-order Runge-Kutta is 0.3% off its
  // decay. With an ideal OTA1 the state is a polynomial in time, which
  // one step a piece integrates exactly.
  localparam real STEP = (UGF > 0.0) ? 0.15 / UGF : T_CLK;

  // Loop state, C1's and C2's voltages and OTA1's output when its bandwidth is finite
  real q1 = 0.0, q2 = 0.0, v1_ota = 0.9, x_az = 0.9;
  real t_now = 0.0;  // s, integrated to

  // Inputs as held since the last event
  real vin_held = 0.9, vcm_held = 0.9, vrefp_held = 1.4, vrefn_held = 0.4;
  logic reset_held = 1'b1, az_held = 1'b1, test_held = 1'b0;
  real r1_held = R1_0;

  // DAC states, decision (+1, -1) and whether driven (no current when parked)
  real y1 = -1.0, y2 = -1.0;
  logic dac1_on = 1'b0, dac2_on = 1'b0;
  logic parked_before = 1'b1;

  // Noise held over one clock
  real i_noise = 0.0, v_noise = 0.0;
  integer seed = SEED;

  // Reference span, integrated for its mean over a frame
  real span_area = 0.0;

  function automatic real r1_of(input logic [7:0] one_hot);
    case (one_hot)
      8'b0000_0001: r1_of = R1_0;
      8'b0000_0010: r1_of = R1_1;
      8'b0000_0100: r1_of = R1_2;
      8'b0000_1000: r1_of = R1_3;
      8'b0001_0000: r1_of = R1_4;
      8'b0010_0000: r1_of = R1_5;
      8'b0100_0000: r1_of = R1_6;
      8'b1000_0000: r1_of = R1_7;
      default: r1_of = 0.0;  // no range, or several, leaves the ladder open
    endcase
  endfunction

  // Reference node loaded by the DACs connected to it, node = (vs/Rs + sum v/R) / (1/Rs + sum 1/R)
  function automatic real reference(input real source, input logic on1, input real r_dac1, input real v_far1,
                                    input logic on2, input real r_dac2, input real v_far2);
    real conductance, current;
    if (R_REF == 0.0) return source;
    conductance = 1.0 / R_REF;
    current = source / R_REF;
    if (on1) begin
      conductance += 1.0 / r_dac1;
      current += v_far1 / r_dac1;
    end
    if (on2) begin
      conductance += 1.0 / r_dac2;
      current += v_far2 / r_dac2;
    end
    return current / conductance;
  endfunction

  // DAC levels, set at each event
  // The reference nodes carry the DAC currents through R_REF. VG and X move by millivolts, which moves
  // those currents by 1e-6 of the reference, so they are taken at their reset levels here.
  real vdac1 = 1.4, vdac2 = 0.4, r_dac1 = R2_P, r_dac2 = R4_N, span_now = 1.0;

  task levels;
    real vg_rest, x_rest, vrp, vrn;
    vg_rest = vcm_held + VOS1;
    x_rest = x_az;
    vrp = reference(vrefp_held, dac1_on && y1 < 0.0, R2_P, vg_rest, dac2_on && y2 > 0.0, R4_P, x_rest);
    vrn = reference(vrefn_held, dac1_on && y1 > 0.0, R2_N, vg_rest, dac2_on && y2 < 0.0, R4_N, x_rest);
    // DAC1 to VREFN on y = +1, DAC2 to VREFP on y = +1
    vdac1 = (y1 > 0.0) ? vrn : vrp;
    r_dac1 = (y1 > 0.0) ? R2_N : R2_P;
    vdac2 = (y2 > 0.0) ? vrp : vrn;
    r_dac2 = (y2 > 0.0) ? R4_P : R4_N;
    span_now = vrp - vrn;
  endtask

  // Node voltages VG, V1, X, V2 from the state (c1, ota, c2)
  real c1, ota, c2, vg, out1, x, out2, vp, error2;

  task nodes;
    vp = vcm_held + VOS1 + v_noise;
    if (UGF > 0.0) begin
      out1 = ota;
      vg = ota + c1;
    end else if (A0 > 0.0) begin
      // V1 - Vref = -A0 (VG - vp), VG - V1 = q1
      vg = (c1 + vcm_held + VOS1 + A0 * vp) / (1.0 + A0);
      out1 = vg - c1;
    end else begin
      vg = vp;
      out1 = vg - c1;
    end
    // V2 - V2_AZ = -A2 (X - x_az), X - V2 = q2
    error2 = (A2 > 0.0) ? (c2 - (x_az - V2_AZ)) / (1.0 + A2) : 0.0;
    x = x_az + error2;
    out2 = x - c2;
  endtask

  // Time derivatives of the state at (c1, ota, c2)
  real d_c1, d_ota, d_c2, vin_path;

  task slopes;
    nodes();

    // Integrator 1, currents into VG charge C1
    d_c1 = (r1_held > 0.0 ? (vin_path - vg) / (r1_held + R_SOURCE) : 0.0)
           + (dac1_on ? (vdac1 - vg) / r_dac1 : 0.0) + i_noise;
    d_c1 = reset_held ? 0.0 : d_c1 / C1;

    // OTA1 with one pole, dV1/dt = -wu (VG - vp) - (wu/A0) (V1 - Vref)
    if (UGF > 0.0 && !reset_held)
      d_ota = -TWO_PI * UGF * (vg - vp) - (A0 > 0.0 ? TWO_PI * UGF / A0 * (ota - (vcm_held + VOS1)) : 0.0);
    else d_ota = 0.0;

    // Integrator 2, currents into X charge C2
    d_c2 = az_held ? 0.0 : ((out1 - x) / R3 + (dac2_on ? (vdac2 - x) / r_dac2 : 0.0)) / C2;
  endtask

  // Integrate from t_now to t_to with the inputs held (fourth-order Runge-Kutta)
  real h, k1a, k1b, k1c, k2a, k2b, k2c, k3a, k3b, k3c;
  integer steps, n;

  task advance(input real t_to);
    if (t_to > t_now) begin
      steps = $rtoi((t_to - t_now) / STEP) + 1;
      h = (t_to - t_now) / steps;
      vin_path = test_held ? vcm_held : vin_held;
      for (n = 0; n < steps; n++) begin
        c1 = q1; ota = v1_ota; c2 = q2;
        slopes();
        k1a = d_c1; k1b = d_ota; k1c = d_c2;
        c1 = q1 + h / 2 * k1a; ota = v1_ota + h / 2 * k1b; c2 = q2 + h / 2 * k1c;
        slopes();
        k2a = d_c1; k2b = d_ota; k2c = d_c2;
        c1 = q1 + h / 2 * k2a; ota = v1_ota + h / 2 * k2b; c2 = q2 + h / 2 * k2c;
        slopes();
        k3a = d_c1; k3b = d_ota; k3c = d_c2;
        c1 = q1 + h * k3a; ota = v1_ota + h * k3b; c2 = q2 + h * k3c;
        slopes();
        q1 += h / 6 * (k1a + 2 * k2a + 2 * k3a + d_c1);
        v1_ota += h / 6 * (k1b + 2 * k2b + 2 * k3b + d_ota);
        q2 += h / 6 * (k1c + 2 * k2c + 2 * k3c + d_c2);
      end
      span_area += span_now * (t_to - t_now);
      t_now = t_to;
    end
    hold_resets();
    c1 = q1; ota = v1_ota; c2 = q2;
    nodes();
    v1 = out1;
    v2 = out2;
  endtask

  // Reset shorts C1 (OTA1 a follower at VCM + VOS1), and in autozero amp2 trips at X = V1 + AZ2
  task hold_resets;
    if (reset_held) begin
      q1 = R_RST1 * ((r1_held > 0.0 ? (vin_path - (vcm_held + VOS1)) / (r1_held + R_SOURCE) : 0.0)
                     + (dac1_on ? (vdac1 - (vcm_held + VOS1)) / r_dac1 : 0.0));
      v1_ota = vcm_held + VOS1 - q1;
    end
    if (az_held) begin
      x_az = (reset_held ? vcm_held + VOS1 : v1) + AZ2;
      q2 = x_az - V2_AZ;
    end
  endtask

  function automatic real now_s;
    now_s = $realtime * 1e-9;
  endfunction

  task take_inputs;
    vin_held = vin;
    vcm_held = vcm;
    vrefp_held = vrefp;
    vrefn_held = vrefn;
    vin_path = test_held ? vcm_held : vin_held;

    // Put Q_RST1 of the reset switch's channel charge onto VG's plate as it opens
    if (reset_held && rsti === 1'b0) q1 += Q_RST1 / C1;
    reset_held = (rsti !== 1'b0);
    az_held = (az !== 1'b0);
    test_held = (tsel === 1'b1);
    vin_path = test_held ? vcm_held : vin_held;
    r1_held = r1_of(gsel);
    hold_resets();
    levels();
  endtask

  // Observe the state now (a bench reads v1, v2 at chosen instants)
  task observe;
    advance(now_s());
  endtask

  initial begin
    take_inputs();
    hold_resets();
    v1 = vcm_held + VOS1;
    v2 = V2_AZ;
    q = 1'b0;
  end

  always @(vin, vcm, vrefp, vrefn, rsti, az, clr, tsel, gsel) begin
    advance(now_s());
    take_inputs();
  end

  // Quantizer decides at CLK rising and the DACs follow tau later. A parked edge presets y = -1.
  always @(posedge clk) begin
    real decision, delay1, delay2;
    logic parking, first;
    advance(now_s());
    parking = (park !== 1'b0);
    first = parked_before && !parking;
    parked_before = parking;
    if (parking || first) decision = -1.0;
    else decision = (v2 - V2_AZ - VOSQ > 0.0) ? 1.0 : -1.0;

    if (SEED != 0) begin
      i_noise = $sqrt(4.0 * K_BOLTZMANN * (TEMP_C + 273.15) * (1.0 / (r1_held + R_SOURCE) + 2.0 / (R2_P + R2_N))
                      / (2.0 * T_CLK)) * $dist_normal(seed, 0, 1000000) * 1e-6;
      v_noise = EN1 / $sqrt(2.0 * T_CLK) * $dist_normal(seed, 0, 1000000) * 1e-6;
    end

    delay1 = TAU1 + ((decision > 0.0) ? SKEW1 / 2 : -SKEW1 / 2);
    delay2 = TAU2 + ((decision > 0.0) ? SKEW2 / 2 : -SKEW2 / 2);
    fork
      begin
        #(delay1 * 1e9);
        advance(now_s());
        y1 = decision;
        dac1_on = !parking;
        levels();
        q = (decision > 0.0);
      end
      begin
        #(delay2 * 1e9);
        advance(now_s());
        y2 = decision;
        dac2_on = !parking;
        levels();
      end
    join_none
  end

endmodule
