// Coherent sine through the 10-bit pipeline, written as one output code a line to +output=PATH.
`timescale 1ns/1ps

module pipeline_sine_tb;

    localparam real PERIOD = 100.0;    // 10 MHz sample clock
    localparam real PI = 3.14159265358979323846;
    localparam real BACKOFF_DB = 0.5;
    localparam int  BITS = 10;

    logic       clk = 1'b0;
    real        vin = 0.0;
    logic [4:0] trim = 5'd16;
    logic       noise = 1'b1;
    logic [9:0] code;
    logic       ready;

    int         samples = 4096;
    int         cycles = 0;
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

    function automatic int gcd(input int a, input int b);
        while (b != 0) begin
            int remainder = a % b;
            a = b;
            b = remainder;
        end
        return a;
    endfunction

    // the largest odd cycle count coprime to the record below 0.498 of it, 2039 for 4096 samples
    function automatic int default_cycles(input int count);
        for (int candidate = int'($floor(0.498 * count)); candidate > 0; candidate--)
            if (candidate % 2 == 1 && gcd(candidate, count) == 1)
                return candidate;
        return 0;
    endfunction

    initial begin
        int  file;
        real amplitude;

        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("code=%d", trim_code));
        void'($value$plusargs("noise=%d", noise_on));
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "pipeline_sine_tb: no +output=PATH");
        if (samples < 16)
            $fatal(1, "pipeline_sine_tb: +samples=%0d, at least 16 needed", samples);
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = default_cycles(samples);
        if (cycles < 1 || 2 * cycles >= samples || gcd(cycles, samples) != 1)
            $fatal(1, "pipeline_sine_tb: %0d cycles in %0d samples is not coherent below Nyquist", cycles, samples);
        if (trim_code < 0 || trim_code > 31)
            $fatal(1, "pipeline_sine_tb: +code=%0d is outside 0 to 31", trim_code);
        if (noise_on != 0 && noise_on != 1)
            $fatal(1, "pipeline_sine_tb: +noise=%0d, 0 or 1 needed", noise_on);

        trim  = 5'(trim_code);
        noise = noise_on[0];
        wait (ready === 1'b1);
        converter.first_stage.reseed(seed);
        amplitude = converter.first_stage.vref * 10.0 ** (-BACKOFF_DB / 20.0);

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "pipeline_sine_tb: cannot write '%s'", output_path);
        $fdisplay(file, "samples %0d cycles %0d bits %0d", samples, cycles, BITS);

        // Each code leaves one clock after its sample, so the loop runs one clock longer. The phase is
        // taken modulo the record to keep it exact over long records.
        for (int index = 0; index <= samples; index++) begin
            @(posedge clk);
            #1;
            if (index > 0)
                $fdisplay(file, "%0d", code);
            if (index < samples)
                vin = amplitude * $sin(2.0 * PI * real'((longint'(cycles) * index) % samples) / samples);
        end
        $fclose(file);

        $display("sine samples %0d cycles %0d code %0d seed %0d noise %0d file %s", samples, cycles, trim_code, seed,
                 noise_on, output_path);
        $finish;
    end

endmodule
