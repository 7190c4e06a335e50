// gibbous_cap_model: real-number model of the capacitive humidity and resistive half-bridge readout
//
// Each conversion auto-zeroes the integrator while CLK is high and integrates while CLK is low,
// with the sensor driven from analog ground up to VDD and the reference plates down to VSS. In
// the bridge mode (BRIDGE high) both halves of the fixed part sample VBRG in reset, then half A
// steps to VDD and half B to VSS, while the selected units keep their capacitive drive and the
// sensor rests on analog ground. The output moves from its auto-zero level by -charge / CF, less the OTA's
// finite-gain loss and a first-order settling, and is held on VOUT from the CLK rise. Analog
// ground settles after EN with the time constant WAKE_TAU_NS (zero for a settled start), and its
// error at the auto-zero reaches VOUT times one plus the capacitance that samples it over CF.

`timescale 1ns / 1ps

module gibbous_cap_model #(
    // capacitances, fF
    // The bridge mode's halves are their own parameters, from each half's plate in the block runs.
    parameter real CF_FF = 1200.0,
    parameter real UNIT_FF = 50.0,
    parameter real FIXED_FF = 2800.0,
    parameter real FIXED_A_FF = 1400.0,
    parameter real FIXED_B_FF = 1400.0,
    parameter real ARRAY_FF = 4380.0,
    parameter real OTA_INPUT_FF = 0.0,
    parameter real SNS_PARASITIC_FF = 1000.0,

    // OTA and analog ground
    parameter real OTA_GAIN = 1.0e4,
    parameter real AGNDQ_RATIO = 0.5,
    parameter real FOLLOWER_OFFSET_V = 0.0,
    parameter real OFFSET_V = 0.0,

    // settling over the integrate half, and analog ground's settling after EN
    parameter real TAU_NS = 100.0,
    parameter real WAKE_TAU_NS = 0.0
) (
    input logic CLK,
    input logic EN,
    input logic BRIDGE,
    input logic [4:0] CODE,
    input real VDD,
    input real CS,
    input real VBRG,
    output real VOUT
);

  real agndq;
  real agnd;
  real selected;
  real cref;
  real vbrg_sampled;
  real ground_sampled;
  real charge;
  real input_cap;
  real gain_loss;
  real settled;
  real vint;
  realtime integrate_start;
  realtime enable_time;
  real ground_share;
  logic awake;
  logic bridge_mode;

  initial begin
    VOUT = 0.0;
    awake = 1'b0;
    bridge_mode = 1'b0;
    integrate_start = 0.0;
    enable_time = 0.0;
    ground_share = 0.0;
  end

  always @(posedge EN) enable_time = $realtime;

  // integrate half
  // CODE and VBRG are taken at the CLK fall, where the array takes them as reset ends. An
  // unconnected BRIDGE reads z, so only a solid 1 selects the bridge mode. The buffer follows
  // analog ground while the hold capacitor samples, so VOUT is not valid here.
  always @(negedge CLK) begin
    integrate_start = $realtime;
    awake = EN;
    bridge_mode = BRIDGE === 1'b1;
    vbrg_sampled = VBRG;
    selected = CODE * UNIT_FF * 1.0e-15;
    cref = FIXED_FF * 1.0e-15 + selected;
    ground_share = WAKE_TAU_NS > 0.0 ? $exp(-($realtime - enable_time) / WAKE_TAU_NS) : 0.0;
    VOUT = EN ? AGNDQ_RATIO * VDD : 0.0;
  end

  // result at the end of the integrate half
  always @(posedge CLK) begin
    if (!EN || !awake) begin
      VOUT = 0.0;
    end else begin
      agndq = AGNDQ_RATIO * VDD;
      agnd = agndq + FOLLOWER_OFFSET_V;

      // signal charge, and the plates that sample analog ground in reset
      if (bridge_mode) begin
        charge = FIXED_A_FF * 1.0e-15 * (VDD - vbrg_sampled) + FIXED_B_FF * 1.0e-15 * (0.0 - vbrg_sampled)
                 - selected * agnd;
        ground_sampled = CS + selected;
      end else begin
        charge = CS * (VDD - agnd) - cref * agnd;
        ground_sampled = CS + cref;
      end

      input_cap = CS + (SNS_PARASITIC_FF + ARRAY_FF + OTA_INPUT_FF) * 1.0e-15;
      gain_loss = 1.0 / (1.0 + (1.0 + input_cap / (CF_FF * 1.0e-15)) / OTA_GAIN);
      settled = -charge / (CF_FF * 1.0e-15) * gain_loss;

      vint = agndq + OFFSET_V + settled * (1.0 - $exp(-($realtime - integrate_start) / TAU_NS))
             - (1.0 + ground_sampled / (CF_FF * 1.0e-15)) * ground_share * agnd;
      VOUT = vint;
    end
  end

  // power-down
  always @(negedge EN) VOUT = 0.0;

endmodule
