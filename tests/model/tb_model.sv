// Oscillator model unit testbench

`timescale 1ns / 1ps

module tb_model;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    real        vc = 1.5;
    logic [4:0] code = 5'd8;
    logic       cmp;
    real        amplitude, frequency, thd_pct;
    real        first, start_time;

    cintone_model model (
        .clk, .en, .vc, .code, .sel(1'b0), .sample(1'b0), .latch(1'b0),
        .clear(1'b1), .cmp, .amplitude, .frequency, .thd_pct
    );

    always #500 clk = ~clk;

    initial begin
        // Frequency law with EN low, inside and past the table
        #1000;
        $display("f_1v5 = %.6e", frequency);
        vc = 2.5;
        #1000;
        $display("f_2v5 = %.6e", frequency);

        // Decay two codes below threshold
        vc = 1.5;
        en = 1'b1;
        #10000;
        first = amplitude;
        #40000;
        $display("decay_rate = %.6e", $ln(amplitude / first) / 40e-6);

        // Settled amplitude four codes above threshold, and its pull
        code = 5'd14;
        #3000000;
        $display("settled_14 = %.6e", amplitude);
        $display("pull_hz = %.6e", frequency - model.f_lin);
        $display("thd_14 = %.6e", thd_pct);

        // Fall from code 14 to below the knee of the law one code under threshold
        code = 5'd9;
        start_time = $realtime;
        while (amplitude >= 0.02)
            #10;
        $display("fall_us = %.6e", ($realtime - start_time) / 1000.0);
        $finish;
    end
endmodule
