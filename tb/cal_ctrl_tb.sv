// Self-checking testbench of cal_ctrl against the calibration comparator model.
`timescale 1ns/1ps

// One calibration from reset to a held code, with its own controller and comparator.
module calibration_run #(
    parameter real BEST_CODE = 16.0,
    parameter real OFFSET    = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter int  SEED      = 1,
    parameter int  RESET_AT  = 0,    // clocks after the first release at which reset is asserted again, 0 for none
    parameter int  TOLERANCE = 0     // allowed distance in codes from the nearest code
) (
    input  logic       clk,
    output logic [7:0] failures,
    output logic       finished
);

    localparam int DONE_CLOCKS = 64;
    localparam int HOLD_CLOCKS = 32;
    localparam int RESET_CODE  = 16;

    logic       rst_n;
    logic       cmp;
    logic       cal;
    logic       plus;
    logic       az_en;
    logic       strobe_en;
    logic [4:0] trim;
    logic       done;

    int   nearest;
    int   latched;
    int   stale_cycles;
    int   clocks;
    logic moved;

    cal_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .cal       (cal),
        .plus      (plus),
        .az_en     (az_en),
        .strobe_en (strobe_en),
        .trim      (trim),
        .done      (done)
    );

    calibration_path #(
        .BEST_CODE (BEST_CODE),
        .OFFSET    (OFFSET),
        .NOISE_RMS (NOISE_RMS),
        .SEED      (SEED)
    ) comparator (
        .clk       (clk),
        .cal       (cal),
        .plus      (plus),
        .az_en     (az_en),
        .strobe_en (strobe_en),
        .trim      (trim),
        .cmp       (cmp),
        .stale_cycles (stale_cycles)
    );

    function automatic int nearest_code(input real code);
        if (code < 0.0)
            return 0;
        if (code > 31.0)
            return 31;
        return int'($floor(code + 0.5));
    endfunction

    task automatic fail(input string message);
        string run;

        run = $sformatf("best code %0.2f, offset %0.2f, noise %0.2f rms, seed %0d", BEST_CODE, OFFSET, NOISE_RMS, SEED);
        if (RESET_AT > 0)
            run = {run, $sformatf(", reset again at clock %0d", RESET_AT)};
        failures = failures + 8'd1;
        $display("FAIL %s: %s", run, message);
    endtask

    // Reset is asserted and released a quarter period after the rising edge, so it never races the
    // controller's own edges. Checks sample at the falling edge.
    task automatic reset_pulse();
        @(posedge clk);
        #30 rst_n = 1'b0;
        @(negedge clk);
        if (trim !== 5'(RESET_CODE) || done !== 1'b0 || cal !== 1'b0)
            fail($sformatf("trim %b, done %b, cal %b while reset is asserted", trim, done, cal));
        @(posedge clk);
        #25 rst_n = 1'b1;
    endtask

    initial begin
        failures = '0;
        finished = 1'b0;
        rst_n    = 1'b1;
        nearest  = nearest_code(BEST_CODE + OFFSET);

        reset_pulse();

        // reset in the middle of a run
        if (RESET_AT > 0) begin
            repeat (RESET_AT) @(negedge clk);
            reset_pulse();
        end

        // done within 64 clocks of the release
        clocks = 0;
        while (done !== 1'b1 && clocks < DONE_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        if (done !== 1'b1)
            fail($sformatf("done not raised within %0d clocks of the reset release", DONE_CLOCKS));

        // latched code
        latched = trim;
        if ($isunknown(trim))
            fail($sformatf("trim %b is unknown", trim));
        else if (latched > nearest + TOLERANCE || latched < nearest - TOLERANCE)
            fail($sformatf("latched code %0d, nearest %0d, tolerance %0d", latched, nearest, TOLERANCE));

        // trim and done held after done
        moved = 1'b0;
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            if (trim !== 5'(latched) || done !== 1'b1)
                moved = 1'b1;
        end
        if (moved)
            fail($sformatf("trim or done moved within %0d clocks after done", HOLD_CLOCKS));

        // every cycle B ran on its cycle A's code
        if (stale_cycles != 0)
            fail($sformatf("%0d comparisons ran cycles A and B on different codes", stale_cycles));

        finished = 1'b1;
    end

endmodule


module cal_ctrl_tb;

    localparam real PERIOD = 100.0;    // 10 MHz sample clock
    localparam int  RUN_CLOCKS = 240;

    // The comparator noise is 0.75 trim steps rms, which is about 0.6 mV rms of span noise from two
    // conversions against 0.8 mV of span per step (0.05 % of 2 vref).
    localparam real NOISE_RMS = 0.75;

    // sweep of every code, between codes and either side of the rounding point
    localparam int CODES = 32;
    localparam int FRACTIONS = 5;
    localparam int SWEEP_RUNS = CODES * FRACTIONS;

    // best codes beyond both ends of the trim
    localparam int BEYOND_RUNS = 8;

    // comparator offset moves the code that the search must find
    localparam int OFFSET_RUNS = 4;

    // noisy runs, several seeds each
    localparam int NOISY_CODES = 7;
    localparam int SEEDS = 4;
    localparam int NOISY_RUNS = NOISY_CODES * SEEDS;

    // reset asserted again at points of the wait, the search, the tracking and after done
    localparam int RESET_RUNS = 8;

    localparam int RUNS = SWEEP_RUNS + BEYOND_RUNS + OFFSET_RUNS + NOISY_RUNS + RESET_RUNS;
    localparam int BEYOND_FIRST = SWEEP_RUNS;
    localparam int OFFSET_FIRST = BEYOND_FIRST + BEYOND_RUNS;
    localparam int NOISY_FIRST  = OFFSET_FIRST + OFFSET_RUNS;
    localparam int RESET_FIRST  = NOISY_FIRST + NOISY_RUNS;

    logic              clk = 1'b0;
    wire  [8*RUNS-1:0] run_failures;
    wire  [RUNS-1:0]   run_finished;
    int                failures;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar code = 0; code < CODES; code++) begin : sweep
        for (genvar point = 0; point < FRACTIONS; point++) begin : fraction
            localparam real FRACTION = (point == 0) ? 0.0 : (point == 1) ? 0.25 : (point == 2) ? 0.49 :
                                       (point == 3) ? 0.51 : 0.75;
            localparam int INDEX = code * FRACTIONS + point;
            calibration_run #(.BEST_CODE(code + FRACTION)) run (
                .clk(clk), .failures(run_failures[8*INDEX +: 8]), .finished(run_finished[INDEX]));
        end
    end

    for (genvar index = 0; index < BEYOND_RUNS; index++) begin : beyond
        localparam real CODE = (index == 0) ? -4.0 : (index == 1) ? -1.0 : (index == 2) ? -0.51 :
                               (index == 3) ? -0.2 : (index == 4) ? 31.2 : (index == 5) ? 31.6 :
                               (index == 6) ? 32.5 : 36.0;
        localparam int INDEX = BEYOND_FIRST + index;
        calibration_run #(.BEST_CODE(CODE)) run (
            .clk(clk), .failures(run_failures[8*INDEX +: 8]), .finished(run_finished[INDEX]));
    end

    for (genvar index = 0; index < OFFSET_RUNS; index++) begin : offset
        localparam real CODE = (index < 2) ? 10.2 : 20.8;
        localparam real SHIFT = (index % 2 == 0) ? 0.6 : -0.6;
        localparam int INDEX = OFFSET_FIRST + index;
        calibration_run #(.BEST_CODE(CODE), .OFFSET(SHIFT)) run (
            .clk(clk), .failures(run_failures[8*INDEX +: 8]), .finished(run_finished[INDEX]));
    end

    for (genvar point = 0; point < NOISY_CODES; point++) begin : noisy
        localparam real CODE = (point == 0) ? 0.3 : (point == 1) ? 6.75 : (point == 2) ? 12.4 :
                               (point == 3) ? 16.0 : (point == 4) ? 19.6 : (point == 5) ? 25.25 : 30.8;
        for (genvar seed = 1; seed <= SEEDS; seed++) begin : draw
            localparam int INDEX = NOISY_FIRST + point * SEEDS + seed - 1;
            calibration_run #(.BEST_CODE(CODE), .NOISE_RMS(NOISE_RMS), .SEED(100 * point + seed),
                              .TOLERANCE(1)) run (
                .clk(clk), .failures(run_failures[8*INDEX +: 8]), .finished(run_finished[INDEX]));
        end
    end

    // After a release the search runs in clocks 8 to 17, the tracking in clocks 18 to 33, the last decision
    // is read in clock 34, and done is raised in clock 35.
    for (genvar index = 0; index < RESET_RUNS; index++) begin : restart
        localparam int AT = (index == 0) ? 4 : (index == 1) ? 9 : (index == 2) ? 12 : (index == 3) ? 15 :
                            (index == 4) ? 18 : (index == 5) ? 26 : (index == 6) ? 34 : 45;
        localparam real CODE = 3.3 + 3.9 * index;
        localparam int INDEX = RESET_FIRST + index;
        calibration_run #(.BEST_CODE(CODE), .RESET_AT(AT)) run (
            .clk(clk), .failures(run_failures[8*INDEX +: 8]), .finished(run_finished[INDEX]));
    end

    initial begin
        repeat (RUN_CLOCKS) @(posedge clk);

        failures = 0;
        for (int index = 0; index < RUNS; index++) begin
            failures += run_failures[8*index +: 8];
            if (run_finished[index] !== 1'b1) begin
                failures += 1;
                $display("FAIL run %0d did not finish within %0d clocks", index, RUN_CLOCKS);
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
