// Sequencer netlist reset test

`timescale 1ns/1ps

module nbias_sequencer_netlist;

    localparam real PERIOD       = 100.0;
    localparam int  RESET_CYCLES = 10;
    localparam int  RAMP_CYCLES  = 30;
    localparam int  READY_LIMIT  = 200;
    localparam real TAKEN_NS     = 5.0;
    localparam real OFFSET_STEP  = 2.5;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    logic go = 1'b0;
    logic clamp_on, bias_en, pump_en, READY, hold;

    logic checking = 1'b0;
    int   seed = 7;
    int   pumped_cycles = 0;
    int   cases = 0;
    int   unknown_outputs = 0;
    real  pump_fall = -1.0e9;
    real  last_taken = -1.0e9;

    // Synthesised and routed sequencer, from the flow's final netlist
    nbias_sequencer sequencer (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .go       (go),
        .clamp_on (clamp_on),
        .bias_en  (bias_en),
        .pump_en  (pump_en),
        .READY    (READY),
        .hold     (hold)
    );

    nbias_sequencer_checks checks (
        .active   (checking),
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .clamp_on (clamp_on),
        .bias_en  (bias_en),
        .pump_en  (pump_en),
        .READY    (READY),
        .hold     (hold)
    );

    // Drive CLK at 10 MHz
    always #(PERIOD / 2) CLK = ~CLK;

    // Draw go as the reset test does
    always @(posedge CLK) begin
        if (pump_en !== 1'b1)
            pumped_cycles <= 0;
        else if (pumped_cycles < RAMP_CYCLES)
            pumped_cycles <= pumped_cycles + 1;
    end

    always @(negedge CLK) begin
        go <= (pumped_cycles < RAMP_CYCLES) || (($unsigned($random(seed)) % 10) < 7);
    end

    // Count a pump cycle that the clock generator may have taken
    // Count every rising edge at which pump_en is high or fell within the last 5 ns, stricter
    // than the shared checks, since RST_N clears pump_en at any time.
    always @(negedge pump_en) pump_fall = $realtime;

    always @(posedge CLK) begin
        if (pump_en === 1'b1 || $realtime - pump_fall <= TAKEN_NS)
            last_taken = $realtime;
    end

    always @(posedge clamp_on) begin
        if (checking && $realtime - last_taken - PERIOD < 2 * PERIOD)
            checks.fail($sformatf("clamp_on rose %0.1f ns after a pump cycle that may have run ended",
                                  $realtime - last_taken - PERIOD));
    end

    // Count unknown outputs after the power-up reset
    always @(CLK or RST_N) begin
        #0.001;
        if (checking && (^{clamp_on, bias_en, pump_en, READY, hold}) === 1'bx)
            unknown_outputs++;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    // Wait for READY, then for settled hold
    task automatic await_hold();
        int waited;
        waited = 0;
        while (READY !== 1'b1 && waited < READY_LIMIT) begin
            cycles(1);
            waited++;
        end
        cycles(3);
        if (READY !== 1'b1 || hold !== 1'b1)
            checks.fail($sformatf("READY %b and hold %b %0d cycles after the wake started", READY, hold, waited + 3));
    endtask

    // Pulse RST_N from settled hold at every offset in the cycle
    // Each pulse starts OFFSET_STEP apart across the whole period, so RST_N reopens the parked
    // clock at every point of CLK high and low, with widths from a glitch to 20 cycles.
    real widths [5] = '{0.5, 20.0, 60.0, 450.0, 2000.0};

    initial begin
        $display("netlist reset test: RST_N pulses from settled hold at every %0.1f ns of the cycle", OFFSET_STEP);

        // Power up
        // Start the checks 2 ns after the fourth rising edge, past the unit delay of the flops.
        repeat (4) @(posedge CLK);
        #2 checking = 1'b1;
        repeat (RESET_CYCLES - 4) @(posedge CLK);
        #30 RST_N = 1'b1;
        cycles(20);
        #30 EN = 1'b1;
        await_hold();
        $display("netlist: settled hold at %0.1f ns, %0d failed checks", $realtime, checks.failures);

        for (int w = 0; w < 5; w++) begin
            for (real offset = 0.0; offset < PERIOD; offset += OFFSET_STEP) begin
                @(posedge CLK);
                #(offset);
                RST_N = 1'b0;
                #(widths[w]);
                RST_N = 1'b1;
                cycles(4);
                await_hold();
                cases++;
            end
            $display("netlist: RST_N pulses of %0.1f ns done, %0d cases, %0d failed checks, %0d unknown outputs",
                     widths[w], cases, checks.failures, unknown_outputs);
        end

        $display("netlist_cases = %0d", cases);
        $display("netlist_unknown_outputs = %0d", unknown_outputs);
        $display("netlist_failures = %0d", checks.failures + unknown_outputs);
        $finish;
    end

endmodule
