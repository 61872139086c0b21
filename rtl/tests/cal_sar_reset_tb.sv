// Reset test for cal_sar: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'bx;
    logic [2:0] cmp;
    logic       inputs_known = 1'b0;
    logic [5:0] code_main, code_p1, code_p2;
    logic       cal_active, cal_done, cal_error;

    cal_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string when_taken);
        logic [20:0] outputs;
        outputs = {code_main, code_p1, code_p2, cal_active, cal_done, cal_error};
        samples++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("unknown output %b %s at %0t ns", outputs, when_taken, $time);
        end
    endtask

    // stand-in comparators, unknown until reset is released and low while the search is off
    assign cmp = !inputs_known ? 3'bxxx :
                 !cal_active ? 3'b000 : {code_p2 > 6'd9, code_p1 > 6'd50, code_main > 6'd27};

    initial begin
        // inputs unknown at power-up, then reset asserted between clock edges
        #33 rst_n = 1'b0;
        #1 sample("at reset, before any clock edge");

        repeat (8) begin
            @(posedge clk);
            #2 sample("during reset, with cal_en unknown");
        end

        // release between edges
        cal_en = 1'b0;
        inputs_known = 1'b1;
        #7 rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #2 sample("after release");
        end

        // a whole calibration and the idle time after it
        @(negedge clk) cal_en = 1'b1;
        repeat (80) begin
            @(posedge clk);
            #2 sample("during calibration");
        end
        @(negedge clk) cal_en = 1'b0;
        repeat (10) begin
            @(posedge clk);
            #2 sample("after calibration");
        end

        if (samples != 107 || !cal_done)
            $display("reset test incomplete: %0d samples, cal_done %b", samples, cal_done);
        else
            $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
