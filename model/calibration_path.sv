// Calibration comparator of the residue stage as cal_ctrl sees it, in trim steps.
`timescale 1ns/1ps

module calibration_path #(
    parameter real BEST_CODE = 16.0,   // real code at which the span equals 2 vref
    parameter real OFFSET    = 0.0,    // comparator offset
    parameter real NOISE_RMS = 0.0,    // comparator noise, one draw per decision
    parameter int  SEED      = 1
) (
    input  logic       clk,
    input  logic       cal,
    input  logic       plus,
    input  logic       az_en,
    input  logic       strobe_en,
    input  logic [4:0] trim,
    output logic       cmp,        // span larger than 2 vref
    output int         stale_cycles
);

    // the half-weight unit runs every comparison half a step above the code under test
    localparam real HALF_STEP = 0.5;
    localparam int  NOISE_SCALE = 1000000;
    localparam real LATCH_DELAY = 2.0;

    int  seed = SEED;
    real minus_half;
    real plus_half;
    logic stored   = 1'b0;
    logic compared = 1'b0;
    logic stale    = 1'b0;
    logic [4:0] stored_code;

    initial stale_cycles = 0;

    // Cycle A stores the residue at minus full scale and cycle B compares the one at plus full scale, so
    // each cycle brings half of the span's excess over 2 vref at the trim code of that cycle.
    function automatic real half_excess(input logic [4:0] code);
        return (BEST_CODE - (real'(code) + HALF_STEP)) / 2.0;
    endfunction

    function automatic real noise_sample();
        if (NOISE_RMS == 0.0)
            return 0.0;
        return NOISE_RMS * real'($dist_normal(seed, 0, NOISE_SCALE)) / NOISE_SCALE;
    endfunction

    // We take each cycle at the falling clock edge, in the amplify phase. The latch fires just after the
    // rising edge of a clock with strobe_en high, as the stage's latch does at the start of p1, and holds
    // its decision until the next strobe.
    always @(posedge clk) begin
        #(LATCH_DELAY);
        if (strobe_en === 1'b1) begin
            // A strobe without both cycles since the last one, or cycles on two codes, gives an unknown
            // decision, so a sequence fault in the logic shows up as an unknown trim.
            if (stored && compared && !stale)
                cmp <= (minus_half + plus_half + OFFSET + noise_sample()) > 0.0;
            else
                cmp <= 1'bx;
            stored   = 1'b0;
            compared = 1'b0;
            stale    = 1'b0;
        end
    end

    // Cycle B must run on the code of cycle A. A decision that reached the trim after the sample phase
    // would leave cycle A on the previous code.
    always @(negedge clk) begin
        if (cal && az_en && !plus) begin
            minus_half = half_excess(trim);
            stored_code = trim;
            stored     = 1'b1;
        end else if (cal && plus) begin
            plus_half = half_excess(trim);
            compared  = 1'b1;
            if (!stored || trim !== stored_code) begin
                stale        = 1'b1;
                stale_cycles = stale_cycles + 1;
            end
        end
    end

endmodule
