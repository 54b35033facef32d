// Sequencer checks

`timescale 1ns/1ps

module nbias_sequencer_checks #(
    parameter real PERIOD       = 100.0,
    parameter int  READY_CYCLES = 8,
    parameter bit  CHECK_KNOWN  = 1'b1
) (
    input logic active,
    input logic CLK,
    input logic RST_N,
    input logic EN,
    input logic clamp_on,
    input logic bias_en,
    input logic pump_en,
    input logic READY,
    input logic hold
);

    string name = "bench";
    int   failures = 0;
    int   pump_cycles = 0;
    real  last_pump_cycle = -1.0e9;
    real  clamp_fall = -1.0e9;
    logic clamp_before = 1'bx;
    logic ready_before = 1'bx;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns %s: %s", $realtime, name, message);
    endtask

    // Check each enabled pump cycle
    // A cycle is enabled when pump_en is high at the CLK rising edge, where the clkgen latch
    // closes. pump_en moves only at falling edges or with RST_N, so this read has no race.
    always @(posedge CLK) begin
        if (pump_en === 1'b1) begin
            pump_cycles++;
            if (active) begin
                if (clamp_on !== 1'b0)
                    fail("pump cycle enabled while clamp_on is high");
                else if ($realtime - clamp_fall < 2 * PERIOD)
                    fail($sformatf("pump cycle enabled %0.1f ns after clamp_on fell, under two cycles",
                                   $realtime - clamp_fall));
                if (bias_en !== 1'b1)
                    fail("pump cycle enabled while bias_en is low");
            end
            last_pump_cycle = $realtime;
        end else begin
            pump_cycles = 0;
        end
    end

    // Check for unknown outputs
    always @(CLK) begin
        #1;
        if (CHECK_KNOWN && active && (^{clamp_on, bias_en, pump_en, READY, hold}) === 1'bx)
            fail($sformatf("unknown output (clamp_on, bias_en, pump_en, READY, hold: %b)",
                           {clamp_on, bias_en, pump_en, READY, hold}));
        if (active && RST_N === 1'b0 && hold !== 1'b0)
            fail("hold not low while RST_N is low");
    end

    // Check the clamp against the last pump cycle
    // The last enabled cycle ends one period after its rising edge, and two idle cycles must
    // follow it before the clamp turns on.
    always @(clamp_on) begin
        if (clamp_on === 1'b1 && clamp_before !== 1'b1) begin
            if (active && $realtime - last_pump_cycle - PERIOD < 2 * PERIOD)
                fail($sformatf("clamp_on rose %0.1f ns after the last enabled pump cycle ended, under two cycles",
                               $realtime - last_pump_cycle - PERIOD));
        end else if (clamp_on !== 1'b1 && clamp_before === 1'b1) begin
            clamp_fall = $realtime;
        end
        clamp_before = clamp_on;
    end

    // Check READY against the pump cycles before it
    always @(READY) begin
        if (READY === 1'b1 && ready_before !== 1'b1 && active) begin
            if (pump_cycles < READY_CYCLES)
                fail($sformatf("READY rose after %0d enabled pump cycles, under %0d",
                               pump_cycles, READY_CYCLES));
            if (EN !== 1'b1 || RST_N !== 1'b1)
                fail("READY rose while EN or RST_N is low");
        end
        ready_before = READY;
    end

    // Check that READY and hold fall with EN and RST_N
    always @(negedge EN or negedge RST_N) begin
        #0.001;
        if (active && READY !== 1'b0)
            fail("READY still high 1 ps after EN or RST_N fell");
        if (active && hold !== 1'b0)
            fail("hold still high 1 ps after EN or RST_N fell");
    end

    // Check that hold comes only with READY
    // READY is low from every wake until its first skip, so this also keeps hold low at
    // every wake.
    always @(hold or READY) begin
        #0.001;
        if (active && hold === 1'b1 && READY !== 1'b1)
            fail($sformatf("hold high while READY is %b", READY));
    end

    // Check that hold is low as a wake turns the clamp off
    always @(negedge clamp_on) begin
        #0.001;
        if (active && hold !== 1'b0)
            fail("hold not low as the clamp turns off for a wake");
    end

endmodule
