// Start-up calibration of the adder trim.
// After reset we wait for the common-mode loops, then binary-search the trim from code 16 with one
// three-clock comparison per bit (A stores minus full scale, B connects plus full scale, R strobes the
// latch), and the decision is read at the start of the next comparison so no cycle runs on a stale code.
// Eight tracking comparisons then step the code up or down by one. Each counts as its code plus its decision,
// the code on the far side of the threshold it tested, and the rounded mean of these is latched as the final
// trim before done is raised, so comparator noise leaves the result centred on the nearest code.
`timescale 1ns/1ps

module cal_ctrl #(
    parameter int WAIT_CLOCKS = 8,
    parameter int TRACK_STEPS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // span larger than 2 vref
    output logic       cal,
    output logic       plus,
    output logic       az_en,
    output logic       strobe_en,
    output logic [4:0] trim,
    output logic       done
);

    typedef enum logic [2:0] {WAIT, STORE, COMPARE, STROBE, FINISHED} state_t;

    localparam int TRACK_SHIFT = $clog2(TRACK_STEPS);

    state_t     state;
    logic [3:0] wait_count;
    logic [2:0] bit_index;
    logic       searching;
    logic [3:0] track_count;
    logic [8:0] code_sum;
    logic [4:0] code;

    logic [4:0] searched_code;
    logic [4:0] stepped_code;
    logic [8:0] next_sum;
    logic [8:0] rounded_sum;

    // decision applied to the code under test
    always_comb begin
        searched_code = code;
        if (!cmp)
            searched_code[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            searched_code[bit_index - 3'd1] = 1'b1;

        if (cmp)
            stepped_code = (code == 5'd31) ? code : code + 5'd1;
        else
            stepped_code = (code == 5'd0) ? code : code - 5'd1;

        next_sum    = code_sum + {4'd0, code} + {8'd0, cmp};
        rounded_sum = (next_sum + 9'(TRACK_STEPS / 2)) >> TRACK_SHIFT;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            wait_count  <= '0;
            bit_index   <= 3'd4;
            searching   <= 1'b1;
            track_count <= '0;
            code_sum    <= '0;
            code        <= 5'd16;
        end else begin
            case (state)
                WAIT:
                    if (wait_count == 4'(WAIT_CLOCKS - 1))
                        state <= STORE;
                    else
                        wait_count <= wait_count + 4'd1;

                STORE:
                    state <= COMPARE;

                COMPARE:
                    state <= STROBE;

                // the latch decides during this clock; its result is read on the next edge
                STROBE: begin
                    state <= STORE;
                    if (searching) begin
                        code <= searched_code;
                        if (bit_index == 3'd0)
                            searching <= 1'b0;
                        else
                            bit_index <= bit_index - 3'd1;
                    end else begin
                        code        <= stepped_code;
                        code_sum    <= next_sum;
                        track_count <= track_count + 4'd1;
                        if (track_count == 4'(TRACK_STEPS - 1)) begin
                            code  <= (rounded_sum > 9'd31) ? 5'd31 : rounded_sum[4:0];
                            state <= FINISHED;
                        end
                    end
                end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    always_comb begin
        cal       = (state == STORE) || (state == COMPARE) || (state == STROBE);
        plus      = (state == COMPARE) || (state == STROBE);
        az_en     = (state == STORE);
        strobe_en = (state == STROBE);
        trim      = code;
        done      = (state == FINISHED);
    end

endmodule
