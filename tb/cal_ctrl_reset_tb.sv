// Reset test of cal_ctrl from power-up: counts output bits that are unknown once reset has been asserted.
`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  RESET_CLOCKS = 3;
    localparam int  RUN_CLOCKS = 80;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       cal;
    logic       plus;
    logic       az_en;
    logic       strobe_en;
    logic [4:0] trim;
    logic       done;

    int   unknown_outputs = 0;
    int   decision_seed = 11;
    logic clock_running = 1'b0;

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

    // Clock and decisions start from unknown, as at power-up. Once reset is asserted cmp takes a
    // pseudo-random decision at every falling edge.
    always begin
        wait (clock_running);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    always @(negedge clk)
        if (rst_n === 1'b0 || rst_n === 1'b1)
            cmp <= 1'($random(decision_seed));

    task automatic count_unknown(input string point);
        logic [9:0] outputs;
        int         unknown;

        outputs = {done, trim, strobe_en, az_en, plus, cal};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("unknown %b (done, trim, strobe_en, az_en, plus, cal) %s", outputs, point);
        unknown_outputs += unknown;
    endtask

    initial begin
        // power-up with the clock running and reset still unknown
        #20 clock_running = 1'b1;
        repeat (2) @(posedge clk);

        // reset asserted between edges
        #30 rst_n = 1'b0;
        #1 count_unknown("1 ns after reset is asserted");
        @(negedge clk);
        count_unknown("at the first falling edge in reset");
        repeat (RESET_CLOCKS) @(posedge clk);
        #10 count_unknown($sformatf("after %0d clocks in reset", RESET_CLOCKS));

        // release and run through the calibration
        #15 rst_n = 1'b1;
        #1 count_unknown("1 ns after the release");
        for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
            @(negedge clk);
            count_unknown($sformatf("at clock %0d after the release", clock));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
