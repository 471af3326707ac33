// Calibration FSM bench on the oscillator model

`timescale 1ns / 1ps

module fsm_tb;
    parameter int START_CODE = 31;
    parameter int START_STEP = 16;

    localparam real PERIOD = 1000.0;
    localparam real F_TARGET = 1.5e6;
    localparam real WINDOW_LOW = 0.050;
    localparam real WINDOW_HIGH = 0.120;
    localparam int SEARCH_LIMIT = 2000;
    localparam int ONE_ABOVE_LIMIT = 100;
    // EN synchronizer, T_START and T_TIMEOUT of the FSM's defaults, and one
    // comparison to close the last check
    localparam int DEAD_LIMIT = 2 + 40 + 200 + 8;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    real        vc = 1.45;
    logic [4:0] code;
    logic       sel, sample, latch, clear, cmp, done, fail;
    real        amplitude, frequency, thd_pct;

    cal_fsm #(.START_CODE(START_CODE), .START_STEP(START_STEP)) dut (
        .clk, .en, .cmp, .code, .sel, .sample, .latch, .done, .fail, .clear
    );

    cintone_model model (
        .clk, .en, .vc, .code, .sel, .sample, .latch, .clear, .cmp,
        .amplitude, .frequency, .thd_pct
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input string name, input bit ok, input string why);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL %s: %s", name, why);
        end
    endtask

    // Comparator protocol and unknown outputs, mid-period
    // A latch must come two periods after a sample, with SEL unchanged
    // since the period before that sample.
    int protocol_errors = 0;
    int unknown_outputs = 0;
    int unknown_decisions = 0;
    int since_sample = 100;
    int sel_held = 0;
    logic sel_before = 1'b0;
    bit reset_applied = 1'b0;

    always @(negedge clk) begin
        if (!en) begin
            reset_applied = 1'b1;
            since_sample = 100;
            sel_held = 0;
        end else begin
            sel_held = (sel === sel_before) ? sel_held + 1 : 0;
            since_sample = sample ? 0 : since_sample + 1;
            if (sample && latch)
                protocol_errors++;
            if (latch && (since_sample != 2 || sel_held < 3))
                protocol_errors++;
            if (since_sample == 2 && !latch)
                protocol_errors++;
        end
        sel_before = sel;
        if (reset_applied && ^{code, sel, sample, latch, clear, done, fail} === 1'bx)
            unknown_outputs++;
    end

    // The FSM takes CMP at the edge where LATCH ends
    always @(posedge clk)
        if (en && latch === 1'b1 && cmp !== 1'b0 && cmp !== 1'b1)
            unknown_decisions++;

    int code_changes = 0;
    always @(code) code_changes++;

    // Count the steps onto one code
    int watched_code = -1;
    int visits = 0;
    always @(code) if (code == watched_code) visits++;

    // Raise EN between clock edges after a short low pulse
    task automatic power_up();
        en = 1'b0;
        repeat (4) @(posedge clk);
        #(PERIOD / 3.0);
        en = 1'b1;
    endtask

    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // Run a number of cycles and count the code changes in the last 1000
    task automatic hold(input int cycles, output int late_changes);
        int changes_then;
        repeat (cycles - 1000) @(posedge clk);
        changes_then = code_changes;
        repeat (1000) @(posedge clk);
        late_changes = code_changes - changes_then;
    endtask

    // Reading at VTHL or VTHH, with the decision levels the model uses
    function automatic bit in_window();
        return amplitude > model.vthl + model.offset_low
               && amplitude <= model.vthh + model.offset_high
               && amplitude >= WINDOW_LOW && amplitude <= WINDOW_HIGH;
    endfunction

    // Lowest code whose settled amplitude is above VTHL at the present VC
    function automatic int lowest_live_code();
        for (int c = 0; c < 32; c++)
            if (model.settled_amplitude(c, model.small_signal_frequency(vc, c))
                > model.vthl + model.offset_low)
                return c;
        return -1;
    endfunction

    // VC for a frequency by bisection, code 0
    function automatic real vc_for(input real f);
        real low = model.vcr_vc[0];
        real high = model.vcr_vc[model.vcr_rows - 1];
        real middle;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (model.small_signal_frequency(middle, 0) < f)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    real base_threshold, base_reference, base_slope, vc_target;
    int cycles, late_changes, done_code, final_code, peak_code, first_changes;
    bit done_fail;

    // Put back the base values after a planted case
    task automatic restore();
        model.threshold_code[0] = base_threshold;
        model.amp_ref = base_reference;
        model.amp_slope = base_slope;
        vc = vc_target;
    endtask

    // Search from EN and note the state at DONE
    task automatic search(input int limit);
        power_up();
        wait_done(limit, cycles);
        done_code = code;
        done_fail = fail;
    endtask

    initial begin
        wait (model.loaded);
        base_threshold = model.threshold_code[0];
        base_reference = model.amp_ref;
        base_slope = model.amp_slope;
        vc_target = vc_for(F_TARGET);
        #(PERIOD * 3.25);

        if ($test$plusargs("one_above")) begin
            // Start one code above the normal search's result
            restore();
            search(ONE_ABOVE_LIMIT);
            repeat (2) @(posedge clk);
            $display("case one_above: START_CODE %0d START_STEP %0d, DONE after %0d us, code %0d, fail %0d, amplitude %.1f mV",
                     START_CODE, START_STEP, cycles, code, fail, amplitude * 1e3);
            check("one_above_done", done && cycles < ONE_ABOVE_LIMIT, "no DONE within 100 us");
            check("one_above_fail", !fail, "FAIL high");
            check("one_above_window", in_window(), "amplitude outside the window");
        end else begin
            // Frequency law at the target
            $display("case frequency: VC %.4f V for %.4f MHz, %.4f MHz at 1.447 V",
                     vc_target, model.small_signal_frequency(vc_target, 0) * 1e-6,
                     model.small_signal_frequency(1.447, 0) * 1e-6);
            check("frequency", vc_target > model.vcr_vc[0] + 1e-3
                  && vc_target < model.vcr_vc[model.vcr_rows - 1] - 1e-3,
                  "1.5 MHz lies outside the control law");

            // Normal search at 1.5 MHz
            restore();
            search(SEARCH_LIMIT);
            hold(1500, late_changes);
            final_code = code;
            $display("case normal: %.4f MHz, DONE after %0d us, code %0d (lowest above VTHL %0d), fail %0d, amplitude %.1f mV, THD %.2f %%, late changes %0d",
                     frequency * 1e-6, cycles, code, lowest_live_code(), fail,
                     amplitude * 1e3, thd_pct, late_changes);
            check("normal_done", done && cycles < SEARCH_LIMIT, "no DONE within 2 ms");
            check("normal_fail", !fail, "FAIL high");
            check("normal_window", in_window(), "amplitude outside the window");
            check("normal_code", code == lowest_live_code(),
                  "not the lowest code above VTHL");
            check("normal_still", late_changes == 0, "code still moving");

            // Slowly decaying trial code, 0.1 below threshold
            restore();
            model.threshold_code[0] = 23.1;
            watched_code = 23;
            visits = 0;
            search(SEARCH_LIMIT);
            hold(2500, late_changes);
            watched_code = -1;
            $display("case slow_decay (threshold 23.1): code 23 tried %0d times, DONE after %0d us on code %0d, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     visits, cycles, done_code, code, fail, amplitude * 1e3, late_changes);
            check("slow_decay_tried", visits > 0, "the dead code was never tried");
            check("slow_decay_done", done && cycles < SEARCH_LIMIT, "no DONE within 2 ms");
            check("slow_decay_live", done_code > 23.1 && code > 23.1, "DONE or end on the dead code");
            check("slow_decay_window", !fail && in_window(), "not in the window");
            check("slow_decay_still", late_changes == 0, "limit cycle after DONE");

            // No code inside the window: 50 mV at the knee, 50 mV a code above
            // The threshold is moved up to keep code 31 near 350 mV, so the
            // case does not also plant a slow kill.
            restore();
            model.threshold_code[0] = 23.7;
            model.amp_ref = 0.05;
            model.amp_slope = 0.05;
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case no_window (threshold 23.7, 50 mV at the knee and a code): DONE after %0d us on code %0d, fail %0d at DONE, %0d at the end, code %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, done_fail, fail, code, amplitude * 1e3, late_changes);
            check("no_window_done", done && cycles < SEARCH_LIMIT, "no DONE within 2 ms");
            check("no_window_fail", fail, "no FAIL");
            check("no_window_still", late_changes == 0, "code still moving");

            // First trial kills 355 mV at code 31
            restore();
            model.threshold_code[0] = 20.0;
            model.amp_slope = 0.033;
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case trial_kill (threshold 20.0, 33 mV a code): DONE after %0d us on code %0d, fail %0d at DONE, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, done_fail, code, fail, amplitude * 1e3, late_changes);
            check("trial_kill_done", done && cycles < SEARCH_LIMIT && done_code > 20.0 && !done_fail,
                  "DONE late, on a dead code or with FAIL");
            check("trial_kill_window", !fail && in_window() && late_changes == 0,
                  "not settled in the window");

            // First trial half a code below threshold, 420 mV at code 31
            // The dead code decays with a time constant of 18 us, so the
            // detector reads about 180 mV when CLEAR ends and bleeds down at
            // 2 mV/us. Only the state after tracking is checked.
            restore();
            model.threshold_code[0] = 15.5;
            model.amp_slope = 0.027;
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case slow_kill (threshold 15.5, 27 mV a code): DONE after %0d us on code %0d, fail %0d at DONE, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, done_fail, code, fail, amplitude * 1e3, late_changes);
            check("slow_kill_done", done && cycles < SEARCH_LIMIT, "no DONE within 2 ms");
            check("slow_kill_window", !fail && in_window() && code > 15.5 && late_changes == 0,
                  "not settled in the window");

            // No oscillation at any code
            restore();
            model.threshold_code[0] = 40.0;
            search(DEAD_LIMIT);
            $display("case dead (threshold 40): DONE after %0d us, code %0d, fail %0d, amplitude %.3f mV",
                     cycles, code, fail, amplitude * 1e3);
            check("dead_done", done && cycles < DEAD_LIMIT, "no DONE within the timeout");
            check("dead_fail", fail, "no FAIL");

            // Only code 31 inside the window
            restore();
            model.threshold_code[0] = 27.8;
            search(SEARCH_LIMIT);
            hold(1500, late_changes);
            $display("case top_code (threshold 27.8): DONE after %0d us, code %0d, fail %0d, amplitude %.1f mV",
                     cycles, code, fail, amplitude * 1e3);
            check("top_code", done && !fail && code == 31 && in_window(),
                  "not in the window at code 31");

            // VC ramps to the bottom of the law and back after DONE
            restore();
            search(SEARCH_LIMIT);
            hold(1000, late_changes);
            done_code = code;
            peak_code = code;
            for (int i = 1; i <= 200; i++) begin
                vc = vc_target + (model.vcr_vc[0] - vc_target) * i / 200.0;
                @(posedge clk);
            end
            repeat (600) begin
                @(posedge clk);
                if (code > peak_code)
                    peak_code = code;
            end
            $display("case vc_dip: code %0d at %.4f MHz, %0d at %.3f MHz (VC %.3f V), amplitude %.1f mV, fail %0d",
                     done_code, model.small_signal_frequency(vc_target, 0) * 1e-6, code,
                     frequency * 1e-6, vc, amplitude * 1e3, fail);
            for (int i = 1; i <= 200; i++) begin
                vc = model.vcr_vc[0] + (vc_target - model.vcr_vc[0]) * i / 200.0;
                @(posedge clk);
            end
            hold(2000, late_changes);
            $display("  back at %.4f MHz: code %0d, fail %0d, amplitude %.1f mV, late changes %0d",
                     frequency * 1e-6, code, fail, amplitude * 1e3, late_changes);
            check("vc_dip_tracked", peak_code > done_code, "code did not follow the dip");
            check("vc_dip_window", !fail && in_window(), "not in the window after the dip");
            check("vc_dip_still", late_changes == 0, "code still moving");

            // EN dropped in the middle of a search
            restore();
            power_up();
            first_changes = code_changes;
            repeat (150) @(posedge clk);
            first_changes = code_changes - first_changes;
            peak_code = code;
            #(PERIOD / 4.0);
            en = 1'b0;
            #(PERIOD / 4.0);
            $display("case restart: EN low 150 us into the search at code %0d after %0d code changes, done %0d; while low code %0d, done %0d, fail %0d, clear %0d",
                     peak_code, first_changes, done, code, done, fail, clear);
            check("restart_reset", code == START_CODE && !done && !fail && !sample
                  && !latch && clear, "outputs not at their reset values");
            repeat (3) @(posedge clk);
            $display("  amplitude %.3f mV after 3 us low", amplitude * 1e3);
            check("restart_quiet", amplitude == 0.0, "amplitude not 0 with EN low");
            #(PERIOD / 3.0);
            en = 1'b1;
            wait_done(SEARCH_LIMIT, cycles);
            hold(1500, late_changes);
            $display("  after EN rose again: DONE after %0d us, code %0d, fail %0d, amplitude %.1f mV",
                     cycles, code, fail, amplitude * 1e3);
            check("restart_done", done && cycles < SEARCH_LIMIT && !fail && in_window()
                  && code == final_code, "second search differs from the normal one");
        end

        $display("protocol errors %0d, unknown outputs %0d, unknown decisions read %0d",
                 protocol_errors, unknown_outputs, unknown_decisions);
        check("protocol", protocol_errors == 0, "comparator protocol broken");
        check("unknown_outputs", unknown_outputs == 0, "X on an FSM output");
        check("unknown_decisions", unknown_decisions == 0, "CMP unknown at a latch");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
