// Nbias sequencer for d_cosim

`timescale 1ns/1ps

module nbias_sequencer_cosim (
    input  wire [3:0] inputs,
    output wire [4:0] outputs
);

    reg [3:0] known = 4'b0000;
    integer   bit_index;

    // Hold each input at its last known level
    // adc_bridge reports an unknown level between its thresholds, and a 0 to x to 1 step
    // would otherwise count as two clock edges.
    always @(inputs) begin
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
            if (inputs[bit_index] === 1'b0 || inputs[bit_index] === 1'b1)
                known[bit_index] = inputs[bit_index];
    end

    nbias_sequencer sequencer (
        .CLK      (known[3]),
        .RST_N    (known[2]),
        .EN       (known[1]),
        .go       (known[0]),
        .clamp_on (outputs[4]),
        .bias_en  (outputs[3]),
        .pump_en  (outputs[2]),
        .READY    (outputs[1]),
        .hold     (outputs[0])
    );

endmodule
