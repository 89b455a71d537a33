// Gain error of the stage model at chosen trim codes (+codes=0,16,31, every code by default), no calibration.
`timescale 1ns/1ps

module model_gain_tb;

    localparam real PERIOD = 100.0;
    localparam int  CODES = 32;

    logic       clk = 1'b0;
    real        vin = 0.0;
    logic [4:0] trim = 5'd16;
    real        residue;
    int         decision;
    logic       cmp;
    logic       ready;

    string      code_list;
    logic       wanted [CODES];

    residue_model stage (
        .clk       (clk),
        .vin       (vin),
        .cal       (1'b0),
        .plus      (1'b0),
        .az_en     (1'b0),
        .strobe_en (1'b0),
        .trim      (trim),
        .noise     (1'b0),
        .residue   (residue),
        .decision  (decision),
        .cmp       (cmp),
        .ready     (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // comma-separated codes, each 0 to 31
    task automatic parse_codes(input string text);
        int value = -1;

        for (int code = 0; code < CODES; code++)
            wanted[code] = 1'b0;
        for (int position = 0; position <= text.len(); position++) begin
            if (position == text.len() || text[position] == ",") begin
                if (value < 0 || value >= CODES)
                    $fatal(1, "model_gain_tb: bad code list '%s'", text);
                wanted[value] = 1'b1;
                value = -1;
            end else if (text[position] >= "0" && text[position] <= "9") begin
                value = (value < 0 ? 0 : 10 * value) + (text[position] - "0");
                if (value >= CODES)
                    $fatal(1, "model_gain_tb: bad code list '%s'", text);
            end else begin
                $fatal(1, "model_gain_tb: bad code list '%s'", text);
            end
        end
    endtask

    task automatic convert(input real input_v, input int code, output real held, output int d);
        @(posedge clk);
        #1;
        vin  = input_v;
        trim = 5'(code);
        @(negedge clk);
        #1;
        held = residue;
        d    = decision;
    endtask

    initial begin
        real top;
        real bottom;
        real error_pct;
        int  top_decision;
        int  bottom_decision;

        if ($value$plusargs("codes=%s", code_list))
            parse_codes(code_list);
        else
            for (int code = 0; code < CODES; code++)
                wanted[code] = 1'b1;

        wait (ready === 1'b1);

        for (int code = 0; code < CODES; code++) begin
            if (!wanted[code])
                continue;

            // span from two clocked conversions
            convert(stage.vref, code, top, top_decision);
            convert(-stage.vref, code, bottom, bottom_decision);
            if (top_decision != 1 || bottom_decision != -1)
                $fatal(1, "model_gain_tb: sub-ADC gives %0d at plus and %0d at minus full scale", top_decision,
                       bottom_decision);
            error_pct = 100.0 * ((top - bottom) / (2.0 * stage.vref) - 1.0);

            // the model's own span function must give the same figure
            if (error_pct - stage.gain_error_pct(code) > 1e-9 || stage.gain_error_pct(code) - error_pct > 1e-9)
                $fatal(1, "model_gain_tb: code %0d: clocked span %g %%, gain_error_pct %g %%", code, error_pct,
                       stage.gain_error_pct(code));

            $display("code %0d gain_error_pct %.9e", code, error_pct);
        end
        $display("loop_error main %.9e aux %.9e", stage.main_error, stage.aux_error);
        $finish;
    end

endmodule
