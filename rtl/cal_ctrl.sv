// Start-up calibration of the adder trim.
// After reset we wait for the common-mode loops, then binary-search the trim from code 16 with one
// two-clock comparison per bit: A stores minus full scale and B compares plus full scale. The latch fires
// at the start of the next clock, and its decision reaches the trim combinationally during that clock's
// sample phase, while the p1 latches are open and the trim buses sit on vcm, so no cycle runs on a stale
// code. Eight tracking comparisons then step the code up or down by one. Each counts as its code plus its
// decision, the code on the far side of the threshold it tested, and the rounded mean of these is latched
// as the final trim before done is raised, so comparator noise leaves the result centred on the nearest code.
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

    typedef enum logic [2:0] {WAIT, STORE, COMPARE, LAST, FINISHED} state_t;

    localparam int TRACK_SHIFT = $clog2(TRACK_STEPS);

    state_t     state;
    logic       decided;
    logic [3:0] wait_count;
    logic [2:0] bit_index;
    logic       searching;
    logic [3:0] track_count;
    logic [8:0] code_sum;
    logic [4:0] code;

    logic [4:0] searched_code;
    logic [4:0] stepped_code;
    logic [4:0] decided_code;
    logic [8:0] next_sum;
    logic [8:0] rounded_sum;
    logic [4:0] final_code;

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

        decided_code = searching ? searched_code : stepped_code;
        next_sum     = code_sum + {4'd0, code} + {8'd0, cmp};
        rounded_sum  = (next_sum + 9'(TRACK_STEPS / 2)) >> TRACK_SHIFT;
        final_code   = (rounded_sum > 9'd31) ? 5'd31 : 5'(rounded_sum);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            decided     <= 1'b0;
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

                // the previous comparison's decision, read during this clock, becomes the code
                STORE: begin
                    state <= COMPARE;
                    if (decided) begin
                        code <= decided_code;
                        if (searching) begin
                            if (bit_index == 3'd0)
                                searching <= 1'b0;
                            else
                                bit_index <= bit_index - 3'd1;
                        end else begin
                            code_sum    <= next_sum;
                            track_count <= track_count + 4'd1;
                        end
                    end
                end

                COMPARE: begin
                    decided <= 1'b1;
                    if (!searching && track_count == 4'(TRACK_STEPS - 1))
                        state <= LAST;
                    else
                        state <= STORE;
                end

                LAST: begin
                    code  <= final_code;
                    state <= FINISHED;
                end

                default:
                    state <= FINISHED;
            endcase
        end
    end

    // The trim follows cmp while a decision is read, so the latch's answer reaches the p1 latches in
    // the same sample phase.
    always_comb begin
        cal       = (state == STORE) || (state == COMPARE);
        plus      = (state == COMPARE);
        az_en     = (state == STORE);
        strobe_en = ((state == STORE) && decided) || (state == LAST);
        if ((state == STORE) && decided)
            trim = decided_code;
        else if (state == LAST)
            trim = final_code;
        else
            trim = code;
        done      = (state == FINISHED);
    end

endmodule
