// Nbias sequencer

`timescale 1ns/1ps

module nbias_sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic go,
    output logic clamp_on,
    output logic bias_en,
    output logic pump_en,
    output logic READY,
    output logic hold
);

    localparam int READY_CYCLES = 8;
    localparam int DRAIN_CYCLES = 25;
    localparam int PARK_CYCLES  = 4;
    localparam int CLAMP_CYCLES = 8;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        UNCLAMP = 3'd1,
        BIAS    = 3'd2,
        RUN     = 3'd3,
        STOP    = 3'd4,
        DRAIN   = 3'd5
    } state_t;

    state_t     state;
    logic [4:0] timer;
    logic [4:0] pump_cycles;
    logic       enable_meta, enable_sync;
    logic       pump_requested;
    logic [1:0] pump_history;
    logic       pump_quiet;
    logic       ready_held;
    logic       wake_short;
    logic [CLAMP_CYCLES-1:0] clamp_history;
    logic       released;
    logic       bias_next, pump_next;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       parked;
    logic       parked_running;
    logic       park;
    logic       settled;
    logic       clock_parked;
    logic       clock_open;
    logic       clock_gated;

    // Park the clock ahead of the first cell once a mode has settled
    // The OR gate holds the sequencer clock high, so neither the clock gate nor any buffer
    // behind it toggles. A change of EN or RST_N reopens it at once. Each flag is set at a
    // rising edge, while CLK is high, so parking never cuts a clock pulse short.
    assign park = RST_N & ((parked & ~EN) | (parked_running & EN));

    nbias_clock_park clock_park (
        .clock  (CLK),
        .park   (park),
        .parked (clock_parked)
    );

    // Gate the clock once a mode has settled
    assign settled    = (state == OFF && parked && !enable_sync)
                      || (state == RUN && parked_running && enable_sync);
    assign clock_open = !settled || (EN != enable_sync) || !reset_n;

    nbias_clock_gate clock_gate (
        .clock  (clock_parked),
        .enable (clock_open),
        .gated  (clock_gated)
    );

    // Release the reset on a clock edge
    // RST_N clears every flop at once; its release reaches them two edges later, so no
    // flop leaves reset within its recovery time.
    always_ff @(posedge clock_gated or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise EN
    always_ff @(posedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
        end
    end

    // Record the cycles that the clamp has held
    // A wake starts only from wells that the clamp has held for CLAMP_CYCLES, about two time
    // constants of the clamp's budgeted 3.9 kohm at most on 100 pF and nearly ten of the
    // 0.83 kohm measured at tt, so every wake ramps from near ground and its first skip tells
    // a present reference from a missing one. Keep the record free of RST_N, so that a long
    // reset counts as clamped time.
    always_ff @(posedge clock_gated) begin
        clamp_history <= {clamp_history[CLAMP_CYCLES-2:0], clamp_on};
    end

    assign released = &clamp_history;

    // Step the mode sequence
    always_ff @(posedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            state       <= OFF;
            timer       <= '0;
            pump_cycles <= '0;
            ready_held  <= 1'b0;
            wake_short  <= 1'b0;
            bias_next   <= 1'b0;
            parked      <= 1'b0;
            parked_running <= 1'b0;
        end else begin
            timer  <= timer + 5'd1;
            parked <= (state == OFF) && (timer == PARK_CYCLES[4:0]) && !bias_en && !enable_sync;
            parked_running <= (state == RUN) && ready_held && enable_sync;
            case (state)
                OFF: begin
                    bias_next <= 1'b0;
                    if (timer == PARK_CYCLES[4:0])
                        timer <= timer;
                    if (enable_sync && released) begin
                        state <= UNCLAMP;
                        timer <= '0;
                    end
                end
                UNCLAMP: begin
                    if (!enable_sync) begin
                        state <= STOP;
                        timer <= '0;
                    end else if (timer == 5'd1) begin
                        state     <= BIAS;
                        timer     <= '0;
                        bias_next <= 1'b1;
                    end
                end
                BIAS: begin
                    if (!enable_sync) begin
                        state <= STOP;
                        timer <= '0;
                    end else if (timer == 5'd1) begin
                        state       <= RUN;
                        timer       <= '0;
                        pump_cycles <= '0;
                        wake_short  <= 1'b0;
                    end
                end
                RUN: begin
                    if (!enable_sync) begin
                        state      <= STOP;
                        timer      <= '0;
                        ready_held <= 1'b0;
                    end else if (pump_en && go) begin
                        if (pump_cycles != READY_CYCLES[4:0] && !wake_short)
                            pump_cycles <= pump_cycles + 5'd1;
                    end else if (pump_en) begin
                        // Judge the wake at its first skip
                        // A wake from ground into the smallest stated well (50 pF) runs about
                        // 13 cycles at the fast corner before it skips, and a missing reference
                        // skips after one. A skip before READY_CYCLES means a missing
                        // reference, and READY stays low until the next wake.
                        if (pump_cycles == READY_CYCLES[4:0])
                            ready_held <= 1'b1;
                        else
                            wake_short <= 1'b1;
                    end
                end
                // Drain after every stop
                // A wake that started from a biased output would skip early and read as a
                // missing reference, so EN rising again waits in DRAIN for the clamp.
                STOP: begin
                    if (timer == 5'd1) begin
                        timer     <= '0;
                        bias_next <= 1'b1;
                        state     <= DRAIN;
                    end
                end
                DRAIN: begin
                    if (enable_sync && released) begin
                        state <= UNCLAMP;
                        timer <= '0;
                    end else if (timer == DRAIN_CYCLES[4:0] - 5'd1) begin
                        state     <= OFF;
                        timer     <= '0;
                        bias_next <= 1'b0;
                    end
                end
                default: begin
                    state <= OFF;
                    timer <= '0;
                end
            endcase
        end
    end

    // Plan the pump enable with a clocked reset
    // pump_next is high from BIAS on into RUN and low from EN seen low. Clear it at a clock edge
    // while reset_n is low, never at once: RST_N unparks a clock parked high in settled hold,
    // and while CLK is low that makes a falling edge at which pump_requested samples pump_next.
    // An asynchronous clear would race that edge and could drop a pump cycle that the clkgen
    // latch still takes. pump_en itself clears at once. RST_N is read here as well as reset_n,
    // so pump_next is known from the first rising edge of the power-up reset.
    always_ff @(posedge clock_gated) begin
        if (!RST_N || !reset_n)
            pump_next <= 1'b0;
        else if (state == OFF || state == STOP || (state == RUN && !enable_sync))
            pump_next <= 1'b0;
        else if (state == BIAS && enable_sync && timer == 5'd1)
            pump_next <= 1'b1;
    end

    // Track the pump cycles that may have run
    // pump_requested follows pump_next at the falling edge and RST_N does not clear it, so a
    // cycle that RST_N cut off just ahead of a rising edge, which the clkgen latch may still
    // have taken, counts as run.
    always_ff @(negedge clock_gated) begin
        pump_requested <= pump_next;
    end

    always_ff @(posedge clock_gated) begin
        pump_history <= {pump_history[0], pump_requested};
    end

    assign pump_quiet = !pump_requested && (pump_history == 2'b00);

    // Drive the clamp two idle cycles after the last pump cycle
    // clamp_on and the pump history have no reset. RST_N must not raise the clamp while a pump
    // cycle that the clkgen latch has taken still runs, and a flop that RST_N holds cannot
    // count the cycles. Hold RST_N low for at least four CLK cycles at power-up: from the
    // fourth rising edge on every output is known, and a later RST_N pulse of any length
    // keeps them known.
    always_ff @(posedge clock_gated) begin
        clamp_on <= ((state == OFF) || (state == DRAIN)) && pump_quiet;
    end

    // Move pump and bias enables to the falling edge
    // nbias_clkgen latches them while CLK is low, so a change here never cuts a phase short.
    always_ff @(negedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            pump_en <= 1'b0;
        end else begin
            bias_en <= bias_next;
            pump_en <= pump_next;
        end
    end

    // Hold the comparator to strobes in settled regulation
    // hold follows the parked flag of regulation, so it rises one edge after READY and needs no
    // clock edge once the clock is parked. EN and RST_N drop it at once, as they drop READY.
    assign READY = ready_held & EN & RST_N;
    assign hold  = parked_running & EN & RST_N;

endmodule

module nbias_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    // Latch the enable while the clock is low
    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    assign gated = clock & enable_latched;
`endif

endmodule

module nbias_clock_park (
    input  logic clock,
    input  logic park,
    output logic parked
);

    // Keep CLK on the OR gate's own input
    // Synthesis otherwise maps the OR into a gate whose inverted input follows CLK, and that
    // inverter toggles in settled power-down.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or2_1 park_cell (.A(clock), .B(park), .X(parked));
`else
    assign parked = clock | park;
`endif

endmodule
