// Self-checking testbench of gc_sequencer driving the real-number model of the macro
`timescale 1ns / 1ps

module seq_bench_tb;

    localparam realtime Half = 1000.0;
    localparam realtime Tolerance = 0.5;

    logic CLK = 1'b0;
    logic EN;
    logic MODE;
    logic clock_running = 1'b1;
    wire BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD;

    int failures = 0;
    string sdf_file;

    gc_sequencer dut (.CLK, .EN, .MODE, .BIAS_EN, .AGND_EN, .HOLD, .READY, .BRIDGE_EN, .BRG_HOLD);

    // The macro behind the sequencer: HOLD forces the reset half, as the clock generator does,
    // and analog ground settles after its enable. The reference copy is awake throughout.
    localparam real Supply = 1.2;
    localparam real Sensor = 3.2e-12;
    localparam real Tolerance_V = 2.0e-3;
    logic [4:0] code = 5'd16;
    real vout, vout_settled;
    int ready_samples = 0;

    gibbous_cap_model #(.WAKE_TAU_NS(300.0)) macro (
        .CLK(CLK | HOLD), .EN(AGND_EN & BIAS_EN), .CODE(code), .VDD(Supply), .CS(Sensor), .VOUT(vout)
    );
    gibbous_cap_model reference (
        .CLK(CLK), .EN(1'b1), .CODE(code), .VDD(Supply), .CS(Sensor), .VOUT(vout_settled)
    );

    // The kit's model of the delay cell has no delay, so each stage gets the Liberty figures
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file)) sdf_file = "rtl/seq/dlygate4sd3.sdf";
        $sdf_annotate(sdf_file, dut.agnd_delay[0].stage);
        $sdf_annotate(sdf_file, dut.agnd_delay[1].stage);
        $sdf_annotate(sdf_file, dut.agnd_delay[2].stage);
        $sdf_annotate(sdf_file, dut.agnd_delay[3].stage);
        $sdf_annotate(sdf_file, dut.bias_delay[0].stage);
        $sdf_annotate(sdf_file, dut.bias_delay[1].stage);
        $sdf_annotate(sdf_file, dut.bias_delay[2].stage);
        $sdf_annotate(sdf_file, dut.bias_delay[3].stage);
    end

    // 500 kHz clock that can stop at either level
    always begin
        #(Half);
        if (clock_running) CLK = ~CLK;
    end

    // Event times
    realtime last_rise = -1.0e9, last_fall = -1.0e9;
    realtime hold_fell = -1.0e9, hold_rose = -1.0e9;
    realtime ready_rose = -1.0e9;
    realtime agnd_fell = -1.0e9, bias_fell = -1.0e9;
    realtime enable_rose = -1.0e9, enable_fell = -1.0e9;
    realtime bridge_rose = -1.0e9, bridge_fell = -1.0e9;
    realtime brg_fell = -1.0e9;
    int hold_falls = 0, ready_rises = 0;
    int falls_since_enable = 0;
    int bridge_stops_high = 0, bridge_stops_low = 0;
    logic mode_at_fall;

    always @(posedge CLK) last_rise = $realtime;
    always @(negedge CLK) last_fall = $realtime;
    always @(negedge HOLD) begin hold_fell = $realtime; hold_falls++; end
    always @(posedge HOLD) hold_rose = $realtime;
    always @(posedge READY) begin ready_rose = $realtime; ready_rises++; end
    always @(negedge AGND_EN) agnd_fell = $realtime;
    always @(negedge BIAS_EN) bias_fell = $realtime;
    always @(posedge EN) begin enable_rose = $realtime; falls_since_enable = 0; end
    always @(negedge EN) enable_fell = $realtime;
    always @(negedge CLK) begin falls_since_enable++; mode_at_fall = MODE; end

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endfunction

    function automatic void expect_level(input logic value, input logic expected,
                                         input string name, input string step);
        if (value !== expected)
            fail($sformatf("%s: %s is %b, expected %b", step, name, value, expected));
    endfunction

    function automatic void expect_reset(input string step);
        expect_level(READY, 1'b0, "READY", step);
        expect_level(HOLD, 1'b1, "HOLD", step);
        expect_level(AGND_EN, 1'b0, "AGND_EN", step);
        expect_level(BIAS_EN, 1'b0, "BIAS_EN", step);
        expect_level(BRIDGE_EN, 1'b0, "BRIDGE_EN", step);
        expect_level(BRG_HOLD, 1'b0, "BRG_HOLD", step);
    endfunction

    // Monitors
    always @(BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD)
        if ($realtime > 10.0 && ^{BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD} === 1'bx)
            fail($sformatf("an output is unknown: %b%b%b%b%b%b",
                           BIAS_EN, AGND_EN, HOLD, READY, BRIDGE_EN, BRG_HOLD));

    // BRIDGE_EN rises only at the first CLK fall after EN, with MODE high there and the
    // enables already on, and falls only with EN
    always @(posedge BRIDGE_EN) begin
        bridge_rose = $realtime;
        if (CLK !== 1'b0 || $realtime - last_fall > Tolerance)
            fail("BRIDGE_EN rose away from a CLK fall");
        else if (falls_since_enable != 1)
            fail($sformatf("BRIDGE_EN rose at CLK fall %0d after EN, not the first",
                           falls_since_enable));
        else if (mode_at_fall !== 1'b1)
            fail("BRIDGE_EN rose with MODE low at the latching fall");
        if (EN !== 1'b1) fail("BRIDGE_EN rose with EN low");
        if (AGND_EN !== 1'b1 || BIAS_EN !== 1'b1)
            fail("BRIDGE_EN rose ahead of AGND_EN or BIAS_EN");
    end

    always @(negedge BRIDGE_EN) begin
        bridge_fell = $realtime;
        if (EN !== 1'b0 || $realtime - enable_fell > Tolerance)
            fail("BRIDGE_EN fell away from an EN fall");
    end

    // BRG_HOLD covers the half-period from BRIDGE_EN's rise to the next CLK rise
    always @(posedge BRG_HOLD) begin
        if (CLK !== 1'b0 || $realtime - last_fall > Tolerance || falls_since_enable != 1)
            fail("BRG_HOLD rose away from the first CLK fall after EN");
        if (BRIDGE_EN !== 1'b1) fail("BRG_HOLD rose with BRIDGE_EN low");
        if (HOLD !== 1'b1) fail("BRG_HOLD rose with HOLD low");
    end

    always @(negedge BRG_HOLD) begin
        brg_fell = $realtime;
        if (EN !== 1'b0 && !(CLK === 1'b1 && $realtime - last_rise <= Tolerance
                             && last_rise - bridge_rose > Half - Tolerance
                             && last_rise - bridge_rose < Half + Tolerance))
            fail($sformatf("BRG_HOLD fell %0.3f us after BRIDGE_EN rose, not at the next CLK rise",
                           ($realtime - bridge_rose) / 1000.0));
    end

    always @(BRG_HOLD, READY)
        if (BRG_HOLD === 1'b1 && READY === 1'b1) fail("BRG_HOLD and READY both high");

    // READY may rise only at the CLK rise that ends an integrate half begun with HOLD low
    always @(posedge READY) begin
        if (CLK !== 1'b1 || $realtime - last_rise > Tolerance)
            fail("READY rose away from a CLK rise");
        else if (!(HOLD === 1'b0 && hold_fell > hold_rose && last_fall > hold_fell))
            fail("READY rose before a whole integrate half had ended with HOLD low");
    end

    // The ADC samples VOUT 20 ns before each CLK fall. While READY is high there, the sample
    // must be a whole conversion within 2 mV of the settled one.
    always @(posedge CLK) begin
        #(Half - 20.0);
        if (READY === 1'b1 && CLK === 1'b1 && clock_running) begin
            ready_samples++;
            if (vout > vout_settled + Tolerance_V || vout < vout_settled - Tolerance_V)
                fail($sformatf("READY high with VOUT %0.4f V against %0.4f V settled",
                               vout, vout_settled));
        end
    end

    always @(posedge HOLD) begin
        #0.01;
        if (READY !== 1'b0) fail("READY high while HOLD is high");
    end

    always @(posedge EN) begin
        #0.01;
        if (AGND_EN !== 1'b1 || BIAS_EN !== 1'b1) fail("enables did not rise at once with EN");
    end

    // power-down order after every EN fall but the one at time 0
    always @(negedge EN) if ($realtime > 0.0) begin : power_down
        realtime start;
        start = $realtime;
        #0.01;
        if (READY !== 1'b0) fail("READY still high after EN fell");
        if (HOLD !== 1'b1) fail("HOLD still low after EN fell");
        if (AGND_EN !== 1'b1) fail("AGND_EN fell with EN, ahead of its delay");
        if (BIAS_EN !== 1'b1) fail("BIAS_EN fell with EN, ahead of its delay");
        if (BRIDGE_EN !== 1'b0) fail("BRIDGE_EN still high after EN fell");
        if (BRG_HOLD !== 1'b0) fail("BRG_HOLD still high after EN fell");
        #20.0;
        if (EN === 1'b0) begin
            if (AGND_EN !== 1'b0 || BIAS_EN !== 1'b0)
                fail("enables still high 20 ns after EN fell");
            else if (!(agnd_fell > start + 0.5 && bias_fell > agnd_fell + 0.5))
                fail($sformatf("power-down order: EN %0.3f, AGND_EN %0.3f, BIAS_EN %0.3f ns",
                               start, agnd_fell, bias_fell));

            // bridge mode: BRIDGE_EN falls with EN, ahead of AGND_EN
            if (bridge_rose > enable_rose && bridge_rose < start) begin
                if (bridge_fell < start - Tolerance || bridge_fell > start + Tolerance
                    || !(agnd_fell > bridge_fell + 0.5))
                    fail($sformatf("power-down order: EN %0.3f, BRIDGE_EN %0.3f, AGND_EN %0.3f ns",
                                   start, bridge_fell, agnd_fell));
                if (!clock_running && CLK === 1'b1) bridge_stops_high++;
                if (!clock_running && CLK === 1'b0) bridge_stops_low++;
            end
        end
    end

    // Wake-up from the current EN rise, with CLK running and MODE at the given level
    task automatic check_wake(input string step, input logic mode, input bit check_window,
                              output realtime ready_delay);
        realtime enabled, synchronised, released, ready_edge;
        enabled = $realtime;

        // synchronising fall, which latches MODE
        @(negedge CLK);
        synchronised = $realtime;
        #1.0;
        expect_level(BRIDGE_EN, mode, "BRIDGE_EN", {step, ", after the synchronising fall"});
        expect_level(BRG_HOLD, mode, "BRG_HOLD", {step, ", after the synchronising fall"});
        if (mode && (bridge_rose < synchronised - Tolerance
                     || bridge_rose > synchronised + Tolerance))
            fail($sformatf("%s: BRIDGE_EN rose at %0.3f us, the synchronising fall at %0.3f us",
                           step, bridge_rose / 1000.0, synchronised / 1000.0));

        // MODE flipped after the latch, held across the next fall
        MODE = ~mode;

        // the two edges before the release
        repeat (2) begin
            @(CLK);
            #1.0;
            expect_level(HOLD, 1'b1, "HOLD", {step, ", before the third edge"});
            expect_level(BRIDGE_EN, mode, "BRIDGE_EN", {step, ", MODE flipped"});
            expect_level(BRG_HOLD, 1'b0, "BRG_HOLD", {step, ", before the third edge"});
        end

        // HOLD falls on the third edge, a rise
        @(CLK);
        released = $realtime;
        if (CLK !== 1'b1) fail({step, ": the third edge after the synchronising fall is not a rise"});
        #1.0;
        expect_level(HOLD, 1'b0, "HOLD", {step, ", after the third edge"});
        if (hold_fell < released - Tolerance || hold_fell > released + Tolerance)
            fail($sformatf("%s: HOLD fell at %0.3f us, the third edge was at %0.3f us",
                           step, hold_fell / 1000.0, released / 1000.0));
        if (check_window && (released - enabled < 3000.0 || released - enabled > 5000.0 + Tolerance))
            fail($sformatf("%s: HOLD released %0.3f us after EN", step, (released - enabled) / 1000.0));
        expect_level(READY, 1'b0, "READY", {step, ", at the release"});
        if (mode && (released - brg_fell < 2.0 * Half - Tolerance
                     || released - brg_fell > 2.0 * Half + Tolerance))
            fail($sformatf("%s: BRG_HOLD fell %0.3f us before the release, not one CLK period",
                           step, (released - brg_fell) / 1000.0));

        // first integrate half, then the rise that starts its hold
        @(negedge CLK);
        #1.0;
        expect_level(READY, 1'b0, "READY", {step, ", in the first integrate half"});
        @(posedge CLK);
        ready_edge = $realtime;
        #1.0;
        expect_level(READY, 1'b1, "READY", {step, ", at the first valid hold"});
        if (ready_rose < ready_edge - Tolerance || ready_rose > ready_edge + Tolerance)
            fail($sformatf("%s: READY rose at %0.3f us, the first valid hold began at %0.3f us",
                           step, ready_rose / 1000.0, ready_edge / 1000.0));
        if (check_window && ready_edge - enabled > 7000.0 + Tolerance)
            fail($sformatf("%s: READY %0.3f us after EN", step, (ready_edge - enabled) / 1000.0));
        ready_delay = ready_edge - enabled;

        // steady conversions, MODE set back after two edges
        for (int edge_count = 0; edge_count < 4; edge_count++) begin
            @(CLK);
            #1.0;
            expect_level(READY, 1'b1, "READY", {step, ", converting"});
            expect_level(HOLD, 1'b0, "HOLD", {step, ", converting"});
            expect_level(BRIDGE_EN, mode, "BRIDGE_EN", {step, ", converting"});
            expect_level(BRG_HOLD, 1'b0, "BRG_HOLD", {step, ", converting"});
            if (edge_count == 1) MODE = mode;
        end
    endtask

    task automatic stop_clock(input logic level);
        wait (CLK === level);
        clock_running = 1'b0;
    endtask

    realtime phases[4] = '{10.0, 990.0, 1010.0, 1990.0};
    logic modes[2] = '{1'b1, 1'b0};
    realtime ready_delays[2][4];
    realtime ready_delay;
    int falls_before, rises_before;

    initial begin
        // reset with CLK running, EN low by a nonblocking assignment at time 0 so every waiting flop sees it
        EN <= 1'b0;
        MODE <= 1'b0;
        #5000.0;
        expect_reset("reset, CLK running");

        // the whole sequence in the bridge mode, then in the capacitive mode
        foreach (modes[pass]) begin
            logic mode;
            string name;
            mode = modes[pass];
            name = mode ? "bridge mode" : "capacitive mode";

            // wake-up at four phases against CLK, power-down with CLK running
            foreach (phases[i]) begin
                @(posedge CLK);
                #(phases[i]);
                MODE = mode;
                EN = 1'b1;
                check_wake($sformatf("%s, EN %0.0f ns after a CLK rise", name, phases[i]),
                           mode, 1'b1, ready_delays[pass][i]);
                #(700.0 + 600.0 * i);
                EN = 1'b0;
                #3000.0;
                expect_reset({name, ", after power-down, CLK running"});
            end

            // power-down with CLK stopped high and stopped low
            for (int level = 1; level >= 0; level--) begin
                @(posedge CLK);
                #10.0;
                EN = 1'b1;
                check_wake({name, ", wake-up before a CLK stop"}, mode, 1'b1, ready_delay);
                stop_clock(level[0]);
                #2000.0;
                MODE = ~mode;
                #3000.0;
                expect_level(BRIDGE_EN, mode, "BRIDGE_EN",
                             $sformatf("%s, CLK stopped at %0d", name, level));
                MODE = mode;
                EN = 1'b0;
                #5000.0;
                expect_reset($sformatf("%s, power-down, CLK stopped at %0d", name, level));
                clock_running = 1'b1;
                #4000.0;
            end

            // wake-up with CLK stopped: HOLD stays high and MODE waits for the first CLK fall
            stop_clock(1'b0);
            #1000.0;
            falls_before = hold_falls;
            EN = 1'b1;
            #10000.0;
            expect_level(HOLD, 1'b1, "HOLD", {name, ", EN high, CLK stopped"});
            expect_level(READY, 1'b0, "READY", {name, ", EN high, CLK stopped"});
            expect_level(AGND_EN, 1'b1, "AGND_EN", {name, ", EN high, CLK stopped"});
            expect_level(BIAS_EN, 1'b1, "BIAS_EN", {name, ", EN high, CLK stopped"});
            expect_level(BRIDGE_EN, 1'b0, "BRIDGE_EN", {name, ", EN high, CLK stopped"});
            expect_level(BRG_HOLD, 1'b0, "BRG_HOLD", {name, ", EN high, CLK stopped"});
            if (hold_falls != falls_before) fail({name, ": HOLD fell with CLK stopped"});
            clock_running = 1'b1;
            check_wake({name, ", CLK started after EN"}, mode, 1'b0, ready_delay);
            EN = 1'b0;
            #3000.0;

            // EN pulses shorter than a CLK period, one of them across a CLK fall
            for (int i = 0; i < 2; i++) begin
                falls_before = hold_falls;
                rises_before = ready_rises;
                @(posedge CLK);
                #(i == 0 ? 100.0 : 700.0);
                EN = 1'b1;
                #600.0;
                EN = 1'b0;
                #8000.0;
                if (hold_falls != falls_before) fail({name, ": HOLD fell during a short EN pulse"});
                if (ready_rises != rises_before)
                    fail({name, ": READY rose during a short EN pulse"});
                expect_reset({name, ", after a short EN pulse"});
            end

            // short EN drop while converting with MODE changed, which the fresh wake-up takes
            @(posedge CLK);
            #10.0;
            EN = 1'b1;
            check_wake({name, ", wake-up before a short drop"}, mode, 1'b1, ready_delay);
            MODE = ~mode;
            #300.0;
            expect_level(BRIDGE_EN, mode, "BRIDGE_EN", {name, ", MODE changed, converting"});
            EN = 1'b0;
            #300.0;
            EN = 1'b1;
            check_wake({name, ", wake-up after a 300 ns drop"}, ~mode, 1'b1, ready_delay);
            EN = 1'b0;
            #3000.0;
            expect_reset({name, ", end"});
        end

        // READY must not depend on the mode
        foreach (phases[i])
            if (ready_delays[0][i] != ready_delays[1][i])
                fail($sformatf("READY %0.3f us after EN in the bridge mode, %0.3f us in the other",
                               ready_delays[0][i] / 1000.0, ready_delays[1][i] / 1000.0));
        if (bridge_stops_high == 0 || bridge_stops_low == 0)
            fail("no bridge-mode power-down with CLK stopped high and with CLK stopped low");

        if (ready_samples == 0) fail("no ADC sample was taken with READY high");
        $display("ADC samples checked with READY high: %0d", ready_samples);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2.0e6;
        $display("seq_bench_tb: time-out");
        $fatal(1);
    end

endmodule
