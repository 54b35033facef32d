// Sequencer reset test

`timescale 1ns/1ps

module nbias_sequencer_reset_lane #(
    parameter int  LANE          = 0,
    parameter bit  CLOCK_START   = 1'b0,
    parameter real RESET_RELEASE = 360.0,
    parameter bit  EN_AT_RESET   = 1'b0,
    parameter int  SEED          = 1
) ();

    localparam real PERIOD        = 100.0;
    localparam int  RESET_EDGES   = 4;
    localparam int  SETTLE_CYCLES = 40;
    localparam int  READY_LIMIT   = 200;
    localparam int  RAMP_CYCLES   = 30;

    // State codes of nbias_sequencer
    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] UNCLAMP = 3'd1;
    localparam logic [2:0] BIAS    = 3'd2;
    localparam logic [2:0] RUN     = 3'd3;
    localparam logic [2:0] STOP    = 3'd4;
    localparam logic [2:0] DRAIN   = 3'd5;

    logic CLK = CLOCK_START;
    logic RST_N = 1'b0;
    logic EN = EN_AT_RESET;
    logic go = 1'b0;
    logic clamp_on, bias_en, pump_en, READY, hold;

    logic   sampling = 1'b0;
    int     unknown_outputs = 0;
    int     samples = 0;
    int     reset_edges = 0;
    int     seed = SEED;
    int     pumped_cycles = 0;
    bit     done = 1'b0;
    string  name;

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

    // Count unknown outputs here, apart from the timing checks
    nbias_sequencer_checks #(.CHECK_KNOWN(1'b0)) checks (
        .active   (sampling),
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

    // Draw go at each falling edge
    // go stays high for the first RAMP_CYCLES pump cycles of a wake, as the comparator holds
    // it while the output ramps from ground, and is then a fixed-seed stimulus, high in about
    // seven cycles of ten, so the sequencer sees pump runs and skips as in regulation.
    always @(posedge CLK) begin
        if (pump_en !== 1'b1)
            pumped_cycles <= 0;
        else if (pumped_cycles < RAMP_CYCLES)
            pumped_cycles <= pumped_cycles + 1;
    end

    always @(negedge CLK) begin
        go <= (pumped_cycles < RAMP_CYCLES) || (($unsigned($random(seed)) % 10) < 7);
    end

    // Count the rising edges of the power-up reset
    always @(posedge CLK) begin
        if (!sampling && RST_N === 1'b0) begin
            reset_edges++;
            if (reset_edges == RESET_EDGES)
                sampling <= 1'b1;
        end
    end

    // Sample the outputs
    task automatic sample(input string where);
        logic [4:0] outputs;
        int unknown;
        outputs = {clamp_on, bias_en, pump_en, READY, hold};
        unknown = 0;
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        samples++;
        if (unknown > 0) begin
            $display("FAIL %0.1f ns lane %0d: %0d unknown outputs %s (clamp_on, bias_en, pump_en, READY, hold: %b)",
                     $realtime, LANE, unknown, where, outputs);
            unknown_outputs += unknown;
        end
    endtask

    always @(CLK) begin
        #1;
        if (sampling)
            sample("after a CLK edge");
    end

    always @(RST_N or EN) begin
        #0.001;
        if (sampling)
            sample("after an input change");
    end

    // Wait for whole cycles
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Wait for a state at a rising edge
    task automatic await_state(input logic [2:0] target, input int limit);
        int waited;
        waited = 0;
        @(posedge CLK);
        #1;
        while (sequencer.state !== target && waited < limit) begin
            @(posedge CLK);
            #1;
            waited++;
        end
        if (sequencer.state !== target) begin
            checks.fail($sformatf("state %0d not reached within %0d cycles", target, limit));
        end
    endtask

    // Wait for READY
    task automatic await_ready();
        int waited;
        waited = 0;
        while (READY !== 1'b1 && waited < READY_LIMIT) begin
            @(posedge CLK);
            #1;
            waited++;
        end
        if (READY !== 1'b1)
            checks.fail($sformatf("READY not high within %0d cycles of a wake-up", READY_LIMIT));
    endtask

    // Bring the sequencer to a state from settled power-down
    // Each state is entered at a rising edge, and the caller gets it 1 ns later.
    task automatic reach(input int stage);
        EN = 1'b0;
        cycles(SETTLE_CYCLES);
        #30;
        case (stage)
            0: begin @(posedge CLK); #1; end
            1: begin EN = 1'b1; await_state(UNCLAMP, 10); end
            2: begin EN = 1'b1; await_state(BIAS, 10); end
            3: begin EN = 1'b1; await_state(RUN, 10); cycles(3); #1; end
            4: begin EN = 1'b1; await_ready(); cycles(3); #1; end
            5: begin EN = 1'b1; await_ready(); cycles(2); #30; EN = 1'b0; await_state(STOP, 10); end
            6: begin EN = 1'b1; await_ready(); cycles(2); #30; EN = 1'b0; await_state(DRAIN, 10); cycles(3); #1; end
        endcase
    endtask

    // Pulse RST_N in every state at both clock levels
    // The widths run from a glitch to twenty cycles, and each pulse starts 19 ns or
    // 69 ns after the rising edge, so it falls while CLK is high or while it is low.
    real widths [7] = '{0.5, 20.0, 40.0, 60.0, 140.0, 450.0, 2000.0};
    string stages [7] = '{"OFF", "UNCLAMP", "BIAS", "RUN before READY", "RUN after READY", "STOP", "DRAIN"};

    initial begin
        name = $sformatf("lane %0d", LANE);
        checks.name = name;

        // Release the power-up reset
        #(RESET_RELEASE);
        RST_N = 1'b1;
        $display("%s: reset released at %0.1f ns after %0d rising edges", name, $realtime, reset_edges);
        if (!sampling)
            checks.fail("reset released before the stated four rising edges");

        // Wake up and release once
        EN = 1'b1;
        await_ready();
        cycles(5);
        EN = 1'b0;
        cycles(SETTLE_CYCLES);
        $display("%s: first wake-up and release done at %0.1f ns", name, $realtime);

        // Pulse RST_N in each state
        for (int stage = 0; stage < 7; stage++) begin
            for (int level = 0; level < 2; level++) begin
                for (int w = 0; w < 7; w++) begin
                    reach(stage);
                    #(level ? 68.0 : 18.0);
                    RST_N = 1'b0;
                    #(widths[w]);
                    RST_N = 1'b1;
                    cycles(4);
                    if (EN === 1'b1) begin
                        await_ready();
                        cycles(3);
                    end
                end
            end
            $display("%s: RST_N pulses in %s done, %0d unknown outputs, %0d failed checks",
                     name, stages[stage], unknown_outputs, checks.failures);
        end

        // Toggle EN while RST_N is low
        reach(4);
        #18;
        RST_N = 1'b0;
        cycles(3);
        #30 EN = 1'b0;
        cycles(2);
        #30 EN = 1'b1;
        cycles(3);
        #40 RST_N = 1'b1;
        await_ready();
        $display("%s: EN moved during reset, %0d unknown outputs", name, unknown_outputs);

        EN = 1'b0;
        cycles(SETTLE_CYCLES);
        $display("%s: done after %0d samples", name, samples);
        done = 1'b1;
    end

endmodule

module nbias_sequencer_reset;

    // Power up four lanes
    // Lanes 0 and 1 release RST_N just after the fourth rising edge, with CLK high and low.
    // Lane 2 holds a long reset with EN high, and lane 3 starts with CLK high.
    nbias_sequencer_reset_lane #(.LANE(0), .CLOCK_START(1'b0), .RESET_RELEASE(360.0),  .SEED(11)) lane0 ();
    nbias_sequencer_reset_lane #(.LANE(1), .CLOCK_START(1'b0), .RESET_RELEASE(410.0),  .SEED(23)) lane1 ();
    nbias_sequencer_reset_lane #(.LANE(2), .CLOCK_START(1'b0), .RESET_RELEASE(2030.0), .EN_AT_RESET(1'b1), .SEED(37)) lane2 ();
    nbias_sequencer_reset_lane #(.LANE(3), .CLOCK_START(1'b1), .RESET_RELEASE(460.0),  .SEED(41)) lane3 ();

    int unknown_outputs;
    int failures;

    // Report when every lane is done
    initial begin
        $display("reset test: four lanes, RST_N low for at least four rising edges at power-up");
        wait (lane0.done && lane1.done && lane2.done && lane3.done);
        unknown_outputs = lane0.unknown_outputs + lane1.unknown_outputs
                        + lane2.unknown_outputs + lane3.unknown_outputs;
        failures = lane0.checks.failures + lane1.checks.failures
                 + lane2.checks.failures + lane3.checks.failures;
        $display("reset test: %0d output samples taken", (lane0.samples + lane1.samples
                 + lane2.samples + lane3.samples) * 5);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
