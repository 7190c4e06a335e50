`timescale 1ns / 1ps

module model_tb;
  `include "model_parameters.svh"

  logic clk = 1'b1;
  logic en = 1'b1;
  logic [4:0] code = 5'd0;
  real vdd = 1.2;
  real cs = 3.2e-12;
  logic bridge = 1'b0;
  real vbrg = 0.0;
  real vout;

  gibbous_cap_model #(${parameters}) dut (
      .CLK(clk), .EN(en), .BRIDGE(bridge), .CODE(code), .VDD(vdd), .CS(cs), .VBRG(vbrg), .VOUT(vout));

  always #${half_period_ns} clk = ~clk;

  // each point is set in the reset half and read 20 ns before the CLK fall that ends its hold
  initial begin
    #200;
${points}
    $finish;
  end
endmodule
