// Calibration FSM testbench

`timescale 1ns / 1ps

// Behavioural oscillator, peak detector and latched comparator
module plant (
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] code,
    input  logic       sel,
    input  logic       sample,
    input  logic       latch,
    input  logic       clear,
    output logic       cmp
);
    real vthl = 0.070;
    real vthh = 0.100;
    real threshold = 12.3;    // start-up threshold code
    real shift = 0.0;         // threshold shift, models a dip in VC
    real gain = 1.0;          // amplitude factor, models a change of frequency
    real base = 0.055;        // amplitude one code above threshold, minus slope
    real slope = 0.012;       // V per code above threshold
    real tau_code = 8000.0;   // ns: growth or decay time constant times codes
    real amplitude = 1e-4;
    real bleed = 0.0002;      // V per 100 ns, the hold capacitor's droop
    real share = 4.0 / 7.0;   // hold capacitor over hold plus mean filter
    real tau_shared = 12000.0; // ns: mean filter settling while clear ties VPK to it
    real tau_mean = 8000.0;   // ns: mean filter settling after release
    real peak = 0.0;          // VPK above the mean of OUT
    real offset = 0.0;        // mean node above the mean of OUT
    real kick_peak = 0.3;     // sampling over sampling plus hold capacitor
    real kick_mean = 0.4;     // sampling over sampling plus mean filter capacitor
    real kick_shared = 0.13;  // sampling over both while clear ties them
    real held_peak = 0.0;     // VPK side of the comparator at its last sample
    real held_mean = 0.0;     // mean side of the comparator at its last sample
    logic cleared = 1'b0;
    logic decision = 1'b0;

    function automatic real target(input real c);
        return gain * (base + slope * (c - threshold - shift));
    endfunction

    // Integrate the envelope every 100 ns
    // Above threshold the envelope grows logistically to its target, below
    // it decays exponentially with a time constant tau_code / distance.
    always #100 begin : integrate
        real distance, rate;
        distance = code - threshold - shift;
        rate = distance / tau_code;
        if (!en)
            amplitude = 1e-4;
        else if (distance > 0.0)
            amplitude = amplitude + 100.0 * rate * amplitude
                                   * (1.0 - amplitude / target(code));
        else
            amplitude = amplitude + 100.0 * rate * amplitude;
        if (amplitude < 1e-6)
            amplitude = 1e-6;

        // Hold VPK at the mean node while clear is high, else follow the
        // peak up at once and bleed down
        // The first period of a clear shares the hold charge with the mean
        // filter, so the mean node jumps up and the reading after release
        // starts low until the filter settles.
        if (!en) begin
            peak = 0.0;
            offset = 0.0;
            held_peak = 0.0;
            held_mean = 0.0;
        end else if (clear) begin
            if (!cleared)
                offset = offset + share * (peak - offset);
            offset = offset - 100.0 * offset / tau_shared;
            peak = offset;
        end else begin
            offset = offset - 100.0 * offset / tau_mean;
            peak = peak - bleed;
            if (peak < amplitude)
                peak = amplitude;
        end
        cleared = en && clear;
    end

    // Share the charge left from the last sample at the start of a sample
    // The sampling capacitors float between checks, so after a pause the
    // first sample pulls VPK and the mean node toward their old values.
    always @(posedge sample) begin
        if (clear) begin
            offset = offset + kick_shared * (held_peak + held_mean - 2.0 * offset);
            peak = offset;
        end else begin
            peak = peak + kick_peak * (held_peak - peak);
            offset = offset + kick_mean * (held_mean - offset);
        end
        held_peak = peak;
        held_mean = offset;
    end

    // Decide at the end of the sample phase
    always @(posedge clk)
        if (sample)
            decision <= (peak - offset > (sel ? vthh : vthl));

    // Drive cmp only around the latch phase, X elsewhere
    initial cmp = 1'bx;
    always @(posedge latch) cmp <= #50 decision;
    always @(negedge latch) cmp <= #100 1'bx;
endmodule

module tb;
    parameter int START_CODE = 31;
    parameter int START_STEP = 16;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       sel, sample, latch, done, fail, clear;

    int failures = 0;
    int done_code, done_fail;
    int checks = 0;
    int unknown_outputs = 0;
    int protocol_errors = 0;
    bit reset_seen = 1'b0;

    cal_fsm #(.START_CODE(START_CODE), .START_STEP(START_STEP)) dut (
        .clk, .en, .cmp, .code, .sel, .sample, .latch, .done, .fail, .clear
    );

    plant model (.clk, .en, .code, .sel, .sample, .latch, .clear, .cmp);

    always #(PERIOD / 2) clk = ~clk;

    // Check outputs for X and the comparator protocol in mid-period
    logic [2:0] sel_history, sample_history, latch_history;
    initial begin
        sel_history = '0;
        sample_history = '0;
        latch_history = '0;
    end

    always @(negedge clk) begin
        if (!en) begin
            reset_seen = 1'b1;
            sel_history = '0;
            sample_history = '0;
            latch_history = '0;
        end
        if (reset_seen && (^{code, sel, sample, latch, done, fail, clear} === 1'bx))
            unknown_outputs++;
        if (en) begin
            if (sample && latch)
                protocol_errors++;
            if (latch) begin
                // gap one period ago, sample two ago, sel steady since the
                // period before the sample
                if (!(sample_history[1] && !sample_history[0] && !latch_history[0]
                      && !latch_history[1]))
                    protocol_errors++;
                if (sel_history != {3{sel}})
                    protocol_errors++;
            end
            if (sample_history[1] && !latch)
                protocol_errors++;
            sel_history = {sel_history[1:0], sel};
            sample_history = {sample_history[1:0], sample};
            latch_history = {latch_history[1:0], latch};
        end
    end

    // Count code changes for the limit-cycle check
    int code_changes = 0;
    always @(code) code_changes++;

    // Count rising edges of FAIL
    int fail_rises = 0;
    always @(posedge fail) fail_rises++;

    // Count steps onto one watched code
    int watch_code = -1;
    int watch_visits = 0;
    always @(code) if (code == watch_code) watch_visits++;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL %s: %s", name, detail);
        end
    endtask

    // Pulse EN low and raise it again
    task automatic restart();
        en = 1'b0;
        repeat (5) @(posedge clk);
        #(PERIOD / 3);
        en = 1'b1;
    endtask

    // Wait for DONE, bounded by a cycle count
    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    function automatic bit in_window();
        return model.amplitude > model.vthl && model.amplitude <= model.vthh;
    endfunction

    // Code the search must end on: the lowest live code above VTHL plus the guard
    function automatic int landing_code();
        for (int c = 0; c < 32; c++)
            if (c > model.threshold + model.shift && model.target(c) > model.vthl)
                return (c + dut.GUARD > 31) ? 31 : c + dut.GUARD;
        return -1;
    endfunction

    // Track for a number of cycles; count the code changes in the last 1000
    task automatic track(input int cycles, output int changes);
        int changes_before;
        repeat (cycles - 1000) @(posedge clk);
        changes_before = code_changes;
        repeat (1000) @(posedge clk);
        changes = code_changes - changes_before;
    endtask

    // Search from EN, then track for a while; report the end state
    task automatic search(input real threshold, input int track_cycles,
                          output int done_cycles, output int late_changes);
        int cycles;
        model.threshold = threshold;
        model.shift = 0.0;
        model.gain = 1.0;
        restart();
        wait_done(3000, cycles);
        done_cycles = cycles;
        done_code = code;
        done_fail = fail;
        track(track_cycles, late_changes);
    endtask

    int done_cycles, late_changes, cycles, first_trial, first_rises;
    int final_code, sweep_runs, sweep_bad, sweep_fail_flag, sweep_slowest;
    int sweep_done_fail = 0, sweep_tracked = 0;
    real threshold;
    string text;

    initial begin
        #(PERIOD * 3.25);

        if ($test$plusargs("one_above")) begin
            // Start one code above the code of DONE at this threshold, with a
            // first step down to the lowest code above VTHL
            $display("case one_above: START_CODE %0d START_STEP %0d GUARD %0d",
                     START_CODE, START_STEP, dut.GUARD);
            model.threshold = 11.8;
            restart();
            first_trial = -1;
            cycles = 0;
            while (!done && cycles < 3000) begin
                @(posedge clk);
                cycles++;
                if (first_trial < 0 && code != START_CODE)
                    first_trial = code;
            end
            done_code = code;
            repeat (1000) @(posedge clk);
            $display("  first trial %0d, DONE after %0d us on code %0d, code %0d at the end, fail %0d, amplitude %.1f mV",
                     first_trial, cycles, done_code, code, fail, model.amplitude * 1e3);
            check("one_above", first_trial == START_CODE - 1 - dut.GUARD && done
                  && done_code == START_CODE - 1 && !fail && in_window(),
                  "did not reach DONE on the code below START_CODE, or not in the window");
        end else begin
            // Normal search
            search(11.8, 2000, done_cycles, late_changes);
            $display("case normal (threshold 11.8): DONE after %0d us on code %0d (expected %0d, guard %0d), fail %0d at DONE; code %0d, fail %0d, amplitude %.1f mV, late changes %0d",
                     done_cycles, done_code, landing_code(), dut.GUARD, done_fail, code, fail,
                     model.amplitude * 1e3, late_changes);
            check("normal_landing", done_code == landing_code(),
                  "DONE not on the lowest code above VTHL plus the guard");
            check("normal", done && !fail && in_window() && late_changes == 0
                  && done_cycles < 2000, "not in the window");
            final_code = code;

            // Second EN pulse restarts the search
            en = 1'b0;
            @(negedge clk);
            check("reset", code == START_CODE && !done && !fail && !sample && !latch,
                  "outputs not at their reset values while EN is low");
            search(11.8, 2000, done_cycles, late_changes);
            $display("case restart: DONE after %0d us, code %0d, fail %0d",
                     done_cycles, code, fail);
            check("restart", done && !fail && code == final_code, "second search differs");

            // Threshold just below a trial code
            search(15.08, 2000, done_cycles, late_changes);
            $display("case slow_decay (threshold 15.08): DONE after %0d us, code %0d, fail %0d, amplitude %.1f mV, late changes %0d",
                     done_cycles, code, fail, model.amplitude * 1e3, late_changes);
            $display("  at DONE: code %0d, fail %0d", done_code, done_fail);
            check("slow_decay", done && code > 15.08 && in_window() && late_changes == 0,
                  "not oscillating in the window");

            // First trial kills an oscillation of 408 mV at code 31
            // The reading of the dead trial code bleeds down from 408 mV,
            // and the first sample after a pause of the comparator pulls it
            // back up, so it stays inside the window or above it through
            // the trial, as at ff_hot in the band and calibration benches.
            model.slope = 0.033;
            search(20.3, 2000, done_cycles, late_changes);
            $display("case trial_kill (408 mV at code 31, threshold 20.3): DONE after %0d us, code %0d at DONE, fail %0d at DONE, code %0d at the end, fail %0d, amplitude %.1f mV, late changes %0d",
                     done_cycles, done_code, done_fail, code, fail, model.amplitude * 1e3, late_changes);
            // With 33 mV a code the guarded code reads above VTHH, so DONE
            // comes with FAIL and tracking steps down into the window.
            check("trial_kill_landing", done_code == landing_code()
                  && done_fail == (model.target(done_code) > model.vthh),
                  "DONE not on the guarded code, or FAIL not as that code reads");
            check("trial_kill", done && done_code > 20.3 && !fail && in_window()
                  && late_changes == 0, "DONE on a dead code or with FAIL");
            model.slope = 0.012;

            // Only the top code lies in the window
            search(29.0, 1500, done_cycles, late_changes);
            $display("case top_code (threshold 29.0): DONE after %0d us, code %0d, fail %0d, amplitude %.1f mV",
                     done_cycles, code, fail, model.amplitude * 1e3);
            check("top_code", done && !fail && code == 31 && in_window(), "not DONE at code 31");

            // Dip in VC after DONE: threshold up by 3 codes for 400 us
            search(11.8, 1000, done_cycles, late_changes);
            final_code = code;
            model.shift = 3.0;
            repeat (400) @(posedge clk);
            $display("case vc_dip: code %0d before the dip, %0d at its end",
                     final_code, code);
            model.shift = 0.0;
            repeat (2000) @(posedge clk);
            $display("  code %0d 2 ms after the dip, fail %0d, amplitude %.1f mV",
                     code, fail, model.amplitude * 1e3);
            check("vc_dip", done && !fail && in_window(),
                  "code left high after the dip");

            // Deep dip in VC after DONE, to 1.15 V for 600 us
            // The transistor sweep at tt still oscillates there, at 0.17 MHz,
            // and the compressed Z current makes OUT roughly inversely
            // proportional to frequency, so every live code reads above VTHH.
            search(11.8, 1000, done_cycles, late_changes);
            final_code = code;
            model.gain = 8.0;
            repeat (600) @(posedge clk);
            $display("case vc_dip_deep: code %0d before the dip, %0d at its end, fail %0d, amplitude %.1f mV",
                     final_code, code, fail, model.amplitude * 1e3);
            check("vc_dip_deep_fail", fail, "no FAIL while no code reads inside the window");
            model.gain = 1.0;
            track(2000, late_changes);
            $display("  code %0d 2 ms after the dip, fail %0d, amplitude %.1f mV, late changes %0d",
                     code, fail, model.amplitude * 1e3, late_changes);
            check("vc_dip_deep", done && !fail && in_window() && late_changes == 0,
                  "not back in the window after the dip");

            // Oscillation stopped by a dip in VC for 1.2 ms, as the band
            // bench saw at tt with VC at 1.15 V: the code climbs to 31 and
            // raises FAIL, then comes back down to the window
            search(11.8, 1000, done_cycles, late_changes);
            final_code = code;
            model.shift = 40.0;
            repeat (1200) @(posedge clk);
            $display("case vc_dip_dead: code %0d before the dip, %0d at its end, fail %0d, amplitude %.1f mV",
                     final_code, code, fail, model.amplitude * 1e3);
            check("vc_dip_dead_fail", fail && code == 31, "no FAIL at code 31 while no code oscillates");
            model.shift = 0.0;
            track(3500, late_changes);
            $display("  code %0d 3.5 ms after the dip, fail %0d, amplitude %.1f mV, late changes %0d",
                     code, fail, model.amplitude * 1e3, late_changes);
            check("vc_dip_dead", done && !fail && in_window() && late_changes == 0,
                  "not back in the window after the dip");

            // Threshold 4.2 codes lower after DONE, as when VC tunes toward
            // 1.0 MHz, so the code under the search's floor reads inside the
            // window and the floor code reads above it
            search(7.9, 1000, done_cycles, late_changes);
            final_code = code;
            model.shift = -4.2;
            repeat (1500) @(posedge clk);
            $display("case stale_floor (threshold 7.9, then 3.7): code %0d at DONE, %0d at the end, fail %0d, amplitude %.1f mV",
                     final_code, code, fail, model.amplitude * 1e3);
            check("stale_floor", done && !fail && in_window(),
                  "FAIL while the code under the floor reads inside the window");
            model.shift = 0.0;
            track(2000, late_changes);
            $display("  back at threshold 7.9: code %0d, fail %0d, amplitude %.1f mV, late changes %0d",
                     code, fail, model.amplitude * 1e3, late_changes);
            check("stale_floor_back", done && !fail && in_window() && late_changes == 0,
                  "not back in the window");

            // Threshold 7 codes lower after DONE, so the window lies three
            // codes under the search's floor: every retried code below the
            // floor must wait out T_TIMEOUT, with FAIL held back
            search(7.9, 1000, done_cycles, late_changes);
            final_code = code;
            first_rises = fail_rises;
            model.shift = -7.0;
            track(3500, late_changes);
            $display("case stale_floor_deep (threshold 7.9, then 0.9): code %0d at DONE, %0d at the end, fail %0d, %0d FAIL rises, amplitude %.1f mV, late changes %0d",
                     final_code, code, fail, fail_rises - first_rises, model.amplitude * 1e3, late_changes);
            check("stale_floor_deep", done && !fail && fail_rises == first_rises && in_window()
                  && late_changes == 0, "FAIL, or not in the window three codes under the floor");

            // Same start, then a steep law with the code under the floor
            // barely dead: one retry of that code, then FAIL and no cycle
            search(7.9, 1000, done_cycles, late_changes);
            final_code = code;
            model.base = 0.105;
            model.slope = 0.050;
            model.shift = -0.88;
            watch_code = 7;
            watch_visits = 0;
            track(3500, late_changes);
            watch_code = -1;
            $display("case dead_retry (154 mV at code 8, threshold 7.02 after DONE): code %0d at DONE, %0d at the end, fail %0d, %0d retries of code 7, code changes in the last 1 ms %0d",
                     final_code, code, fail, watch_visits, late_changes);
            check("dead_retry", fail && code == 8 && watch_visits == 1 && late_changes == 0,
                  "no FAIL, not exactly one retry, or still stepping");
            model.base = 0.055;
            model.slope = 0.012;

            // No oscillation at all
            search(40.0, 1000, done_cycles, late_changes);
            $display("case dead (threshold 40): DONE after %0d us, code %0d, fail %0d",
                     done_cycles, code, fail);
            check("dead", done && fail && code == 31 && done_cycles < 300,
                  "no FAIL after the start-up timeout");

            // No code inside the window: 50 mV per code
            model.base = 0.105;
            model.slope = 0.050;
            search(13.9, 2000, done_cycles, late_changes);
            $display("case no_window (110 mV at code 14, threshold 13.9): DONE after %0d us, code %0d, fail %0d, late changes %0d",
                     done_cycles, code, fail, late_changes);
            check("no_window", done && fail && code == 14 && late_changes == 0,
                  "no FAIL or still stepping");
            model.base = 0.055;
            model.slope = 0.012;

            // Dead code below a code far above VTHH: no limit cycle
            model.base = 0.105;
            model.slope = 0.050;
            search(13.02, 3000, done_cycles, late_changes);
            $display("case limit_cycle (154 mV at code 14, threshold 13.02): DONE after %0d us at code %0d, code %0d at the end, fail %0d, code changes in the last 1 ms %0d",
                     done_cycles, done_code, code, fail, late_changes);
            check("limit_cycle", done && fail && code == 14 && late_changes == 0,
                  "code still cycling");
            model.base = 0.055;
            model.slope = 0.012;

            // Thresholds from 1.5 to 29.7 in steps of 0.02 code
            sweep_runs = 0;
            sweep_bad = 0;
            sweep_fail_flag = 0;
            sweep_slowest = 0;
            for (int i = 0; i <= 1410; i++) begin
                threshold = 1.5 + 0.02 * i;
                search(threshold, 2000, done_cycles, late_changes);
                sweep_runs++;
                if (done_cycles > sweep_slowest)
                    sweep_slowest = done_cycles;
                if (fail)
                    sweep_fail_flag++;
                if (done_fail)
                    sweep_done_fail++;
                if (done_code != code)
                    sweep_tracked++;
                if (!(done && code > threshold && in_window() && late_changes == 0)) begin
                    sweep_bad++;
                    if (sweep_bad <= 5)
                        $display("  sweep threshold %.2f: code %0d fail %0d amplitude %.1f mV late changes %0d",
                                 threshold, code, fail, model.amplitude * 1e3, late_changes);
                end
            end
            $display("case sweep: %0d thresholds, %0d not oscillating in the window 2 ms after DONE, %0d with FAIL, slowest DONE %0d us",
                     sweep_runs, sweep_bad, sweep_fail_flag, sweep_slowest);
            $display("  %0d with FAIL at DONE, %0d ended on another code than at DONE",
                     sweep_done_fail, sweep_tracked);
            check("sweep", sweep_bad == 0 && sweep_fail_flag == 0 && sweep_slowest < 2000,
                  "some thresholds did not calibrate");
        end

        $display("unknown outputs after reset: %0d", unknown_outputs);
        $display("protocol errors: %0d", protocol_errors);
        check("unknown", unknown_outputs == 0, "X on an output");
        check("protocol", protocol_errors == 0, "comparator protocol broken");
        $display("fsm.failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end
endmodule
