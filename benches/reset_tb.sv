// Calibration FSM reset test

`timescale 1ns / 1ps

module reset_tb;
    localparam real PERIOD = 1000.0;
    localparam int  BITS = 11;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp;
    logic [4:0] code;
    logic       sel, sample, latch, done, fail, clear;

    int checks = 0;
    int unknown = 0;
    int stage_checks = 0;
    int stage_unknown = 0;
    int code_changes = 0;

    cal_fsm dut (
        .clk, .en, .cmp, .code, .sel, .sample, .latch, .done, .fail, .clear
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count code changes, to show that a stage moved the search
    always @(code) code_changes++;

    // Note every state the FSM passes through
    string visited = " ";
    always @(posedge clk) begin
        string name;
        bit found;
        name = dut.state.name();
        found = 1'b0;
        if (name.len() > 0) begin
            for (int i = 0; i + name.len() + 2 <= visited.len(); i++)
                if (visited.substr(i, i + name.len() + 1) == {" ", name, " "})
                    found = 1'b1;
            if (!found)
                visited = {visited, name, " "};
        end
    end

    // Count the unknown output bits at one check point
    task automatic check(input string where);
        logic [BITS-1:0] outputs;
        int found;
        outputs = {code, sel, sample, latch, done, fail, clear};
        found = 0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                found++;
        checks++;
        stage_checks++;
        unknown += found;
        stage_unknown += found;
        if (found != 0)
            $display("  %0d ns, %s: %0d unknown output bits, code %b sel %b sample %b latch %b done %b fail %b clear %b",
                     $time, where, found, code, sel, sample, latch, done, fail, clear);
    endtask

    // Print one stage's tally and start the next
    task automatic report(input string stage);
        $display("%s: %0d checks, %0d unknown output bits, %0d code changes, code %0d, done %b, fail %b",
                 stage, stage_checks, stage_unknown, code_changes, code, done, fail);
        stage_checks = 0;
        stage_unknown = 0;
        code_changes = 0;
    endtask

    // Check in mid-period for a number of cycles
    task automatic run(input int cycles, input string where);
        repeat (cycles) begin
            @(negedge clk);
            check(where);
        end
    endtask

    // Check just after every edge for a number of cycles
    task automatic run_edges(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #1 check({where, ", after the rising edge"});
            @(negedge clk);
            #1 check({where, ", after the falling edge"});
        end
    endtask

    // Drive CMP from a fixed-seed sequence, changing at every falling edge
    // Three readings in four are high, so the search steps through its
    // trials and tracking steps down as well as up.
    bit drive_cmp = 1'b0;
    integer seed = 1;
    always @(negedge clk)
        if (drive_cmp)
            cmp <= ($random(seed) & 3) != 0;

    initial begin
        // Reset from time 0, with CMP unknown
        en = 1'b0;
        cmp = 1'bx;
        $display("reset: EN low from time 0, CMP unknown");
        repeat (3) @(posedge clk);
        run(4, "EN low");
        report("reset");

        // Release in mid-period, through the synchroniser's two edges
        #(PERIOD / 3);
        en = 1'b1;
        #1 check("EN rising");
        run_edges(6, "release");
        report("release");

        // Run with CMP unknown
        run(300, "running, CMP unknown");
        report("running with CMP unknown");

        // Run with CMP driven
        drive_cmp = 1'b1;
        run(300, "running, CMP driven");
        report("running with CMP driven");

        // Second EN drop in mid-run, away from the clock edges
        @(posedge clk);
        #(PERIOD / 5);
        en = 1'b0;
        #1 check("EN falling");
        run_edges(3, "EN low again");
        report("second reset");

        // Release again and run with CMP driven
        #(PERIOD / 4);
        en = 1'b1;
        #1 check("EN rising again");
        run_edges(6, "second release");
        // Run long enough for the search to reach its guard and DONE
        run(600, "running again, CMP driven");
        report("second run");

        $display("states visited:%s", visited);
        $display("unknown output bits: %0d in %0d checks of %0d bits", unknown, checks, BITS);
        $display("reset test finished");
        $finish;
    end
endmodule
