// cintone model bench

`timescale 1ns / 1ps

module model_tb;
    localparam real PERIOD = 1000.0;
    // Cycles from enable to the end of the calibration, the 2 ms that the
    // search is given
    localparam int SEARCH_CYCLES = 2000;
    // OUT amplitude window of a calibrated part, V
    localparam real LOW_V = 0.050;
    localparam real HIGH_V = 0.120;
    // Cycles that each fixed-code point runs from enable
    localparam int POINT_CYCLES = 400;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       sel, sample, latch, done, fail, clear;
    real        vc, amplitude, frequency, thd;

    logic       point_en = 1'b0;
    logic [4:0] point_code = '0;
    logic       point_cmp;
    real        point_vc, point_amplitude, point_frequency, point_thd;

    cal_fsm fsm (.clk, .en, .cmp, .code, .sel, .sample, .latch, .done, .fail, .clear);

    cintone_model search (
        .clk, .en, .vc, .code, .sel, .sample, .latch, .clear,
        .cmp, .amplitude, .frequency, .thd_pct(thd)
    );

    // Code held, comparator idle
    cintone_model point (
        .clk, .en(point_en), .vc(point_vc), .code(point_code), .sel(1'b0), .sample(1'b0),
        .latch(1'b0), .clear(1'b0), .cmp(point_cmp), .amplitude(point_amplitude),
        .frequency(point_frequency), .thd_pct(point_thd)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Print the search as it runs, with +trace
    bit trace = 1'b0;
    initial trace = $test$plusargs("trace");

    always @(code)
        if (trace && en)
            $display("trace %0.1f us: code %0d, OUT %.1f mV", $realtime / 1000.0, code, amplitude * 1e3);

    always @(posedge done)
        if (trace)
            $display("trace %0.1f us: DONE, code %0d, FAIL %0d, OUT %.1f mV",
                     $realtime / 1000.0, code, fail, amplitude * 1e3);

    initial begin : run
        string points_file;
        int points, status, held_code;
        int done_cycle, calibrated_cycle, fail_at_done, outside_after_done;
        bit settled;
        real point_value;

        if (!$value$plusargs("vc=%f", vc))
            $fatal(1, "model bench: +vc=VOLTS missing");
        if (!$value$plusargs("points=%s", points_file))
            $fatal(1, "model bench: +points=FILE missing");

        // Search from enable for 2 ms
        // DONE can rise on a code a fraction below threshold, which dies
        // slowly, and tracking climbs back to the window later. The
        // calibration therefore counts from the last cycle at which DONE
        // without FAIL and a true amplitude inside the window began to hold
        // to the end.
        repeat (2) @(posedge clk);
        en = 1'b1;
        done_cycle = -1;
        calibrated_cycle = -1;
        fail_at_done = 0;
        outside_after_done = 0;
        for (int cycle = 1; cycle <= SEARCH_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            if (done && done_cycle < 0) begin
                done_cycle = cycle;
                fail_at_done = fail;
            end
            settled = done && !fail && amplitude >= LOW_V && amplitude <= HIGH_V;
            if (!settled)
                calibrated_cycle = -1;
            else if (calibrated_cycle < 0)
                calibrated_cycle = cycle;
            if (done && !settled)
                outside_after_done++;
        end
        $display("search: DONE after %0d cycles with FAIL %0d, calibrated from %0d, %0d cycles after DONE outside the window or with FAIL, at %0d cycles code %0d, FAIL %0d",
                 done_cycle, fail_at_done, calibrated_cycle, outside_after_done, SEARCH_CYCLES, code, fail);
        $display("outside_after_done = %0d", outside_after_done);
        $display("search_done = %0d", done);
        $display("search_us = %0d", done_cycle);
        $display("fail_at_done = %0d", fail_at_done);
        $display("calibrated_us = %0d", calibrated_cycle);
        $display("search_fail = %0d", fail);
        $display("calibrated_code = %0d", code);
        $display("calibrated_amplitude = %.6e", amplitude);
        $display("calibrated_frequency = %.6e", frequency);
        $display("calibrated_thd = %.4f", thd);

        // Fixed-code points at the calibrated code, or at +point_code
        point_code = code;
        if ($value$plusargs("point_code=%d", held_code))
            point_code = 5'(held_code);
        points = $fopen(points_file, "r");
        if (points == 0)
            $fatal(1, "model bench: cannot open %s", points_file);
        while (!$feof(points)) begin
            status = $fscanf(points, "%f\n", point_value);
            if (status != 1)
                $fatal(1, "model bench: unreadable line in %s", points_file);
            point_vc = point_value;
            point_en = 1'b0;
            repeat (2) @(posedge clk);
            point_en = 1'b1;
            repeat (POINT_CYCLES) @(posedge clk);
            $display("point %.5f %.6e %.6e %.4f", point_vc, point_frequency, point_amplitude, point_thd);
        end
        $fclose(points);
        $display("model bench: end");
        $finish;
    end
endmodule
