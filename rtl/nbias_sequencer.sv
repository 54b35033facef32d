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
    output logic READY
);

    localparam int READY_CYCLES = 20;
    localparam int DRAIN_CYCLES = 25;
    localparam int PARK_CYCLES  = 4;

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
    logic [1:0] reset_hold;
    logic       ready_held;
    logic       bias_next, pump_next;
    logic       parked;
    logic       settled;
    logic       clock_parked;
    logic       clock_open;
    logic       clock_gated;

    // Park the clock ahead of the first cell in settled power-down
    // The OR gate holds the sequencer clock high, so neither the clock gate nor any buffer
    // behind it toggles. A change of EN or RST_N reopens it at once.
    assign clock_parked = CLK | (parked & ~EN & RST_N);

    // Gate the clock once a mode has settled
    assign settled    = (state == OFF && parked && !enable_sync)
                      || (state == RUN && ready_held && enable_sync);
    assign clock_open = !settled || (EN != enable_sync) || !RST_N;

    nbias_clock_gate clock_gate (
        .clock  (clock_parked),
        .enable (clock_open),
        .gated  (clock_gated)
    );

    // Synchronise EN
    always_ff @(posedge clock_gated or negedge RST_N) begin
        if (!RST_N) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
        end
    end

    // Delay the clamp after reset by two cycles
    // The pump may still be finishing a cycle when RST_N falls, so the clamp waits for two
    // clock edges while pump_en and bias_en fall at once.
    always_ff @(posedge clock_gated) begin
        reset_hold <= {reset_hold[0], ~RST_N};
    end

    // Step the mode sequence
    always_ff @(posedge clock_gated or negedge RST_N) begin
        if (!RST_N) begin
            state       <= OFF;
            timer       <= '0;
            pump_cycles <= '0;
            ready_held  <= 1'b0;
            bias_next   <= 1'b0;
            pump_next   <= 1'b0;
            parked      <= 1'b0;
        end else begin
            timer  <= timer + 5'd1;
            parked <= (state == OFF) && (timer == PARK_CYCLES[4:0]) && !bias_en && !enable_sync;
            case (state)
                OFF: begin
                    bias_next <= 1'b0;
                    pump_next <= 1'b0;
                    if (timer == PARK_CYCLES[4:0])
                        timer <= timer;
                    if (enable_sync) begin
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
                        pump_next   <= 1'b1;
                        pump_cycles <= '0;
                    end
                end
                RUN: begin
                    if (!enable_sync) begin
                        state      <= STOP;
                        timer      <= '0;
                        pump_next  <= 1'b0;
                        ready_held <= 1'b0;
                    end else if (pump_en && go) begin
                        if (pump_cycles != READY_CYCLES[4:0])
                            pump_cycles <= pump_cycles + 5'd1;
                    end else if (pump_en && pump_cycles == READY_CYCLES[4:0]) begin
                        ready_held <= 1'b1;
                    end
                end
                STOP: begin
                    pump_next <= 1'b0;
                    if (timer == 5'd1) begin
                        timer <= '0;
                        if (enable_sync) begin
                            state <= BIAS;
                        end else begin
                            state     <= DRAIN;
                            bias_next <= 1'b1;
                        end
                    end
                end
                DRAIN: begin
                    if (enable_sync) begin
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

    // Drive the clamp
    always_ff @(posedge clock_gated) begin
        if (reset_hold[1])
            clamp_on <= 1'b1;
        else
            clamp_on <= (state == OFF) || (state == DRAIN);
    end

    // Move pump and bias enables to the falling edge
    // nbias_clkgen latches them while CLK is low, so a change here never cuts a phase short.
    always_ff @(negedge clock_gated or negedge RST_N) begin
        if (!RST_N) begin
            bias_en <= 1'b0;
            pump_en <= 1'b0;
        end else begin
            bias_en <= bias_next;
            pump_en <= pump_next;
        end
    end

    assign READY = ready_held & EN & RST_N;

endmodule

module nbias_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clock), .GATE(enable), .GCLK(gated));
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
