// Calibration logic for d_cosim, with one input and one output vector
// because vlnggen orders separate ports as Verilator lists them.

module cal_cosim (
    input  logic [5:0]  din,
    output logic [20:0] dout
);

    // din: clk, rst_n, cal_en, cmp_p2, cmp_p1, cmp_main (MSB first)
    logic [5:0] code_main, code_p1, code_p2;
    logic       cal_active, cal_done, cal_error;

    cal_sar logic_core (
        .clk        (din[5]),
        .rst_n      (din[4]),
        .cal_en     (din[3]),
        .cmp        (din[2:0]),
        .code_main  (code_main),
        .code_p1    (code_p1),
        .code_p2    (code_p2),
        .cal_active (cal_active),
        .cal_done   (cal_done),
        .cal_error  (cal_error)
    );

    assign dout = {code_main, code_p1, code_p2, cal_active, cal_done, cal_error};

endmodule
