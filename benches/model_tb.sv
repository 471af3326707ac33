// cintone model bench

`timescale 1ns / 1ps

module model_tb;
    localparam real PERIOD = 1000.0;
    // Longest search, in clock cycles, before the bench gives up
    localparam int SEARCH_CYCLES = 5000;
    // Cycles after DONE before the calibrated amplitude is read
    localparam int AFTER_CYCLES = 200;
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

    initial begin : run
        string points_file;
        int points, cycles, status, held_code;
        real point_value;

        if (!$value$plusargs("vc=%f", vc))
            $fatal(1, "model bench: +vc=VOLTS missing");
        if (!$value$plusargs("points=%s", points_file))
            $fatal(1, "model bench: +points=FILE missing");

        // Search from enable
        repeat (2) @(posedge clk);
        en = 1'b1;
        cycles = 0;
        while (!done && cycles < SEARCH_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!done) begin
            $display("search: no DONE within %0d cycles", SEARCH_CYCLES);
            $display("search_done = 0");
        end else begin
            $display("search: DONE after %0d cycles, code %0d, fail %0d", cycles, code, fail);
            $display("search_done = 1");
        end
        $display("search_us = %0d", cycles);
        $display("search_code = %0d", code);
        $display("search_fail = %0d", fail);
        repeat (AFTER_CYCLES) @(posedge clk);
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
