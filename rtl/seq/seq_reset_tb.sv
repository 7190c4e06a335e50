// Reset test of gc_sequencer: every output must be known after EN low from time 0
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int Outputs = 6;

    // one copy with CLK running, one with CLK stopped low, one with CLK stopped high
    logic EN;
    logic MODE;
    logic clk_running;
    logic clk_low;
    logic clk_high;
    wire [Outputs-1:0] running_out, low_out, high_out;

    gc_sequencer running (.CLK(clk_running), .EN, .MODE, .BIAS_EN(running_out[3]),
                          .AGND_EN(running_out[2]), .HOLD(running_out[1]), .READY(running_out[0]),
                          .BRIDGE_EN(running_out[4]), .BRG_HOLD(running_out[5]));
    gc_sequencer stopped_low (.CLK(clk_low), .EN, .MODE, .BIAS_EN(low_out[3]),
                              .AGND_EN(low_out[2]), .HOLD(low_out[1]), .READY(low_out[0]),
                              .BRIDGE_EN(low_out[4]), .BRG_HOLD(low_out[5]));
    gc_sequencer stopped_high (.CLK(clk_high), .EN, .MODE, .BIAS_EN(high_out[3]),
                               .AGND_EN(high_out[2]), .HOLD(high_out[1]), .READY(high_out[0]),
                               .BRIDGE_EN(high_out[4]), .BRG_HOLD(high_out[5]));

    // Nonblocking at time 0, so EN and the clocks are driven after every process waits on them.
    // MODE starts high and toggles, so a mode flop that ignores the reset shows.
    initial begin
        EN <= 1'b0;
        MODE <= 1'b1;
        clk_running <= 1'b0;
        clk_low <= 1'b0;
        clk_high <= 1'b1;
    end

    always #1000 clk_running = ~clk_running;
    always #700 MODE = ~MODE;

    string names[Outputs] = '{"READY", "HOLD", "AGND_EN", "BIAS_EN", "BRIDGE_EN", "BRG_HOLD"};
    int checked = 0;
    int unknown = 0;
    int wrong = 0;

    task automatic check(input string copy, input logic [Outputs-1:0] value);
        // reset levels: HOLD high, every other output low
        logic [Outputs-1:0] expected;
        expected = 6'b000010;
        for (int i = 0; i < Outputs; i++) begin
            checked++;
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown++;
                $display("%s: %s is %b", copy, names[i], value[i]);
            end else if (value[i] !== expected[i]) begin
                wrong++;
                $display("%s: %s is %b after reset", copy, names[i], value[i]);
            end
        end
    endtask

    initial begin
        #10000;
        check("CLK running", running_out);
        check("CLK stopped low", low_out);
        check("CLK stopped high", high_out);
        $display("checked %0d unknown %0d wrong %0d", checked, unknown, wrong);
        $finish;
    end

endmodule
