// Start-up calibration of the stage model by cal_ctrl over seeds 1 to +seeds=N (+noise=0 turns noise off).
`timescale 1ns/1ps

module model_calibration_tb;

    localparam real PERIOD = 100.0;
    localparam int  CODES = 32;
    localparam int  CLOCK_LIMIT = 256;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic       cal;
    logic       plus;
    logic       az_en;
    logic       strobe_en;
    logic [4:0] trim;
    logic       done;

    logic       noise = 1'b0;
    real        idle_input = 0.0;
    real        residue;
    int         decision;
    logic       ready;

    int         seeds = 1000;
    int         noise_on = 1;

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

    residue_model stage (
        .clk       (clk),
        .vin       (idle_input),
        .cal       (cal),
        .plus      (plus),
        .az_en     (az_en),
        .strobe_en (strobe_en),
        .trim      (trim),
        .noise     (noise),
        .residue   (residue),
        .decision  (decision),
        .cmp       (cmp),
        .ready     (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reset is asserted and released a quarter period after a rising edge, as in the logic bench. Clocks
    // are the rising edges from the release up to the one that raises done.
    task automatic calibrate(input int seed, output int code, output int clocks);
        @(posedge clk);
        #30 rst_n = 1'b0;
        stage.reseed(seed);
        @(posedge clk);
        #25 rst_n = 1'b1;

        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
        end while (done !== 1'b1 && clocks < CLOCK_LIMIT);
        if (done !== 1'b1)
            $fatal(1, "model_calibration_tb: seed %0d: done not raised within %0d clocks", seed, CLOCK_LIMIT);
        if ((^trim) === 1'bx)
            $fatal(1, "model_calibration_tb: seed %0d: trim %b is unknown at done", seed, trim);
        code = trim;
    endtask

    initial begin
        int  code;
        int  clocks;
        int  nearest;
        real error_pct;

        void'($value$plusargs("seeds=%d", seeds));
        void'($value$plusargs("noise=%d", noise_on));
        if (seeds < 1)
            $fatal(1, "model_calibration_tb: +seeds=%0d, at least 1 needed", seeds);
        if (noise_on != 0 && noise_on != 1)
            $fatal(1, "model_calibration_tb: +noise=%0d, 0 or 1 needed", noise_on);

        wait (ready === 1'b1);

        // reference without noise
        noise = 1'b0;
        calibrate(0, code, clocks);
        $display("noiseless code %0d gain_error_pct %.9e clocks %0d", code, stage.gain_error_pct(code), clocks);

        nearest = 0;
        for (int candidate = 1; candidate < CODES; candidate++) begin
            error_pct = stage.gain_error_pct(candidate);
            if (error_pct * error_pct < stage.gain_error_pct(nearest) * stage.gain_error_pct(nearest))
                nearest = candidate;
        end
        $display("nearest code %0d gain_error_pct %.9e", nearest, stage.gain_error_pct(nearest));

        noise = noise_on[0];
        for (int seed = 1; seed <= seeds; seed++) begin
            calibrate(seed, code, clocks);
            $display("seed %0d code %0d gain_error_pct %.9e clocks %0d", seed, code, stage.gain_error_pct(code),
                     clocks);
        end
        $finish;
    end

endmodule
