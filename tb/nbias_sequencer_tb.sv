// Sequencer bench

`timescale 1ns/1ps

module nbias_sequencer_tb;

    localparam real PERIOD         = 100.0;
    localparam int  RESET_CYCLES   = 10;
    localparam int  SETTLE_CYCLES  = 40;
    localparam int  WINDOW_CYCLES  = 20;
    localparam int  WAKE_LIMIT     = 150;
    localparam int  REWAKE_LIMIT   = 1000;
    localparam int  NO_REFERENCE_CYCLES = 3000;
    localparam real LOAD           = 1.0e-6;
    localparam real TIME_LIMIT     = 10.0e6;
    localparam real TARGET_V       = -1.000;
    localparam real BAND_V         = 0.060;
    localparam real WELL           = 100e-12;
    localparam real SMALLEST_WELL  = 50e-12;
    localparam real LARGEST_WELL   = 110e-12;
    localparam int  STROBE_CYCLES  = 4;
    localparam int  HOLD_CYCLES    = 400;
    localparam int  RELEASE_PUMP_EDGES  = 3;
    localparam int  RELEASE_CLAMP_EDGES = 6;

    // State codes of nbias_sequencer
    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] UNCLAMP = 3'd1;
    localparam logic [2:0] BIAS    = 3'd2;
    localparam logic [2:0] RUN     = 3'd3;
    localparam logic [2:0] STOP    = 3'd4;
    localparam logic [2:0] DRAIN   = 3'd5;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    real  VREF = 1.0;
    real  ILOAD = LOAD;
    logic READY;
    real  VNEG;
    real  IDD;

    logic checking = 1'b0;
    int   cases = 0;
    int   gated_edges = 0;
    int   parked_edges = 0;
    int   longest_wait = 0;
    int   last_wait = 0;

    nbias_model model (
        .CLK   (CLK),
        .RST_N (RST_N),
        .EN    (EN),
        .VREF  (VREF),
        .ILOAD (ILOAD),
        .READY (READY),
        .VNEG  (VNEG),
        .IDD   (IDD)
    );

    wire clamp_on = model.sequencer.clamp_on;
    wire bias_en  = model.sequencer.bias_en;
    wire pump_en  = model.sequencer.pump_en;
    wire hold     = model.sequencer.hold;
    wire [2:0] state = model.sequencer.state;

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

    // Check the output at every READY rise
    int ready_pump_cycles = 0;

    always @(posedge READY) begin
        ready_pump_cycles = checks.pump_cycles;
        if (checking && (VNEG < TARGET_V - BAND_V || VNEG > TARGET_V + BAND_V))
            checks.fail($sformatf("READY rose with VNEG at %0.3f V, outside %0.3f V +/- %0.0f mV",
                                  VNEG, TARGET_V, BAND_V * 1e3));
    end

    // Count edges at the sequencer's flops
    always @(model.sequencer.clock_gated) gated_edges++;
    always @(model.sequencer.clock_parked) parked_edges++;

    // Stop a run that hangs
    initial begin
        #(TIME_LIMIT);
        $display("FAIL %0.1f ns bench: simulation time limit reached", $realtime);
        $fatal(1, "bench stopped at its time limit");
    end

    // Wait for whole cycles
    // Every wait ends 1 ns after a rising edge, once the flops have moved.
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    // Wait for a state at a rising edge
    task automatic await_state(input logic [2:0] target, input int limit);
        int waited;
        waited = 0;
        cycles(1);
        while (state !== target && waited < limit) begin
            cycles(1);
            waited++;
        end
        if (state !== target)
            checks.fail($sformatf("state %0d not reached within %0d cycles", target, limit));
    endtask

    // Wait for READY
    // A wake-up from settled power-down gets 150 cycles. A wake-up that starts with the output
    // still near its target gets 1000, since READY then waits for 20 pump cycles that only
    // the load current calls for.
    task automatic await_ready(input int limit);
        int waited;
        waited = 0;
        while (READY !== 1'b1 && waited < limit) begin
            cycles(1);
            waited++;
        end
        last_wait = waited;
        if (waited > longest_wait)
            longest_wait = waited;
        if (READY !== 1'b1)
            checks.fail($sformatf("READY not high within %0d cycles of a wake-up (VNEG %0.3f V)",
                                  limit, VNEG));
    endtask

    // Check settled power-down
    // Power-down has settled 40 cycles after the last change of EN or RST_N. From then on
    // neither the gated clock nor the parked clock ahead of the gate may move.
    task automatic settle_powerdown();
        cycles(SETTLE_CYCLES);
        if (clamp_on !== 1'b1 || bias_en !== 1'b0 || pump_en !== 1'b0 || READY !== 1'b0)
            checks.fail($sformatf("power-down not settled: clamp_on %b, bias_en %b, pump_en %b, READY %b",
                                  clamp_on, bias_en, pump_en, READY));
        gated_edges  = 0;
        parked_edges = 0;
        cycles(WINDOW_CYCLES);
        if (gated_edges != 0 || parked_edges != 0)
            checks.fail($sformatf("%0d gated and %0d parked clock edges in %0d cycles of settled power-down",
                                  gated_edges, parked_edges, WINDOW_CYCLES));
    endtask

    // Check settled regulation
    // Regulation has settled three cycles after READY rose. From then on neither the gated
    // clock nor the parked clock ahead of the gate may move.
    task automatic settle_regulation(input int limit);
        await_ready(limit);
        cycles(3);
        gated_edges  = 0;
        parked_edges = 0;
        cycles(WINDOW_CYCLES);
        if (gated_edges != 0 || parked_edges != 0)
            checks.fail($sformatf("%0d gated and %0d parked clock edges in %0d cycles of settled regulation",
                                  gated_edges, parked_edges, WINDOW_CYCLES));
        if (READY !== 1'b1)
            checks.fail("READY fell in settled regulation");
    endtask

    // Bring the sequencer to a stage from settled power-down
    // Stages: 0 OFF, 1 UNCLAMP, 2 BIAS, 3 RUN before READY, 4 RUN after READY, 5 STOP,
    // 6 DRAIN. Each returns 1 ns after the rising edge that entered the state.
    task automatic reach(input int stage);
        if (EN !== 1'b0) begin
            #30 EN = 1'b0;
            settle_powerdown();
        end
        #30;
        case (stage)
            0: cycles(1);
            1: begin EN = 1'b1; await_state(UNCLAMP, 10); end
            2: begin EN = 1'b1; await_state(BIAS, 10); end
            3: begin EN = 1'b1; await_state(RUN, 10); cycles(3); end
            4: begin EN = 1'b1; await_ready(WAKE_LIMIT); cycles(3); end
            5: begin EN = 1'b1; await_ready(WAKE_LIMIT); cycles(2); #30 EN = 1'b0; await_state(STOP, 10); end
            6: begin EN = 1'b1; await_ready(WAKE_LIMIT); cycles(2); #30 EN = 1'b0; await_state(DRAIN, 10); cycles(3); end
        endcase
    endtask

    // Change EN or RST_N once
    // Actions: 0 EN step, 1 EN pulse of 20 ns within the clock level, 2 EN pulse of 60 ns
    // across the next CLK edge, 3 RST_N low for five cycles, 4 and 5 RST_N pulses as for EN.
    task automatic act(input int action);
        case (action)
            0: EN = ~EN;
            1: begin EN = ~EN; #20 EN = ~EN; end
            2: begin EN = ~EN; #60 EN = ~EN; end
            3: begin RST_N = 1'b0; #(5 * PERIOD) RST_N = 1'b1; end
            4: begin RST_N = 1'b0; #20 RST_N = 1'b1; end
            5: begin RST_N = 1'b0; #60 RST_N = 1'b1; end
        endcase
    endtask

    // Bring the sequencer to a phase of the strobe in settled hold
    // The model's prescaler counts the CLK falling edges since hold rose, and the comparator
    // decides at the fourth. Each return is 1 ns after a rising edge at which the count is
    // phase, so the next falling edge is a strobe for phase 3. READY must stay high meanwhile.
    task automatic reach_hold(input int phase);
        int waited;
        reach(4);
        waited = 0;
        while ((hold !== 1'b1 || model.prescaler != phase) && waited < 4 * STROBE_CYCLES) begin
            cycles(1);
            waited++;
            if (READY !== 1'b1)
                checks.fail("READY fell in settled hold");
        end
        if (hold !== 1'b1 || model.prescaler != phase)
            checks.fail($sformatf("hold at prescaler phase %0d not reached", phase));
    endtask

    // Time a release in rising edges
    // From EN falling, pump_en falls after RELEASE_PUMP_EDGES rising edges and clamp_on rises
    // at edge RELEASE_CLAMP_EDGES, as they did before the sequencer had a hold mode.
    int rising_edges = 0;
    int pump_fall_edge = -1;
    int clamp_rise_edge = -1;

    always @(posedge CLK) rising_edges++;
    always @(negedge pump_en) pump_fall_edge = rising_edges;
    always @(posedge clamp_on) clamp_rise_edge = rising_edges;

    task automatic time_release();
        int start;
        start = rising_edges;
        pump_fall_edge = -1;
        clamp_rise_edge = -1;
        EN = 1'b0;
        cycles(3 * RELEASE_CLAMP_EDGES);
        if (pump_fall_edge - start != RELEASE_PUMP_EDGES || clamp_rise_edge - start != RELEASE_CLAMP_EDGES)
            checks.fail($sformatf("release took %0d rising edges to pump_en falling and %0d to clamp_on rising, not %0d and %0d",
                                  pump_fall_edge - start, clamp_rise_edge - start,
                                  RELEASE_PUMP_EDGES, RELEASE_CLAMP_EDGES));
    endtask

    // Wake into a well and release it
    task automatic wake_well(input real well, input string name);
        int failed_before;
        failed_before = checks.failures;
        model.well_capacitance = well;
        #30 EN = 1'b1;
        settle_regulation(WAKE_LIMIT);
        $display("%s well, %0.0f pF: READY %0d cycles after EN and %0d enabled pump cycles, VNEG %0.3f V, hold %b, %0d failed checks",
                 name, well * 1e12, last_wait, ready_pump_cycles, VNEG, hold, checks.failures - failed_before);
        #30 EN = 1'b0;
        settle_powerdown();
        model.well_capacitance = WELL;
    endtask

    // Wake up with the reference missing
    // READY must stay low for 3,000 cycles, five times as long as the load took to
    // gather 20 pump cycles when the sequencer counted them over the whole wake.
    task automatic wake_without_reference(input real well);
        int failed_before;
        #30 EN = 1'b0;
        settle_powerdown();
        VREF = 0.0;
        model.well_capacitance = well;
        failed_before = checks.failures;
        #30 EN = 1'b1;
        repeat (NO_REFERENCE_CYCLES) begin
            @(posedge CLK);
            #1;
            if (READY !== 1'b0) begin
                checks.fail($sformatf("READY high with the reference missing (VNEG %0.3f V)", VNEG));
                break;
            end
        end
        $display("no reference, %0.0f pF: VNEG %0.3f V after %0d cycles, %0d failed checks",
                 well * 1e12, VNEG, NO_REFERENCE_CYCLES, checks.failures - failed_before);
        #30 EN = 1'b0;
        settle_powerdown();
        VREF = 1.0;
        model.well_capacitance = WELL;
    endtask

    // Run the cases of the stated load range
    task automatic load_cases();
        wake_well(SMALLEST_WELL, "smallest");
        wake_well(LARGEST_WELL, "largest");
        wake_without_reference(SMALLEST_WELL);
    endtask

    string stages [7] = '{"OFF", "UNCLAMP", "BIAS", "RUN before READY", "RUN after READY", "STOP", "DRAIN"};
    string actions [6] = '{"EN step", "EN pulse 20 ns", "EN pulse 60 ns", "RST_N low 5 cycles",
                           "RST_N pulse 20 ns", "RST_N pulse 60 ns"};
    string levels [2] = '{"CLK high", "CLK low"};
    string starts [2] = '{"parked power-down", "a reset"};
    int    hold_actions [4] = '{0, 2, 3, 4};

    initial begin
        int failed_before;
        int decisions_before;
        real lowest;
        real highest;
        bit only_loads;

        only_loads = $test$plusargs("only_loads");
        $display("sequencer bench: model with +nbias_params, CLK 10 MHz, load %0.1f uA%s", LOAD * 1e6,
                 only_loads ? ", load range cases only" : "");

        // Power up with RST_N low
        // The checks start at the fourth rising edge, the least reset that the RTL asks for.
        repeat (4) @(posedge CLK);
        checking = 1'b1;
        repeat (RESET_CYCLES - 4) @(posedge CLK);
        #30 RST_N = 1'b1;
        settle_powerdown();
        $display("power-up: settled in power-down at %0.1f ns, %0d failed checks", $realtime, checks.failures);

        if (only_loads) begin
            load_cases();
            $display("sequencer bench: load range cases done");
            $display("failures = %0d", checks.failures);
            $finish;
        end

        // Wake up and release once
        #30 EN = 1'b1;
        settle_regulation(WAKE_LIMIT);
        $display("wake-up: READY %0d cycles after EN, VNEG %0.3f V", last_wait, VNEG);

        // Hold the wells for 400 cycles
        // READY stays high, the output stays in band, and the comparator decides once in four.
        failed_before = checks.failures;
        decisions_before = model.decisions;
        lowest = 0.0;
        highest = -2.0;
        repeat (HOLD_CYCLES) begin
            cycles(1);
            if (READY !== 1'b1 || hold !== 1'b1)
                checks.fail($sformatf("READY %b and hold %b in settled hold", READY, hold));
            lowest = (VNEG < lowest) ? VNEG : lowest;
            highest = (VNEG > highest) ? VNEG : highest;
        end
        if (model.decisions - decisions_before != HOLD_CYCLES / STROBE_CYCLES)
            checks.fail($sformatf("%0d comparator decisions in %0d cycles of hold, not %0d",
                                  model.decisions - decisions_before, HOLD_CYCLES, HOLD_CYCLES / STROBE_CYCLES));
        if (lowest < TARGET_V - BAND_V || highest > TARGET_V + BAND_V)
            checks.fail($sformatf("output %0.3f to %0.3f V in hold", lowest, highest));
        $display("hold: %0d decisions in %0d cycles, output %0.3f to %0.3f V, %0d failed checks",
                 model.decisions - decisions_before, HOLD_CYCLES, lowest, highest,
                 checks.failures - failed_before);

        #30 EN = 1'b0;
        settle_powerdown();
        $display("release: settled in power-down, VNEG %0.3f V", VNEG);

        // Change EN or RST_N at each phase of the strobe in settled hold
        // The actions are the EN step, the EN pulse of 60 ns and RST_N low for five cycles and
        // for 20 ns, at each of the four cycles of the strobe and at both clock levels. An EN
        // step must release with the timing of a sequencer without hold.
        for (int phase = 0; phase < STROBE_CYCLES; phase++) begin
            for (int level = 0; level < 2; level++) begin
                for (int index = 0; index < 4; index++) begin
                    failed_before = checks.failures;
                    reach_hold(phase);
                    #(level ? 69.0 : 19.0);
                    if (hold_actions[index] == 0) begin
                        time_release();
                    end else begin
                        act(hold_actions[index]);
                    end
                    if (EN === 1'b1)
                        settle_regulation(REWAKE_LIMIT);
                    else
                        settle_powerdown();
                    cases++;
                    $display("case %0d: %s in hold at strobe phase %0d while %s, %0d failed checks",
                             cases, actions[hold_actions[index]], phase, levels[level],
                             checks.failures - failed_before);
                end
            end
        end

        // Change EN and RST_N in every state
        for (int stage = 0; stage < 7; stage++) begin
            for (int level = 0; level < 2; level++) begin
                for (int action = 0; action < 6; action++) begin
                    failed_before = checks.failures;
                    reach(stage);
                    #(level ? 69.0 : 19.0);
                    act(action);
                    if (EN === 1'b1)
                        settle_regulation(REWAKE_LIMIT);
                    else
                        settle_powerdown();
                    cases++;
                    $display("case %0d: %s in %s while %s, %0d failed checks",
                             cases, actions[action], stages[stage], levels[level],
                             checks.failures - failed_before);
                end
            end
        end

        // Drop EN for a few cycles at each point of a wake-up
        // The synchroniser moves each change of EN by two cycles, so a sweep over the cycle
        // offset reaches every transition of the mode sequence. A wake-up starts from parked
        // power-down, or from OFF just after a reset, before the clock is parked.
        for (int start = 0; start < 2; start++) begin
            for (int offset = 0; offset < 10; offset++) begin
                for (int width = 1; width <= 3; width++) begin
                    failed_before = checks.failures;
                    reach(0);
                    if (start == 1) begin
                        #19 RST_N = 1'b0;
                        cycles(5);
                        #19 RST_N = 1'b1;
                        cycles(1);
                    end
                    #29 EN = 1'b1;
                    cycles(offset);
                    #(offset % 2 ? 69.0 : 19.0) EN = 1'b0;
                    cycles(width);
                    #19 EN = 1'b1;
                    settle_regulation(REWAKE_LIMIT);
                    cases++;
                    $display("case %0d: EN low for %0d cycles, %0d cycles into a wake-up from %s, %0d failed checks",
                             cases, width, offset, starts[start], checks.failures - failed_before);
                end
            end
        end

        // Raise EN again at each point of a release
        for (int offset = 0; offset < 34; offset += (offset < 8 || offset > 24) ? 1 : 4) begin
            failed_before = checks.failures;
            reach(4);
            #29 EN = 1'b0;
            cycles(offset);
            #(offset % 2 ? 69.0 : 19.0) EN = 1'b1;
            settle_regulation(REWAKE_LIMIT);
            cases++;
            $display("case %0d: EN high again %0d cycles into a release, %0d failed checks",
                     cases, offset, checks.failures - failed_before);
        end

        // Wake up with the reference missing, then into the stated load range
        wake_without_reference(WELL);
        load_cases();

        // Wake up with no load
        ILOAD = 0.0;
        #30 EN = 1'b1;
        settle_regulation(WAKE_LIMIT);
        $display("no load: READY %0d cycles after EN, VNEG %0.3f V", last_wait, VNEG);
        #30 EN = 1'b0;
        settle_powerdown();

        $display("sequencer bench: %0d cases done, longest wait for READY %0d cycles", cases, longest_wait);
        $display("failures = %0d", checks.failures);
        $finish;
    end

endmodule
