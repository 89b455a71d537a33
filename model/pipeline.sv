// 10-bit pipeline: the residue stage model, seven ideal 1.5-bit stages and a 2-bit flash.
`timescale 1ns/1ps

module pipeline (
    input  logic       clk,
    input  real        vin,
    input  logic [4:0] trim,
    input  logic       noise,
    output logic [9:0] code,
    output logic       ready
);

    localparam int BITS = 10;
    localparam int STAGES = BITS - 2;   // 1.5-bit stages, the first one included

    real  first_residue;
    int   first_decision;
    logic first_cmp;

    residue_model first_stage (
        .clk       (clk),
        .vin       (vin),
        .cal       (1'b0),
        .plus      (1'b0),
        .az_en     (1'b0),
        .strobe_en (1'b0),
        .trim      (trim),
        .noise     (noise),
        .residue   (first_residue),
        .decision  (first_decision),
        .cmp       (first_cmp),
        .ready     (ready)
    );

    function automatic int ideal_decision(input real residue, input real vref);
        if (residue > vref / 4.0)
            return 1;
        if (residue < -vref / 4.0)
            return -1;
        return 0;
    endfunction

    function automatic int flash(input real residue, input real vref);
        return int'(residue >= -vref / 2.0) + int'(residue >= 0.0) + int'(residue >= vref / 2.0);
    endfunction

    // The later stages take the first stage's held residue at the rising edge, which ends its amplify
    // phase, so each code leaves one clock after its sample. Digital correction adds every stage's
    // code d + 1 (0, 1 or 2) with a one-bit overlap, and the flash code at the bottom.
    always @(posedge clk) begin : later_stages
        real vref;
        real remainder;
        int  d;
        int  sum;

        if (ready !== 1'b1) begin
            code <= 'x;
        end else begin
            vref      = first_stage.vref;
            remainder = first_residue;
            sum       = (first_decision + 1) << (BITS - 2);
            for (int stage = 2; stage <= STAGES; stage++) begin
                d         = ideal_decision(remainder, vref);
                sum       = sum + ((d + 1) << (BITS - 1 - stage));
                remainder = 2.0 * remainder - d * vref;
            end
            code <= BITS'(sum + flash(remainder, vref));
        end
    end

endmodule
