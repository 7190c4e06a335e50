// gibbous_cap_model: real-number model of the capacitive humidity readout
//
// Each conversion auto-zeroes the integrator while CLK is high, then, while CLK is low,
// drives the sensor from analog ground up to VDD and the selected reference plates from
// analog ground down to VSS, so the net charge lands on Cf. The integrator output moves
// from its auto-zero level by -(CS * (VDD - AGND) - CREF * AGND) / CF, reduced by the OTA's
// finite gain and by a first-order settling over the integrate half. The sample-and-hold
// puts the result on VOUT at the CLK rise and holds it for the whole reset half. Analog
// ground settles after EN with the time constant WAKE_TAU_NS (zero for a settled start), and
// its error at the auto-zero reaches VOUT times one plus (CS + CREF) / CF.

`timescale 1ns / 1ps

module gibbous_cap_model #(
    // capacitances, fF
    parameter real CF_FF = 1200.0,
    parameter real UNIT_FF = 50.0,
    parameter real FIXED_FF = 2800.0,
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
    input logic [4:0] CODE,
    input real VDD,
    input real CS,
    output real VOUT
);

  real agndq;
  real agnd;
  real cref;
  real charge;
  real input_cap;
  real gain_loss;
  real settled;
  real vint;
  realtime integrate_start;
  realtime enable_time;
  real ground_share;
  logic awake;

  initial begin
    VOUT = 0.0;
    awake = 1'b0;
    integrate_start = 0.0;
    enable_time = 0.0;
    ground_share = 0.0;
  end

  always @(posedge EN) enable_time = $realtime;

  // integrate half
  // CODE is taken at the CLK fall, because it may change only in reset. The buffer
  // follows analog ground while the hold capacitor samples, so VOUT is not valid here.
  always @(negedge CLK) begin
    integrate_start = $realtime;
    awake = EN;
    cref = (FIXED_FF + CODE * UNIT_FF) * 1.0e-15;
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
      charge = CS * (VDD - agnd) - cref * agnd;

      input_cap = CS + (SNS_PARASITIC_FF + ARRAY_FF + OTA_INPUT_FF) * 1.0e-15;
      gain_loss = 1.0 / (1.0 + (1.0 + input_cap / (CF_FF * 1.0e-15)) / OTA_GAIN);
      settled = -charge / (CF_FF * 1.0e-15) * gain_loss;

      vint = agndq + OFFSET_V + settled * (1.0 - $exp(-($realtime - integrate_start) / TAU_NS))
             - (1.0 + (CS + cref) / (CF_FF * 1.0e-15)) * ground_share * agnd;
      VOUT = vint;
    end
  end

  // power-down
  always @(negedge EN) VOUT = 0.0;

endmodule
