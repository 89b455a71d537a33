// Real-number model of the residue stage, which converts once at every falling clock edge.
// In conversion the sub-ADC resolves the input, and the held residue goes on to the next stage. With cal
// high the input is minus or plus full scale with d forced, the coupling includes the half-weight unit, and
// the calibration comparator stores, compares and strobes on the same clocks as the transistor stage.
`timescale 1ns/1ps

module residue_model (
    input  logic       clk,
    input  real        vin,
    input  logic       cal,
    input  logic       plus,
    input  logic       az_en,
    input  logic       strobe_en,
    input  logic [4:0] trim,
    input  logic       noise,       // stage noise per conversion and comparator noise per decision
    output real        residue,
    output int         decision,
    output logic       cmp,         // span larger than 2 vref
    output logic       ready
);

    localparam real PI = 3.14159265358979323846;
    localparam int  NOISE_SCALE = 1000000;
    localparam real LATCH_DELAY = 2.0;

    stage_parameters parameters ();

    real vref;
    real ratio_main;
    real ratio_aux;
    real adder_k;
    real hold_step_v;
    real subadc_low;
    real subadc_high;
    real comparator_offset_v;
    real comparator_noise_v;
    real input_noise_v;
    real amplify_s;
    real coupling [32];
    real coupling_cal [32];

    real main_error;
    real aux_error;

    int   stage_seed;
    int   comparator_seed;
    real  stored_sum;
    real  compared_sum;
    logic stored = 1'b0;
    logic compared = 1'b0;
    logic [4:0] stored_code;

    // sub-ADC
    function automatic int subadc(input real sampled);
        if (sampled > subadc_high)
            return 1;
        if (sampled < subadc_low)
            return -1;
        return 0;
    endfunction

    // static error plus single-pole settling to the end of the amplify phase
    function automatic real loop_error(input real loop_gain, input real ugf_hz);
        return 1.0 / (1.0 + loop_gain) + loop_gain / (1.0 + loop_gain) * $exp(-2.0 * PI * ugf_hz * amplify_s);
    endfunction

    // vm1
    function automatic real main_output(input real sampled, input int d);
        return ((1.0 + ratio_main) * sampled - ratio_main * d * vref) * (1.0 - main_error);
    endfunction

    // vm2, with the main output coupled into the auxiliary virtual ground
    function automatic real aux_output(input real sampled, input int d, input real c, input real main);
        return ((1.0 + ratio_aux) * sampled - ratio_aux * d * vref - c * main) * (1.0 - aux_error);
    endfunction

    // CA gives the auxiliary output a weight of 1 + k, while the comparator weighs both outputs alike
    function automatic real held_residue(input real main, input real aux);
        return main + (1.0 + adder_k) * aux + hold_step_v;
    endfunction

    function automatic real weighed_sum(input real main, input real aux);
        return main + aux;
    endfunction

    // span at plus and minus full scale against 2 vref, in conversion and without noise
    function automatic real gain_error_pct(input int code);
        real c;
        real top_main;
        real bottom_main;
        real top;
        real bottom;

        c           = coupling[code];
        top_main    = main_output(vref, 1);
        bottom_main = main_output(-vref, -1);
        top         = held_residue(top_main, aux_output(vref, 1, c, top_main));
        bottom      = held_residue(bottom_main, aux_output(-vref, -1, c, bottom_main));
        return 100.0 * ((top - bottom) / (2.0 * vref) - 1.0);
    endfunction

    // noise
    function automatic int mixed_seed(input int seed, input int stream);
        logic [31:0] state;

        state = 32'(seed) * 32'h9E3779B1 + 32'(stream) * 32'h632BE5AB;
        state = state ^ (state >> 16);
        state = state * 32'h85EBCA6B;
        state = state ^ (state >> 13);
        state = state * 32'hC2B2AE35;
        state = state ^ (state >> 16);
        return int'(state);
    endfunction

    // Nearby seeds start $dist_normal on nearly equal first draws, so each seed is scrambled first and the
    // stage and the comparator get streams of their own.
    task automatic reseed(input int seed);
        stage_seed      = mixed_seed(seed, 1);
        comparator_seed = mixed_seed(seed, 2);
    endtask

    function automatic real stage_noise();
        if (noise !== 1'b1 || input_noise_v == 0.0)
            return 0.0;
        return input_noise_v * real'($dist_normal(stage_seed, 0, NOISE_SCALE)) / NOISE_SCALE;
    endfunction

    function automatic real comparator_noise();
        if (noise !== 1'b1 || comparator_noise_v == 0.0)
            return 0.0;
        return comparator_noise_v * real'($dist_normal(comparator_seed, 0, NOISE_SCALE)) / NOISE_SCALE;
    endfunction

    initial begin
        ready = 1'b0;
        reseed(1);
        wait (parameters.loaded === 1'b1);

        vref                = parameters.vref;
        ratio_main          = parameters.ratio_main;
        ratio_aux           = parameters.ratio_aux;
        adder_k             = parameters.adder_k;
        hold_step_v         = parameters.hold_step_v;
        subadc_low          = parameters.subadc_low;
        subadc_high         = parameters.subadc_high;
        comparator_offset_v = parameters.comparator_offset_v;
        comparator_noise_v  = parameters.comparator_noise_v;
        input_noise_v       = parameters.input_noise_v;
        amplify_s           = parameters.amplify_s;
        for (int code = 0; code < 32; code++) begin
            coupling[code]     = parameters.coupling[code];
            coupling_cal[code] = parameters.coupling_cal[code];
        end

        main_error = loop_error(parameters.loop_gain_main, parameters.ugf_main_hz);
        aux_error  = loop_error(parameters.loop_gain_aux, parameters.ugf_aux_hz);
        ready      = 1'b1;
    end

    always @(negedge clk) begin : conversion
        real sampled;
        int  d;
        real c;
        real main;
        real aux;

        if (ready !== 1'b1) begin
            decision <= 0;
        end else if ((^{cal, plus, az_en, strobe_en, trim}) === 1'bx) begin
            // unknown controls give an unusable residue, never a plausible one
            residue  <= $bitstoreal(64'h7FF8_0000_0000_0000);
            decision <= 0;
        end else begin
            // input and coupling
            if (cal) begin
                sampled = plus ? vref : -vref;
                d       = plus ? 1 : -1;
                c       = coupling_cal[trim];
            end else begin
                sampled = vin;
                d       = subadc(vin);
                c       = coupling[trim];
            end
            sampled = sampled + stage_noise();

            // amplify
            main = main_output(sampled, d);
            aux  = aux_output(sampled, d, c, main);

            residue  <= held_residue(main, aux);
            decision <= d;

            // Calibration comparator cycles on the edges and control levels of model/calibration_path.sv
            if (cal && az_en && !plus) begin
                stored_sum  = weighed_sum(main, aux);
                stored_code = trim;
                stored      = 1'b1;
            end else if (cal && plus) begin
                compared_sum = weighed_sum(main, aux);
                compared     = stored && (trim === stored_code);
            end
        end
    end

    // The latch fires just after the rising edge of a strobe clock and holds its decision until the next
    // strobe. Cycles on two codes, or a strobe without both cycles, give an unknown decision.
    always @(posedge clk) begin
        #(LATCH_DELAY);
        if (strobe_en === 1'b1 && ready === 1'b1) begin
            if (stored && compared)
                cmp <= (compared_sum - stored_sum - 2.0 * vref + comparator_offset_v + comparator_noise()) > 0.0;
            else
                cmp <= 1'bx;
            stored   = 1'b0;
            compared = 1'b0;
        end
    end

endmodule
