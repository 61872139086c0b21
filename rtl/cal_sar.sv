// Start-up bias calibration for the three stages of the amplifier.
// A rising cal_en starts one run: after four idle cycles the main DAC is searched
// bit by bit from the MSB, then the two peak DACs side by side, each bit taking four
// clock cycles so that the bias line and the comparator settle before the decision.
// The final codes then stay applied with cal_active high for one more bit time, so that
// the replicas can be checked against their references at the codes that will be used.
// After that the codes are held, cal_done rises, and cal_error flags any code that
// ended at 0 or 63 because the trim ran out of range.

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [2:0] cmp,
    output logic [5:0] code_main,
    output logic [5:0] code_p1,
    output logic [5:0] code_p2,
    output logic       cal_active,
    output logic       cal_done,
    output logic       cal_error
);

    localparam logic [5:0] RESET_CODE = 6'd32;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        MAIN,
        PEAK,
        VERIFY,
        DONE
    } state_t;

    // reset: asserted at once, released on a clock edge
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // enable synchronizer
    logic enable_meta, enable;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable      <= 1'b0;
        end else begin
            enable_meta <= cal_en;
            enable      <= enable_meta;
        end
    end

    // The comparators get only this first flop. The code registers below take its
    // output one cycle later and so act as the second synchronizer stage.
    logic [2:0] cmp_meta;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cmp_meta <= 3'b000;
        else
            cmp_meta <= cmp;
    end

    // search sequencer
    state_t     state;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic [5:0] bit_mask, next_mask;
    logic [5:0] main_next, p1_next, p2_next;
    logic       decide, out_of_range;

    assign decide    = (phase == 2'd3);
    assign bit_mask  = 6'd1 << bit_index;
    assign next_mask = bit_mask >> 1;

    // a comparator that reads high means the replica is above its reference
    assign main_next = cmp_meta[0] ? (code_main & ~bit_mask) : code_main;
    assign p1_next   = cmp_meta[1] ? (code_p1 & ~bit_mask) : code_p1;
    assign p2_next   = cmp_meta[2] ? (code_p2 & ~bit_mask) : code_p2;

    assign out_of_range = (code_main == 6'd0) || (code_main == 6'd63) ||
                          (p1_next == 6'd0) || (p1_next == 6'd63) ||
                          (p2_next == 6'd0) || (p2_next == 6'd63);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            phase      <= 2'd0;
            bit_index  <= 3'd5;
            code_main  <= RESET_CODE;
            code_p1    <= RESET_CODE;
            code_p2    <= RESET_CODE;
            cal_active <= 1'b0;
            cal_done   <= 1'b0;
            cal_error  <= 1'b0;
        end else begin
            phase <= phase + 2'd1;

            case (state)
                IDLE: begin
                    phase <= 2'd0;
                    if (enable) begin
                        state      <= SETTLE;
                        bit_index  <= 3'd5;
                        code_main  <= RESET_CODE;
                        code_p1    <= RESET_CODE;
                        code_p2    <= RESET_CODE;
                        cal_active <= 1'b1;
                        cal_done   <= 1'b0;
                        cal_error  <= 1'b0;
                    end
                end

                // The first main trial equals the reset code, so it is already applied.
                SETTLE: begin
                    if (decide)
                        state <= MAIN;
                end

                MAIN: begin
                    if (decide) begin
                        if (bit_index == 3'd0) begin
                            code_main <= main_next;
                            bit_index <= 3'd5;
                            state     <= PEAK;
                        end else begin
                            code_main <= main_next | next_mask;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                PEAK: begin
                    if (decide) begin
                        if (bit_index == 3'd0) begin
                            code_p1   <= p1_next;
                            code_p2   <= p2_next;
                            cal_error <= out_of_range;
                            state     <= VERIFY;
                        end else begin
                            code_p1   <= p1_next | next_mask;
                            code_p2   <= p2_next | next_mask;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                // final codes applied with the comparators still on
                VERIFY: begin
                    if (decide) begin
                        cal_active <= 1'b0;
                        cal_done   <= 1'b1;
                        state      <= DONE;
                    end
                end

                // hold the codes until cal_en has been low, then rearm
                DONE: begin
                    phase <= 2'd0;
                    if (!enable)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
