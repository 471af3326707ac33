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
    // The transistor search record of the calibration bench is 500 us long
    localparam int LONGEST_SEARCH = 500;
    // Settling time allowed from enable with the FSM started one code above
    localparam int SETTLE_LIMIT = 100;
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

    // Time each restore of the search
    // During the search a step up that another code change follows is a
    // restore after a failed trial, and the last step up is the guard. The
    // wait to that next change is the time RECOVER took.
    int restores = 0;
    int restores_inside = 0;
    int restore_longest = 0;
    bit step_up = 1'b0;
    bit step_up_inside = 1'b0;
    realtime step_up_time;
    int previous_code = 31;

    always @(code) begin
        if (en && !done) begin
            if (step_up) begin
                restores++;
                if (step_up_inside)
                    restores_inside++;
                if (($realtime - step_up_time) / PERIOD > restore_longest)
                    restore_longest = int'(($realtime - step_up_time) / PERIOD);
            end
            step_up = code > previous_code;
            step_up_time = $realtime;
            step_up_inside = settled_inside(code);
        end else begin
            step_up = 1'b0;
        end
        previous_code = code;
    end

    // Raise EN between clock edges after a short low pulse
    task automatic power_up();
        en = 1'b0;
        repeat (4) @(posedge clk);
        #(PERIOD / 3.0);
        en = 1'b1;
    endtask

    // Wait for DONE, note the first trial, and keep the longest search from code 31
    int longest = 0;
    int first_trial = -1;

    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        first_trial = -1;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
            if (first_trial < 0 && code != START_CODE)
                first_trial = code;
        end
        if (START_CODE == 31 && START_STEP == 16 && cycles > longest)
            longest = cycles;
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

    // Settled amplitude of a code at the present VC
    function automatic real settled(input int c);
        return model.settled_amplitude(c, model.small_signal_frequency(vc, c));
    endfunction

    function automatic bit settled_inside(input int c);
        return settled(c) > model.vthl + model.offset_low
               && settled(c) <= model.vthh + model.offset_high;
    endfunction

    // Code the search must end on: the lowest code above VTHL plus the guard
    function automatic int landing_code();
        int lowest;
        lowest = lowest_live_code();
        if (lowest < 0)
            return -1;
        return (lowest + dut.GUARD > 31) ? 31 : lowest + dut.GUARD;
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

    real base_threshold, base_reference, base_slope, vc_target, vc_bottom, dip_settled;
    real low_after, high_after;
    int cycles, late_changes, done_code, final_code, peak_code, first_changes, expected;
    int after_done_outside;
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
        restores = 0;
        restores_inside = 0;
        restore_longest = 0;
        step_up = 1'b0;
        power_up();
        wait_done(limit, cycles);
        done_code = code;
        done_fail = fail;
    endtask

    // Hold after DONE and count the cycles with the true peak outside the window
    task automatic hold_watch(input int hold_cycles, output int outside);
        outside = 0;
        repeat (hold_cycles) begin
            @(posedge clk);
            if (amplitude < WINDOW_LOW || amplitude > WINDOW_HIGH)
                outside++;
        end
    endtask

    initial begin
        wait (model.loaded);
        base_threshold = model.threshold_code[0];
        base_reference = model.amp_ref;
        base_slope = model.amp_slope;
        vc_target = vc_for(F_TARGET);
        #(PERIOD * 3.25);

        if ($test$plusargs("one_above")) begin
            // Start one code above the normal search's result, with a first
            // step that reaches the lowest code above VTHL, so the search can
            // end on the same code after its guard
            restore();
            expected = landing_code();
            power_up();
            cycles = 0;
            done_code = -1;
            low_after = 1.0;
            high_after = 0.0;
            while (cycles < SEARCH_LIMIT && !(done && cycles >= SETTLE_LIMIT + 100)) begin
                @(posedge clk);
                cycles++;
                if (done && done_code < 0)
                    done_code = cycles;
                if (cycles >= SETTLE_LIMIT) begin
                    if (amplitude < low_after)
                        low_after = amplitude;
                    if (amplitude > high_after)
                        high_after = amplitude;
                end
            end
            $display("case one_above: START_CODE %0d START_STEP %0d GUARD %0d, DONE after %0d us, code %0d (normal search %0d), fail %0d, amplitude %.1f mV, %.1f to %.1f mV from %0d us on",
                     START_CODE, START_STEP, dut.GUARD, done_code, code, expected, fail,
                     amplitude * 1e3, low_after * 1e3, high_after * 1e3, SETTLE_LIMIT);
            check("one_above_start", START_CODE == expected + 1, "START_CODE is not one above the normal result");
            check("one_above_done", done && done_code > 0 && code == expected,
                  "no DONE, or DONE on another code than the normal search");
            check("one_above_fail", !fail, "FAIL high");
            check("one_above_settle", low_after >= WINDOW_LOW && high_after <= WINDOW_HIGH,
                  "true peak outside 50 to 120 mV after 100 us");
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
            watched_code = lowest_live_code() - 1;
            visits = 0;
            search(SEARCH_LIMIT);
            hold(1500, late_changes);
            watched_code = -1;
            final_code = code;
            $display("case normal: %.4f MHz, DONE after %0d us, code %0d (lowest above VTHL %0d, guard %0d), code %0d tried %0d times, fail %0d, amplitude %.1f mV, THD %.2f %%, late changes %0d",
                     frequency * 1e-6, cycles, code, lowest_live_code(), dut.GUARD,
                     lowest_live_code() - 1, visits, fail, amplitude * 1e3, thd_pct, late_changes);
            check("normal_done", done && cycles < SEARCH_LIMIT, "no DONE within 2 ms");
            check("normal_fail", !fail && !done_fail, "FAIL high");
            check("normal_window", in_window(), "amplitude outside the window");
            check("normal_code", code == landing_code() && done_code == code,
                  "not the lowest code above VTHL plus the guard");
            check("normal_below_tried", visits > 0, "the code under the lowest code above VTHL was never tried");
            check("normal_still", late_changes == 0, "code still moving");

            // Code 31 reads inside the window and is searched downward
            // With 7 mV a code, codes 28 to 31 read inside the window.
            restore();
            model.threshold_code[0] = 23.7;
            model.amp_slope = 0.007;
            expected = landing_code();
            search(SEARCH_LIMIT);
            hold(1500, late_changes);
            $display("case start_inside (threshold 23.7, 7 mV a code): code 31 at %.1f mV, first trial %0d, DONE after %0d us on code %0d (lowest above VTHL %0d), fail %0d, amplitude %.1f mV, late changes %0d",
                     settled(31) * 1e3, first_trial, cycles, done_code, lowest_live_code(), done_fail,
                     amplitude * 1e3, late_changes);
            check("start_inside_setup", settled_inside(31) && expected < 31,
                  "code 31 does not read inside the window, or the landing is code 31");
            check("start_inside_searched", first_trial == 15, "the starting code was not searched downward");
            check("start_inside_code", done && !done_fail && done_code == expected && code == expected,
                  "not DONE without FAIL on the lowest code above VTHL plus the guard");
            check("start_inside_still", in_window() && late_changes == 0, "not settled in the window");

            // Restores to a best code that reads inside the window
            // Trials 17 and 18 fail and code 19 is restored each time.
            restore();
            model.threshold_code[0] = 15.9;
            expected = landing_code();
            search(SEARCH_LIMIT);
            hold(1500, late_changes);
            $display("case restore_inside (threshold 15.9): %0d restores, %0d to a code inside the window, longest %0d us, DONE after %0d us on code %0d (expected %0d), fail %0d, amplitude %.1f mV",
                     restores, restores_inside, restore_longest, cycles, done_code, expected, done_fail,
                     amplitude * 1e3);
            check("restore_inside_seen", restores_inside > 0, "no restore to a code inside the window");
            check("restore_inside_time", restore_longest < dut.T_RECOVER + dut.T_TIMEOUT,
                  "a restore waited out its timeout");
            check("restore_inside_done", done && !done_fail && done_code == expected && in_window(),
                  "not DONE without FAIL on the expected code");

            // Guarded code reads above VTHH: 15 mV a code
            // Code 18 is the lowest above VTHL at 60 mV, and code 20 reads
            // 90 mV. Tracking then steps down to code 19 at 75 mV.
            restore();
            model.threshold_code[0] = 15.5;
            model.amp_slope = 0.015;
            expected = landing_code();
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case guard_high (threshold 15.5, 15 mV a code): DONE after %0d us on code %0d (expected %0d, %.1f mV), fail %0d at DONE; code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, expected, settled(expected) * 1e3, done_fail, code, fail,
                     amplitude * 1e3, late_changes);
            check("guard_high_setup", settled(expected) > model.vthh, "the guarded code does not read above VTHH");
            check("guard_high_done", done && done_fail && done_code == expected,
                  "not DONE with FAIL on the guarded code");
            check("guard_high_tracked", !fail && in_window() && code < expected && late_changes == 0,
                  "tracking did not bring the code into the window");

            // Trial 0.05 code below threshold
            // Code 19 is tried after code 23 held, with about 68 mV to lose.
            restore();
            model.threshold_code[0] = 19.05;
            watched_code = 19;
            visits = 0;
            expected = landing_code();
            search(SEARCH_LIMIT);
            hold_watch(1000, after_done_outside);
            hold(1500, late_changes);
            watched_code = -1;
            $display("case near_threshold (threshold 19.05): code 19 tried %0d times, DONE after %0d us on code %0d (expected %0d), fail %0d, %0d us outside the window after DONE, amplitude %.1f mV, late changes %0d",
                     visits, cycles, done_code, expected, done_fail, after_done_outside, amplitude * 1e3,
                     late_changes);
            check("near_threshold_tried", visits > 0, "code 19 was never tried");
            check("near_threshold_done", done && !done_fail && done_code == expected && code == expected,
                  "not DONE without FAIL on the expected code");
            check("near_threshold_window", after_done_outside == 0 && in_window() && late_changes == 0,
                  "true peak left the window after DONE");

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
            check("no_window_done", done && cycles < SEARCH_LIMIT && done_fail, "no DONE with FAIL within 2 ms");
            check("no_window_fail", fail, "no FAIL");
            check("no_window_still", late_changes == 0, "code still moving");

            // First trial kills 355 mV at code 31
            // At 33 mV a code only code 22 reads inside the window, so the
            // guarded code 24 reads above VTHH and tracking steps down.
            restore();
            model.threshold_code[0] = 20.0;
            model.amp_slope = 0.033;
            expected = landing_code();
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case trial_kill (threshold 20.0, 33 mV a code): DONE after %0d us on code %0d (expected %0d), fail %0d at DONE, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, expected, done_fail, code, fail, amplitude * 1e3, late_changes);
            check("trial_kill_done", done && cycles < SEARCH_LIMIT && done_code == expected
                  && done_fail == (settled(expected) > model.vthh + model.offset_high),
                  "DONE late, on another code, or FAIL not as the guarded code reads");
            check("trial_kill_window", !fail && in_window() && late_changes == 0,
                  "not settled in the window");

            // First trial half a code below threshold, 420 mV at code 31
            // The law takes the dead code's amplitude down within a few
            // microseconds, so only the last few millivolts decay slowly.
            restore();
            model.threshold_code[0] = 15.5;
            model.amp_slope = 0.027;
            search(SEARCH_LIMIT);
            hold(2000, late_changes);
            $display("case slow_kill (threshold 15.5, 27 mV a code): DONE after %0d us on code %0d, fail %0d at DONE, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     cycles, done_code, done_fail, code, fail, amplitude * 1e3, late_changes);
            check("slow_kill_done", done && cycles < SEARCH_LIMIT && done_code > 15.5, "no DONE within 2 ms");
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
            // The code must step up only where the held code reads below
            // VTHL at the bottom.
            restore();
            search(SEARCH_LIMIT);
            hold(1000, late_changes);
            done_code = code;
            peak_code = code;
            vc_bottom = model.vcr_vc[0];
            dip_settled = model.settled_amplitude(done_code, model.small_signal_frequency(vc_bottom, done_code));
            for (int i = 1; i <= 200; i++) begin
                vc = vc_target + (vc_bottom - vc_target) * i / 200.0;
                @(posedge clk);
            end
            repeat (600) begin
                @(posedge clk);
                if (code > peak_code)
                    peak_code = code;
            end
            $display("case vc_dip: code %0d at %.4f MHz, %0d at %.3f MHz (VC %.3f V, code %0d settles at %.1f mV there), amplitude %.1f mV, fail %0d",
                     done_code, model.small_signal_frequency(vc_target, 0) * 1e-6, code,
                     frequency * 1e-6, vc, done_code, dip_settled * 1e3, amplitude * 1e3, fail);
            check("vc_dip_tracked", (dip_settled <= model.vthl + model.offset_low) ? peak_code > done_code
                                                                             : peak_code == done_code,
                  "code did not follow the dip as the held code reads");
            check("vc_dip_bottom", amplitude >= WINDOW_LOW && amplitude <= WINDOW_HIGH && !fail,
                  "outside 50 to 120 mV, or FAIL, at the bottom of the dip");
            for (int i = 1; i <= 200; i++) begin
                vc = vc_bottom + (vc_target - vc_bottom) * i / 200.0;
                @(posedge clk);
            end
            hold(2000, late_changes);
            $display("  back at %.4f MHz: code %0d, fail %0d, amplitude %.1f mV, late changes %0d",
                     frequency * 1e-6, code, fail, amplitude * 1e3, late_changes);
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

            // Longest search of all the cases from code 31
            $display("case longest_search: %0d us", longest);
            check("longest_search", longest < LONGEST_SEARCH, "a search took 500 us or more");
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
