// Self-checking testbench for cal_sar with stand-in comparators

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD = 20.0;
    localparam int DONE_EDGE = 58;
    localparam int LIMIT_CYCLES = 80;
    localparam int RANDOM_CASES = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic [2:0] cmp;
    logic [5:0] code_main, code_p1, code_p2;
    logic       cal_active, cal_done, cal_error;

    cal_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Stand-in comparators
    // Each answer is true only from 55 ns to 61 ns after its scheduled trial
    // edge and inverted otherwise, so a trial applied or sampled one edge
    // early or late ends in a wrong code. They read low while cal_active is low.
    logic [5:0] target_main, target_p1, target_p2;
    logic       window_main = 1'b0, window_peak = 1'b0;
    logic [2:0] truth;
    int         edge_index = -1000;

    function automatic bit main_trial(input int index);
        return index >= 6 && index <= 26 && (index - 6) % 4 == 0;
    endfunction

    function automatic bit peak_trial(input int index);
        return index >= 30 && index <= 50 && (index - 30) % 4 == 0;
    endfunction

    assign truth = {code_p2 > target_p2, code_p1 > target_p1, code_main > target_main};
    assign cmp = !cal_active ? 3'b000 :
                 {window_peak ? truth[2] : !truth[2],
                  window_peak ? truth[1] : !truth[1],
                  window_main ? truth[0] : !truth[0]};

    always @(posedge clk) begin : stand_in
        int index;
        edge_index = edge_index + 1;
        index = edge_index;
        #1;
        window_main = 1'b0;
        window_peak = 1'b0;
        #14;
        window_main = main_trial(index - 2);
        window_peak = peak_trial(index - 2);
    end

    // code and flag monitor, edge 0 being the first edge that sees cal_en
    logic [5:0] last_main, last_p1, last_p2;
    logic       last_active, last_done;
    bit         main_moved[0:DONE_EDGE];
    bit         peak_moved[0:DONE_EDGE];
    int         done_edge, active_edge;

    always @(posedge clk) begin : monitor
        int index;
        #2;
        index = edge_index;
        if (index >= 0 && index <= DONE_EDGE + 20) begin
            if (code_main != last_main) begin
                check(index == 2 || (index >= 10 && index <= 30 && index % 4 == 2),
                      $sformatf("main code moved at edge %0d", index));
                if (index <= DONE_EDGE) main_moved[index] = 1'b1;
            end
            if (code_p1 != last_p1 || code_p2 != last_p2) begin
                check(index == 2 || (index >= 34 && index <= 54 && index % 4 == 2),
                      $sformatf("peak code moved at edge %0d", index));
                if (index <= DONE_EDGE) peak_moved[index] = 1'b1;
            end
            if (cal_active && !last_active) active_edge = index;
            if (cal_done && !last_done) done_edge = index;
            if (index > 2 && index < DONE_EDGE)
                check(cal_active && !cal_done, $sformatf("flags wrong at edge %0d", index));
        end
        last_main = code_main;
        last_p1 = code_p1;
        last_p2 = code_p2;
        last_active = cal_active;
        last_done = cal_done;
    end

    // one calibration, cal_en raised half a cycle before edge 0
    task automatic calibrate(input logic [5:0] main, input logic [5:0] p1, input logic [5:0] p2);
        logic expect_error;

        target_main = main;
        target_p1 = p1;
        target_p2 = p2;
        expect_error = main == 0 || main == 63 || p1 == 0 || p1 == 63 || p2 == 0 || p2 == 63;
        for (int index = 0; index <= DONE_EDGE; index++) begin
            main_moved[index] = 1'b0;
            peak_moved[index] = 1'b0;
        end
        done_edge = -1;
        active_edge = -1;

        @(negedge clk);
        cal_en = 1'b1;
        edge_index = -1;

        repeat (LIMIT_CYCLES + 10) @(posedge clk);
        #3;

        check(active_edge == 2, $sformatf("cal_active rose at edge %0d, not 2", active_edge));
        check(done_edge == DONE_EDGE, $sformatf("cal_done rose at edge %0d, not %0d", done_edge, DONE_EDGE));
        check(done_edge > 0 && done_edge <= LIMIT_CYCLES, "done beyond the cycle limit");
        for (int index = 10; index <= 26; index += 4)
            check(main_moved[index], $sformatf("no main trial applied at edge %0d", index));
        for (int index = 34; index <= 50; index += 4)
            check(peak_moved[index], $sformatf("no peak trial applied at edge %0d", index));
        check(code_main == main && code_p1 == p1 && code_p2 == p2,
              $sformatf("codes %0d %0d %0d for targets %0d %0d %0d",
                        code_main, code_p1, code_p2, main, p1, p2));
        check(cal_error == expect_error, $sformatf("cal_error %0b for targets %0d %0d %0d",
                                                   cal_error, main, p1, p2));
        check(cal_done && !cal_active, "flags after done");

        // codes and done hold while cal_en stays high, and after it falls
        repeat (30) @(posedge clk);
        #3;
        check(code_main == main && code_p1 == p1 && code_p2 == p2 && cal_done && !cal_active,
              "codes not held with cal_en high");
        cal_en = 1'b0;
        repeat (10) @(posedge clk);
        #3;
        check(code_main == main && code_p1 == p1 && code_p2 == p2 && cal_done && !cal_active,
              "codes not held after cal_en fell");
        edge_index = -1000;
    endtask

    initial begin
        static int seed = 20251;

        target_main = 6'd20;
        target_p1 = 6'd44;
        target_p2 = 6'd37;

        #33 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #3;
        check(code_main == 32 && code_p1 == 32 && code_p2 == 32, "reset code");
        check(!cal_active && !cal_done && !cal_error, "flags after reset");

        // fixed targets, then a fixed-seed random set; each run is a new cal_en
        calibrate(20, 44, 37);
        calibrate(0, 63, 32);
        calibrate(63, 0, 31);
        calibrate(0, 40, 20);
        calibrate(63, 40, 20);
        calibrate(20, 0, 40);
        calibrate(20, 63, 40);
        calibrate(20, 40, 0);
        calibrate(20, 40, 63);
        calibrate(32, 1, 62);
        calibrate(31, 62, 1);
        calibrate(21, 21, 21);
        for (int run = 0; run < RANDOM_CASES; run++)
            calibrate($unsigned($random(seed)) % 64, $unsigned($random(seed)) % 64,
                      $unsigned($random(seed)) % 64);

        // reset in the middle of a search
        target_main = 6'd5;
        @(negedge clk);
        cal_en = 1'b1;
        repeat (20) @(posedge clk);
        #7 rst_n = 1'b0;
        #1;
        check(code_main == 32 && code_p1 == 32 && code_p2 == 32 && !cal_active && !cal_done && !cal_error,
              "asynchronous reset during a search");
        cal_en = 1'b0;
        #50 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        calibrate(5, 50, 12);

        check(checks > 500, $sformatf("only %0d checks ran", checks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #200us;
        $display("FAIL: watchdog");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
