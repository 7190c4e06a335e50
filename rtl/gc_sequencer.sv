// gc_sequencer: wake-up and power-down order of the gibbous-cap blocks
// EN rising turns the bias and analog ground on at once, and the next CLK fall takes MODE into
// BRIDGE_EN, which selects the resistive half-bridge. HOLD keeps the analog clock generator in
// reset until analog ground has settled, counted in CLK edges, and in bridge mode BRG_HOLD has BRG
// shorted to VSS from that fall to the next CLK rise. READY then rises at the first CLK rise
// that starts the hold of a whole conversion. EN low is an asynchronous reset, which drops READY
// and BRIDGE_EN and raises HOLD at once and then turns off analog ground and after it the bias
// through chains of kit delay cells, so the order holds with CLK stopped.
// It is the only reset, so EN must be low while VDD comes up.
module gc_sequencer (
    input  logic CLK,
    input  logic EN,
    input  logic MODE,
    output logic BIAS_EN,
    output logic AGND_EN,
    output logic HOLD,
    output logic READY,
    output logic BRIDGE_EN,
    output logic BRG_HOLD
);

    // HOLD count
    // EN is synchronised on a CLK fall, and HOLD is released on the third CLK edge after that
    // fall, which is always a rise. The release then lands 3 to 5 us after EN, so the auto-zero
    // that ends at the next fall (4 to 6 us) sees analog ground within 0.3 mV, and the first held
    // sample reaches the ADC 6 to 8 us after EN. An EN rise inside the first flop's recovery time
    // can miss its fall, which moves everything by one CLK period but only from the early end, so
    // 8 us still holds. Releasing on a rise keeps the first integrate whole, because HOLD never
    // falls while CLK is low.
    logic enable_seen;
    logic enable_sync;
    logic released;
    logic ready_q;

    always_ff @(negedge CLK or negedge EN)
        if (!EN) enable_seen <= 1'b0;
        else     enable_seen <= 1'b1;

    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            enable_sync <= 1'b0;
            released    <= 1'b0;
            ready_q     <= 1'b0;
        end else begin
            enable_sync <= enable_seen;
            released    <= enable_sync;
            ready_q     <= released;
        end

    assign HOLD  = ~released;
    assign READY = ready_q;

    // Mode capture
    // The mode flop has no reset, so it takes MODE on every CLK fall until enable_seen is set,
    // the setting fall included, and an EN rise inside the recovery time cannot leave the mode
    // untaken. Its output counts only while enable_seen is high, so EN low clears BRIDGE_EN at
    // once. BRG_HOLD is gated with EN so that it cannot pulse while the flops reset.
    logic mode_q;

    always_ff @(negedge CLK)
        if (!enable_seen) mode_q <= MODE;

    assign BRIDGE_EN = mode_q & enable_seen;
    assign BRG_HOLD  = EN & BRIDGE_EN & ~enable_sync;

    // Power-down delays
    // The enables rise with EN through the OR gates and fall only when the delayed copy falls.
    // The bias chain starts from AGND_EN itself, so the bias always goes off after analog ground.
    // dont_touch is given without a value because OpenROAD's Verilog reader takes only a number.
    localparam int Stages = 4;

    logic [Stages:0] agnd_chain;
    logic [Stages:0] bias_chain;

    assign agnd_chain[0] = EN;
    assign bias_chain[0] = AGND_EN;

    for (genvar i = 0; i < Stages; i++) begin : agnd_delay
        (* keep, dont_touch *)
        sg13g2_dlygate4sd3_1 stage (.A(agnd_chain[i]), .X(agnd_chain[i+1]));
    end

    for (genvar i = 0; i < Stages; i++) begin : bias_delay
        (* keep, dont_touch *)
        sg13g2_dlygate4sd3_1 stage (.A(bias_chain[i]), .X(bias_chain[i+1]));
    end

    assign AGND_EN = EN | agnd_chain[Stages];
    assign BIAS_EN = AGND_EN | bias_chain[Stages];

endmodule
