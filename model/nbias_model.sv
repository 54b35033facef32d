// Nbias real-number model

`timescale 1ns/1ps

module nbias_model (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  real  VREF,
    input  real  ILOAD,
    output logic READY,
    output real  VNEG,
    output real  IDD
);

    localparam real STEP_NS          = 1.0;
    localparam int  LEVELS           = 5;
    localparam int  PARAMETERS       = 30;
    localparam int  STROBE_CYCLES    = 4;

    // Block parameters, in the units that their names carry
    real vdd_v;
    real pump_charge_pc [0:LEVELS-1];
    real pump_supply_pc [0:LEVELS-1];
    real pump_idle_na;
    real pump_powerdown_na;
    real pump_handover_rise_ns;
    real pump_handover_fall_ns;
    real clkgen_strobe_pc;
    real clkgen_cycle_pc;
    real clkgen_hold_na;
    real clkgen_powerdown_na;
    real comparator_offset_mv;
    real comparator_delay_ns;
    real comparator_decision_pc;
    real comparator_powerdown_na;
    real divider_null_v;
    real divider_current_ua;
    real divider_na;
    real divider_powerdown_na;
    real clamp_resistance_kohm;
    real clamp_released_na;
    real clamp_powerdown_na;

    // Well capacitance, F
    // 100 pF unless +well_capacitance_pf=N is given; a bench may also set it while it runs.
    real well_capacitance;

    // Derived block figures
    real divider_ratio;
    real divider_resistance;
    real clamp_resistance;

    logic clamp_on;
    logic bias_en;
    logic pump_en;
    logic hold;
    logic go;
    logic gate_enable;
    logic cycle_enabled;
    logic strobe;
    int   prescaler;
    int   decisions;
    real  step_charge;
    bit   found [0:PARAMETERS-1];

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

    // Read the parameter file
    initial begin : read_parameters
        string  path;
        string  line;
        string  name;
        string  equals;
        real    value;
        integer file;
        integer fields;
        integer line_number;

        for (int index = 0; index < PARAMETERS; index++)
            found[index] = 1'b0;
        if ($value$plusargs("well_capacitance_pf=%f", value))
            well_capacitance = value * 1e-12;
        else
            well_capacitance = 100e-12;
        if (!$value$plusargs("nbias_params=%s", path))
            $fatal(1, "nbias_model: no +nbias_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "nbias_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            name   = "";
            equals = "";
            fields = $sscanf(line, "%s %s %f", name, equals, value);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "*")
                continue;
            if (fields != 3 || equals != "=")
                $fatal(1, "nbias_model: %s line %0d is not 'name = value': %s", path, line_number, line);
            store(name, value);
        end
        $fclose(file);

        for (int index = 0; index < PARAMETERS; index++)
            if (!found[index])
                $fatal(1, "nbias_model: %s lacks parameter %s", path, parameter_name(index));

        derive();
    end

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "vdd_v";
            1:  return "pump_charge_000_pc";
            2:  return "pump_charge_025_pc";
            3:  return "pump_charge_050_pc";
            4:  return "pump_charge_075_pc";
            5:  return "pump_charge_100_pc";
            6:  return "pump_supply_000_pc";
            7:  return "pump_supply_025_pc";
            8:  return "pump_supply_050_pc";
            9:  return "pump_supply_075_pc";
            10: return "pump_supply_100_pc";
            11: return "pump_idle_na";
            12: return "pump_handover_rise_ns";
            13: return "pump_handover_fall_ns";
            14: return "clkgen_strobe_pc";
            15: return "clkgen_cycle_pc";
            16: return "clkgen_powerdown_na";
            17: return "comparator_offset_mv";
            18: return "comparator_delay_ns";
            19: return "comparator_decision_pc";
            20: return "comparator_powerdown_na";
            21: return "divider_null_v";
            22: return "divider_current_ua";
            23: return "clamp_resistance_kohm";
            24: return "clamp_released_na";
            25: return "pump_powerdown_na";
            26: return "divider_na";
            27: return "divider_powerdown_na";
            28: return "clamp_powerdown_na";
            29: return "clkgen_hold_na";
            default: return "";
        endcase
    endfunction

    task automatic store(input string name, input real value);
        int index;

        index = -1;
        for (int candidate = 0; candidate < PARAMETERS; candidate++)
            if (parameter_name(candidate) == name)
                index = candidate;

        case (index)
            0:  vdd_v = value;
            1, 2, 3, 4, 5:  pump_charge_pc[index - 1] = value;
            6, 7, 8, 9, 10: pump_supply_pc[index - 6] = value;
            11: pump_idle_na = value;
            12: pump_handover_rise_ns = value;
            13: pump_handover_fall_ns = value;
            14: clkgen_strobe_pc = value;
            15: clkgen_cycle_pc = value;
            16: clkgen_powerdown_na = value;
            17: comparator_offset_mv = value;
            18: comparator_delay_ns = value;
            19: comparator_decision_pc = value;
            20: comparator_powerdown_na = value;
            21: divider_null_v = value;
            22: divider_current_ua = value;
            23: clamp_resistance_kohm = value;
            24: clamp_released_na = value;
            25: pump_powerdown_na = value;
            26: divider_na = value;
            27: divider_powerdown_na = value;
            28: clamp_powerdown_na = value;
            29: clkgen_hold_na = value;
            default: ;
        endcase
        if (index >= 0)
            found[index] = 1'b1;
    endtask

    // Derive the divider ratio and the resistances
    // The midpoint is VNEG + (VREF - VNEG) * ratio, which is 0 V at the null with VREF = 1.0 V.
    task automatic derive();
        divider_ratio      = -divider_null_v / (1.0 - divider_null_v);
        divider_resistance = (1.0 - divider_null_v) / (divider_current_ua * 1e-6);
        clamp_resistance   = clamp_resistance_kohm * 1e3;
    endtask

    // Interpolate a per-transfer charge over the output level, pC
    // Below -1.0 V the last segment is extended.
    function automatic real interpolate(input real at_000, input real at_025, input real at_050,
                                        input real at_075, input real at_100, input real output_v);
        real depth;

        depth = -output_v / 0.25;
        if (depth <= 0.0)
            return at_000;
        if (depth < 1.0)
            return at_000 + depth * (at_025 - at_000);
        if (depth < 2.0)
            return at_025 + (depth - 1.0) * (at_050 - at_025);
        if (depth < 3.0)
            return at_050 + (depth - 2.0) * (at_075 - at_050);
        return at_075 + (depth - 3.0) * (at_100 - at_075);
    endfunction

    function automatic real pump_charge(input real output_v);
        return interpolate(pump_charge_pc[0], pump_charge_pc[1], pump_charge_pc[2],
                           pump_charge_pc[3], pump_charge_pc[4], output_v);
    endfunction

    function automatic real pump_supply(input real output_v);
        return interpolate(pump_supply_pc[0], pump_supply_pc[1], pump_supply_pc[2],
                           pump_supply_pc[3], pump_supply_pc[4], output_v);
    endfunction

    // Return the local slope of the pump charge, F
    // A transfer into a free output moves it by Q / (C + dQ/dV) rather than Q / C, since the
    // pump delivers less as the output follows it down.
    function automatic real pump_slope(input real output_v);
        return (pump_charge(output_v + 0.01) - pump_charge(output_v - 0.01)) / 0.02 * 1e-12;
    endfunction

    // Transfer one flying capacitor into the output
    task automatic transfer();
        real charge;

        charge      = pump_charge(VNEG) * 1e-12;
        step_charge = step_charge + pump_supply(VNEG) * 1e-12;
        VNEG        = VNEG - charge / (well_capacitance + pump_slope(VNEG));
    endtask

    // Decide at each falling edge of CLK, or at strobes in hold
    // The comparator is clocked only while bias_en is high, and its latch holds go otherwise.
    // While hold is high a divide-by-four prescaler clocks it on every fourth CLK low half,
    // the first after the fourth falling edge; hold low restarts the prescaler and the
    // comparator decides every cycle again. Each decision costs the comparator's charge and
    // one ungated cycle of the clock generator.
    initial begin
        go        = 1'b0;
        strobe    = 1'b1;
        prescaler = 0;
        decisions = 0;
    end

    always @(negedge CLK) begin : compare
        real midpoint;
        real decision_delay;

        if (hold !== 1'b1) begin
            strobe    = 1'b1;
            prescaler = 0;
        end else begin
            strobe    = (prescaler == STROBE_CYCLES - 1);
            prescaler = (prescaler + 1) % STROBE_CYCLES;
        end
        if (bias_en === 1'b1 && strobe) begin
            midpoint       = VNEG + (VREF - VNEG) * divider_ratio;
            decision_delay = comparator_delay_ns;
            go <= #(decision_delay) (midpoint > comparator_offset_mv * 1e-3);
            decisions++;
            step_charge = step_charge + (comparator_decision_pc + clkgen_strobe_pc) * 1e-12;
        end
    end

    // Latch the clock gate while CLK is low
    // In hold the latch takes go only in a strobe's low half, so a held go runs no cycle.
    always_latch begin
        if (!CLK)
            gate_enable = pump_en && go && strobe;
    end

    // Run or skip a whole pump cycle
    initial cycle_enabled = 1'b0;

    always @(posedge CLK) begin
        cycle_enabled = (gate_enable === 1'b1);
        if (cycle_enabled) begin
            step_charge = step_charge + clkgen_cycle_pc * 1e-12;
            #(pump_handover_rise_ns) transfer();
        end
    end

    always @(negedge CLK) begin
        if (cycle_enabled)
            #(pump_handover_fall_ns) transfer();
    end

    // Integrate the output and the supply current
    initial begin
        VNEG        = 0.0;
        IDD         = 0.0;
        step_charge = 0.0;
    end

    always #(STEP_NS) begin : integrate
        real current;
        real quiescent;

        current = ILOAD;
        if (bias_en === 1'b1)
            current = current + (VREF - VNEG) / divider_resistance;
        if (clamp_on === 1'b1)
            current = current - VNEG / clamp_resistance;
        VNEG = VNEG + current * STEP_NS * 1e-9 / well_capacitance;

        if (bias_en === 1'b1)
            quiescent = (pump_idle_na + divider_na + comparator_powerdown_na) * 1e-9;
        else
            quiescent = (pump_powerdown_na + clkgen_powerdown_na + comparator_powerdown_na
                         + divider_powerdown_na) * 1e-9;
        if (bias_en === 1'b1 && hold === 1'b1)
            quiescent = quiescent + clkgen_hold_na * 1e-9;
        if (clamp_on === 1'b1)
            quiescent = quiescent + clamp_powerdown_na * 1e-9;
        else
            quiescent = quiescent + clamp_released_na * 1e-9;
        IDD         = quiescent + step_charge / (STEP_NS * 1e-9);
        step_charge = 0.0;
    end

endmodule
