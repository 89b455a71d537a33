// Slow ramp beyond both ends of full scale through the 10-bit pipeline, one output code a line to +output=PATH.
`timescale 1ns/1ps

module pipeline_ramp_tb;

    localparam real PERIOD = 100.0;
    localparam int  BITS = 10;
    localparam int  CODES = 2 ** BITS;

    logic       clk = 1'b0;
    real        vin = 0.0;
    logic [4:0] trim = 5'd16;
    logic       noise = 1'b1;
    logic [9:0] code;
    logic       ready;

    int         per_code = 16;
    int         overrange = 8;
    int         seed = 1;
    int         trim_code = 16;
    int         noise_on = 1;
    string      output_path;

    pipeline converter (
        .clk   (clk),
        .vin   (vin),
        .trim  (trim),
        .noise (noise),
        .code  (code),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        int  file;
        int  samples;
        real lsb;
        real start;

        void'($value$plusargs("per_code=%d", per_code));
        void'($value$plusargs("overrange=%d", overrange));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("code=%d", trim_code));
        void'($value$plusargs("noise=%d", noise_on));
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "pipeline_ramp_tb: no +output=PATH");
        if (per_code < 1 || overrange < 1)
            $fatal(1, "pipeline_ramp_tb: +per_code=%0d and +overrange=%0d must be at least 1", per_code, overrange);
        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "pipeline_ramp_tb: +code=%0d is outside 0 to 31", trim_code);
        if (noise_on != 0 && noise_on != 1)
            $fatal(1, "pipeline_ramp_tb: +noise=%0d, 0 or 1 needed", noise_on);

        trim  = 5'(trim_code);
        noise = noise_on[0];
        wait (ready === 1'b1);
        converter.first_stage.reseed(seed);

        // Samples sit in the middle of equal sub-steps of an LSB, never on a code edge, so an ideal
        // converter gives every inner code exactly per_code samples.
        lsb     = 2.0 * converter.first_stage.vref / CODES;
        start   = -converter.first_stage.vref - overrange * lsb;
        samples = (CODES + 2 * overrange) * per_code;

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "pipeline_ramp_tb: cannot write '%s'", output_path);
        $fdisplay(file, "samples %0d bits %0d", samples, BITS);

        for (int index = 0; index <= samples; index++) begin
            @(posedge clk);
            #1;
            if (index > 0)
                $fdisplay(file, "%0d", code);
            if (index < samples)
                vin = start + (index + 0.5) / per_code * lsb;
        end
        $fclose(file);

        $display("ramp samples %0d per_code %0d overrange %0d code %0d seed %0d noise %0d file %s", samples, per_code,
                 overrange, trim_code, seed, noise_on, output_path);
        $finish;
    end

endmodule
