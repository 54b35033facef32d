// Nbias model sleep-wake run

`timescale 1ns/1ps

module nbias_model_run;

    localparam real CLOCK_PERIOD_NS = 100.0;
    localparam real CLOCK_DELAY_NS  = 20.5;
    localparam real RESET_NS        = 450.5;
    localparam real FIRST_ENABLE_NS = 1000.5;
    localparam real LOAD_NS         = 350.0;
    localparam real AWAKE_NS        = 25000.0;
    localparam real ASLEEP_NS       = 10000.0;
    localparam real HOLD_WINDOW_NS  = 10000.0;
    localparam real PARKED_WINDOW_NS = 4000.0;
    localparam real SAMPLE_NS       = 1.0;
    localparam int  AWAKE_SAMPLES   = 25000;
    localparam real TARGET_V        = -1.000;
    localparam real BAND_V          = 0.060;

    logic CLK;
    logic RST_N;
    logic EN;
    real  VREF;
    real  ILOAD;
    logic READY;
    real  VNEG;
    real  IDD;

    int   cycles;
    real  load_a;
    real  vdd_v;
    real  bank_flops;
    real  bank_leakage_0v_na;
    real  bank_leakage_1v_na;
    bit   bank_found [0:3];

    // Figures of each cycle
    real  enabled_at;
    real  released_at;
    real  last_outside;
    int   last_outside_sample;
    int   awake_sample;
    real  energy;
    real  energy_trace [0:AWAKE_SAMPLES];
    real  wake_energy;
    real  wake_excess;
    real  release_energy;
    real  hold_charge;
    real  hold_output;
    real  hold_low;
    real  hold_high;
    real  parked_charge;
    bit   awake;

    real  wake_first_us;
    real  wake_sum_us;
    real  wake_min_us;
    real  wake_max_us;
    real  wake_energy_sum;
    real  wake_excess_sum;
    real  release_energy_sum;
    real  hold_current_sum;
    real  parked_current_sum;
    real  output_sum;
    real  output_low;
    real  output_high;
    real  ripple_max;
    int   ready_missed;
    int   decisions_before;
    real  duty_sum;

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

    // Read the run settings and the bank figures
    initial begin : settings
        string  path;
        string  line;
        string  name;
        string  equals;
        real    value;
        integer file;

        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 100;
        if (!$value$plusargs("iload=%f", load_a))
            load_a = 1e-6;
        if (!$value$plusargs("nbias_params=%s", path))
            $fatal(1, "nbias_model_run: no +nbias_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "nbias_model_run: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            name = "";
            equals = "";
            if ($sscanf(line, "%s %s %f", name, equals, value) != 3 || equals != "=")
                continue;
            if (name == "vdd_v") begin
                vdd_v = value;
                bank_found[0] = 1'b1;
            end else if (name == "bank_flops") begin
                bank_flops = value;
                bank_found[1] = 1'b1;
            end else if (name == "bank_leakage_0v_na") begin
                bank_leakage_0v_na = value;
                bank_found[2] = 1'b1;
            end else if (name == "bank_leakage_1v_na") begin
                bank_leakage_1v_na = value;
                bank_found[3] = 1'b1;
            end
        end
        $fclose(file);
        for (int index = 0; index < 4; index++)
            if (!bank_found[index])
                $fatal(1, "nbias_model_run: %s lacks vdd_v or a bank_ figure", path);
        $display("model: %0d sleep-wake cycles, %0.3g A load, parameters from %s", cycles, load_a, path);
    end

    // Drive the clock, reset, reference and load
    initial begin
        CLK = 1'b0;
        #(CLOCK_DELAY_NS);
        forever begin
            CLK = 1'b1;
            #(CLOCK_PERIOD_NS / 2);
            CLK = 1'b0;
            #(CLOCK_PERIOD_NS / 2);
        end
    end

    initial begin
        RST_N = 1'b0;
        VREF  = 1.0;
        ILOAD = 0.0;
        fork
            #(RESET_NS) RST_N = 1'b1;
            #(LOAD_NS) ILOAD = load_a;
        join
    end

    // Run the sleep-wake cycles
    initial begin : cycle_loop
        EN                 = 1'b0;
        wake_sum_us        = 0.0;
        wake_min_us        = 1e9;
        wake_max_us        = 0.0;
        wake_energy_sum    = 0.0;
        wake_excess_sum    = 0.0;
        release_energy_sum = 0.0;
        hold_current_sum   = 0.0;
        parked_current_sum = 0.0;
        output_sum         = 0.0;
        output_low         = 0.0;
        output_high        = -2.0;
        ripple_max         = 0.0;
        ready_missed       = 0;
        duty_sum           = 0.0;
        awake              = 1'b0;
        #(FIRST_ENABLE_NS);

        for (int cycle = 1; cycle <= cycles; cycle++) begin
            real wake_us;
            real hold_current;
            real parked_current;

            // Wake and hold
            EN                  = 1'b1;
            enabled_at          = $realtime;
            last_outside        = $realtime;
            last_outside_sample = 0;
            awake_sample        = 0;
            energy              = 0.0;
            hold_charge         = 0.0;
            hold_output         = 0.0;
            hold_low            = 0.0;
            hold_high           = -2.0;
            awake               = 1'b1;
            #(AWAKE_NS - HOLD_WINDOW_NS);
            decisions_before    = model.decisions;
            #(HOLD_WINDOW_NS);
            duty_sum           += (model.decisions - decisions_before) * CLOCK_PERIOD_NS / HOLD_WINDOW_NS;
            if (last_outside >= $realtime - SAMPLE_NS)
                $fatal(1, "model: cycle %0d never settled within %g V of %g V, VNEG %g V", cycle, BAND_V, TARGET_V, VNEG);
            if (READY !== 1'b1)
                ready_missed++;
            wake_us      = (last_outside - enabled_at) / 1000.0;
            hold_current = hold_charge / (HOLD_WINDOW_NS * 1e-9);

            // Take the wake energy two samples on, past the model step of the last transfer
            wake_energy  = energy_trace[last_outside_sample + 2];

            // Release and park
            EN            = 1'b0;
            awake         = 1'b0;
            released_at   = $realtime;
            energy        = 0.0;
            parked_charge = 0.0;
            #(ASLEEP_NS);
            parked_current = parked_charge / (PARKED_WINDOW_NS * 1e-9);

            // Remove the steady draw from the energies
            wake_excess    = wake_energy - vdd_v * hold_current * wake_us * 1e-6;
            release_energy = energy - vdd_v * parked_current * ASLEEP_NS * 1e-9;

            if (cycle == 1)
                wake_first_us = wake_us;
            wake_sum_us        += wake_us;
            wake_min_us         = (wake_us < wake_min_us) ? wake_us : wake_min_us;
            wake_max_us         = (wake_us > wake_max_us) ? wake_us : wake_max_us;
            wake_energy_sum    += wake_energy;
            wake_excess_sum    += wake_excess;
            release_energy_sum += release_energy;
            hold_current_sum   += hold_current;
            parked_current_sum += parked_current;
            output_sum         += hold_output / HOLD_WINDOW_NS * SAMPLE_NS;
            output_low          = (hold_low < output_low) ? hold_low : output_low;
            output_high         = (hold_high > output_high) ? hold_high : output_high;
            ripple_max          = (hold_high - hold_low > ripple_max) ? hold_high - hold_low : ripple_max;
            if (cycle == 1 || cycle % 10 == 0 || cycle == cycles)
                $display("model: cycle %0d of %0d, wake-up %0.3f us, wake energy %0.4f nJ, hold %0.3f uA",
                         cycle, cycles, wake_us, wake_energy * 1e9, hold_current * 1e6);
        end
        report();
        $finish;
    end

    // Sample the output and the supply between model steps
    // Sample a quarter step after each model step, since the pump's transfers fall on the half.
    initial begin
        #(SAMPLE_NS / 4);
        forever begin
            #(SAMPLE_NS);
            energy = energy + vdd_v * IDD * SAMPLE_NS * 1e-9;
            if (awake) begin
                if (awake_sample <= AWAKE_SAMPLES)
                    energy_trace[awake_sample] = energy;
                if (VNEG > TARGET_V + BAND_V || VNEG < TARGET_V - BAND_V) begin
                    last_outside        = $realtime;
                    last_outside_sample = awake_sample;
                end
                awake_sample++;
                if ($realtime > enabled_at + AWAKE_NS - HOLD_WINDOW_NS) begin
                    hold_charge = hold_charge + IDD * SAMPLE_NS * 1e-9;
                    hold_output = hold_output + VNEG;
                    hold_low    = (VNEG < hold_low) ? VNEG : hold_low;
                    hold_high   = (VNEG > hold_high) ? VNEG : hold_high;
                end
            end else if ($realtime > released_at + ASLEEP_NS - PARKED_WINDOW_NS) begin
                parked_charge = parked_charge + IDD * SAMPLE_NS * 1e-9;
            end
        end
    end

    // Print the figures
    task automatic report();
        real hold_current;
        real parked_current;
        real saving;
        real draw;
        real cycle_energy;

        hold_current   = hold_current_sum / cycles;
        parked_current = parked_current_sum / cycles;
        saving         = (bank_leakage_0v_na - bank_leakage_1v_na) * 1e-9;
        draw           = hold_current - parked_current;
        cycle_energy   = (wake_excess_sum + release_energy_sum) / cycles;

        $display("wake_first_us = %0.6g (model, first wake from power-down)", wake_first_us);
        $display("wake_mean_us = %0.6g (model, mean of %0d wakes)", wake_sum_us / cycles, cycles);
        $display("wake_min_us = %0.6g (model)", wake_min_us);
        $display("wake_max_us = %0.6g (model)", wake_max_us);
        $display("e_wake_nj = %0.6g (model, supply energy from EN rising to wake-up)",
                 wake_energy_sum / cycles * 1e9);
        $display("e_wake_excess_nj = %0.6g (model, the same above the hold draw)",
                 wake_excess_sum / cycles * 1e9);
        $display("e_release_nj = %0.6g (model, supply energy of the release, above the power-down draw)",
                 release_energy_sum / cycles * 1e9);
        $display("vout_mean_v = %0.6g (model, mean output over the last %0.0f us of each wake)",
                 output_sum / cycles, HOLD_WINDOW_NS / 1000.0);
        $display("vout_low_v = %0.6g (model, lowest output in regulation)", output_low);
        $display("vout_high_v = %0.6g (model, highest output in regulation)", output_high);
        $display("ripple_mv = %0.6g (model, largest peak to peak in regulation)", ripple_max * 1e3);
        $display("idd_hold_ua = %0.6g (model, regulating with the run's load)", hold_current * 1e6);
        $display("idd_parked_na = %0.6g (model, power-down)", parked_current * 1e9);
        $display("comparator_duty = %0.6g (model, comparator decisions a CLK cycle over the last %0.0f us of each wake)",
                 duty_sum / cycles, HOLD_WINDOW_NS / 1000.0);
        $display("bank_saving_ua = %0.6g (model input, %0.0f flops, 0 V against -1.000 V)",
                 saving * 1e6, bank_flops);
        $display("ready_missed = %0d (model)", ready_missed);
        if (saving > draw) begin
            $display("breakeven_found = 1 (model)");
            $display("t_breakeven_ms = %0.6g (model)", cycle_energy / (vdd_v * (saving - draw)) * 1e3);
        end else begin
            $display("breakeven_found = 0 (model)");
            $display("model: no break-even, the bank saves %0.4g uA and the generator draws %0.4g uA more holding than parked",
                     saving * 1e6, draw * 1e6);
        end
    endtask

endmodule
