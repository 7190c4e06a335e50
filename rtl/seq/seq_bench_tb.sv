// Self-checking testbench of gc_sequencer driving the real-number model of the macro
`timescale 1ns / 1ps

module seq_bench_tb;

    localparam realtime Half = 1000.0;
    localparam realtime Tolerance = 0.5;

    logic CLK = 1'b0;
    logic EN;
    logic clock_running = 1'b1;
    wire BIAS_EN, AGND_EN, HOLD, READY;

    int failures = 0;
    string sdf_file;

    gc_sequencer dut (.CLK, .EN, .BIAS_EN, .AGND_EN, .HOLD, .READY);

    // The macro behind the sequencer: HOLD forces the reset half, as the clock generator does,
    // and analog ground settles after its enable. The reference model was awake from the start.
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
    int hold_falls = 0, ready_rises = 0;

    always @(posedge CLK) last_rise = $realtime;
    always @(negedge CLK) last_fall = $realtime;
    always @(negedge HOLD) begin hold_fell = $realtime; hold_falls++; end
    always @(posedge HOLD) hold_rose = $realtime;
    always @(posedge READY) begin ready_rose = $realtime; ready_rises++; end
    always @(negedge AGND_EN) agnd_fell = $realtime;
    always @(negedge BIAS_EN) bias_fell = $realtime;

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
    endfunction

    // Monitors
    always @(BIAS_EN, AGND_EN, HOLD, READY)
        if ($realtime > 10.0 && ^{BIAS_EN, AGND_EN, HOLD, READY} === 1'bx)
            fail($sformatf("an output is unknown: %b%b%b%b", BIAS_EN, AGND_EN, HOLD, READY));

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
        #20.0;
        if (EN === 1'b0) begin
            if (AGND_EN !== 1'b0 || BIAS_EN !== 1'b0)
                fail("enables still high 20 ns after EN fell");
            else if (!(agnd_fell > start + 0.5 && bias_fell > agnd_fell + 0.5))
                fail($sformatf("power-down order: EN %0.3f, AGND_EN %0.3f, BIAS_EN %0.3f ns",
                               start, agnd_fell, bias_fell));
        end
    end

    // Wake-up from the current EN rise, with CLK running
    task automatic check_wake(input string step, input bit check_window);
        realtime enabled, released, ready_edge;
        enabled = $realtime;

        // synchronising fall, then the two edges before the release
        @(negedge CLK);
        repeat (2) begin
            @(CLK);
            #1.0;
            expect_level(HOLD, 1'b1, "HOLD", {step, ", before the third edge"});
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

        // steady conversions
        repeat (4) begin
            @(CLK);
            #1.0;
            expect_level(READY, 1'b1, "READY", {step, ", converting"});
            expect_level(HOLD, 1'b0, "HOLD", {step, ", converting"});
        end
    endtask

    task automatic stop_clock(input logic level);
        wait (CLK === level);
        clock_running = 1'b0;
    endtask

    realtime phases[4] = '{10.0, 990.0, 1010.0, 1990.0};
    int falls_before, rises_before;

    initial begin
        // reset with CLK running; the nonblocking EN low at time 0 reaches every waiting flop
        EN <= 1'b0;
        #5000.0;
        expect_reset("reset, CLK running");

        // wake-up at four phases against CLK, power-down with CLK running
        foreach (phases[i]) begin
            @(posedge CLK);
            #(phases[i]);
            EN = 1'b1;
            check_wake($sformatf("EN %0.0f ns after a CLK rise", phases[i]), 1'b1);
            #(700.0 + 600.0 * i);
            EN = 1'b0;
            #3000.0;
            expect_reset("after power-down, CLK running");
        end

        // power-down with CLK stopped high and stopped low
        for (int level = 1; level >= 0; level--) begin
            @(posedge CLK);
            #10.0;
            EN = 1'b1;
            check_wake("wake-up before a CLK stop", 1'b1);
            stop_clock(level[0]);
            #5000.0;
            EN = 1'b0;
            #5000.0;
            expect_reset($sformatf("power-down, CLK stopped at %0d", level));
            clock_running = 1'b1;
            #4000.0;
        end

        // wake-up with CLK stopped: HOLD stays high until CLK runs
        stop_clock(1'b0);
        #1000.0;
        falls_before = hold_falls;
        EN = 1'b1;
        #10000.0;
        expect_level(HOLD, 1'b1, "HOLD", "EN high, CLK stopped");
        expect_level(READY, 1'b0, "READY", "EN high, CLK stopped");
        expect_level(AGND_EN, 1'b1, "AGND_EN", "EN high, CLK stopped");
        expect_level(BIAS_EN, 1'b1, "BIAS_EN", "EN high, CLK stopped");
        if (hold_falls != falls_before) fail("HOLD fell with CLK stopped");
        clock_running = 1'b1;
        check_wake("CLK started after EN", 1'b0);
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
            if (hold_falls != falls_before) fail("HOLD fell during a short EN pulse");
            if (ready_rises != rises_before) fail("READY rose during a short EN pulse");
            expect_reset("after a short EN pulse");
        end

        // short EN drop while converting, then a fresh wake-up
        @(posedge CLK);
        #10.0;
        EN = 1'b1;
        check_wake("wake-up before a short drop", 1'b1);
        #300.0;
        EN = 1'b0;
        #300.0;
        EN = 1'b1;
        check_wake("wake-up after a 300 ns drop", 1'b1);
        EN = 1'b0;
        #3000.0;
        expect_reset("end");

        if (ready_samples == 0) fail("no ADC sample was taken with READY high");
        $display("ADC samples checked with READY high: %0d", ready_samples);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1.0e6;
        $display("seq_bench_tb: time-out");
        $fatal(1);
    end

endmodule
