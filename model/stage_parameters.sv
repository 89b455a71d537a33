// Parameters of the residue stage model, read from the file named by +parameters=PATH.
`timescale 1ns/1ps

module stage_parameters;

    localparam int CODES = 32;
    localparam int SCALARS = 15;
    localparam int MAX_VALUES = 64;

    real vref;
    real ratio_main;
    real ratio_aux;
    real loop_gain_main;
    real loop_gain_aux;
    real ugf_main_hz;
    real ugf_aux_hz;
    real amplify_s;
    real adder_k;
    real hold_step_v;
    real subadc_low;
    real subadc_high;
    real comparator_offset_v;
    real comparator_noise_v;
    real input_noise_v;
    real coupling [CODES];
    real coupling_cal [CODES];

    logic  loaded = 1'b0;
    string path;

    string scalar_names [SCALARS] = '{
        "vref", "ratio_main", "ratio_aux", "loop_gain_main", "loop_gain_aux", "ugf_main_hz", "ugf_aux_hz",
        "amplify_s", "adder_k", "hold_step_v", "subadc_low", "subadc_high", "comparator_offset_v",
        "comparator_noise_v", "input_noise_v"
    };
    logic  scalar_seen [SCALARS];
    logic  coupling_seen;
    logic  coupling_cal_seen;

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // decimal number with an optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    function automatic int scalar_index(input string name);
        for (int index = 0; index < SCALARS; index++)
            if (scalar_names[index] == name)
                return index;
        return -1;
    endfunction

    task automatic set_scalar(input int index, input real value);
        case (index)
            0:  vref = value;
            1:  ratio_main = value;
            2:  ratio_aux = value;
            3:  loop_gain_main = value;
            4:  loop_gain_aux = value;
            5:  ugf_main_hz = value;
            6:  ugf_aux_hz = value;
            7:  amplify_s = value;
            8:  adder_k = value;
            9:  hold_step_v = value;
            10: subadc_low = value;
            11: subadc_high = value;
            12: comparator_offset_v = value;
            13: comparator_noise_v = value;
            default: input_noise_v = value;
        endcase
    endtask

    task automatic read_file();
        int    file;
        int    line_number = 0;
        string line;
        string name;
        string token;
        real   values [MAX_VALUES];
        int    count;
        int    start;
        int    index;
        int    end_of_text;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "stage parameters: cannot open '%s'", path);

        while ($fgets(line, file)) begin
            line_number++;

            // comment
            end_of_text = line.len();
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#" && end_of_text == line.len())
                    end_of_text = position;

            // name and values
            name  = "";
            count = 0;
            index = 0;
            while (index < end_of_text) begin
                while (index < end_of_text && is_space(line[index]))
                    index++;
                if (index == end_of_text)
                    break;
                start = index;
                while (index < end_of_text && !is_space(line[index]))
                    index++;
                token = line.substr(start, index - 1);
                if (name.len() == 0) begin
                    name = token;
                end else begin
                    if (!is_number(token))
                        $fatal(1, "stage parameters: %s line %0d: '%s' of %s is not a number", path, line_number,
                               token, name);
                    if (count < MAX_VALUES)
                        values[count] = token.atoreal();
                    count++;
                end
            end
            if (name.len() == 0)
                continue;

            if (name == "coupling" || name == "coupling_cal") begin
                if (count != CODES)
                    $fatal(1, "stage parameters: %s line %0d: %s has %0d values, %0d needed", path, line_number,
                           name, count, CODES);
                if ((name == "coupling" && coupling_seen) || (name == "coupling_cal" && coupling_cal_seen))
                    $fatal(1, "stage parameters: %s line %0d: %s given twice", path, line_number, name);
                for (int code = 0; code < CODES; code++)
                    if (name == "coupling")
                        coupling[code] = values[code];
                    else
                        coupling_cal[code] = values[code];
                if (name == "coupling")
                    coupling_seen = 1'b1;
                else
                    coupling_cal_seen = 1'b1;
            end else begin
                index = scalar_index(name);
                if (index < 0)
                    $fatal(1, "stage parameters: %s line %0d: unknown name '%s'", path, line_number, name);
                if (count != 1)
                    $fatal(1, "stage parameters: %s line %0d: %s has %0d values, 1 needed", path, line_number,
                           name, count);
                if (scalar_seen[index])
                    $fatal(1, "stage parameters: %s line %0d: %s given twice", path, line_number, name);
                set_scalar(index, values[0]);
                scalar_seen[index] = 1'b1;
            end
        end
        $fclose(file);

        for (int scalar = 0; scalar < SCALARS; scalar++)
            if (!scalar_seen[scalar])
                $fatal(1, "stage parameters: %s has no %s", path, scalar_names[scalar]);
        if (!coupling_seen)
            $fatal(1, "stage parameters: %s has no coupling", path);
        if (!coupling_cal_seen)
            $fatal(1, "stage parameters: %s has no coupling_cal", path);
    endtask

    // values the equations cannot take
    task automatic check_ranges();
        if (vref <= 0.0)
            $fatal(1, "stage parameters: vref %g must be positive", vref);
        if (loop_gain_main <= 0.0 || loop_gain_aux <= 0.0)
            $fatal(1, "stage parameters: loop gains %g and %g must be positive", loop_gain_main, loop_gain_aux);
        if (ugf_main_hz <= 0.0 || ugf_aux_hz <= 0.0 || amplify_s <= 0.0)
            $fatal(1, "stage parameters: unity-gain frequencies and amplify_s must be positive");
        if (input_noise_v < 0.0 || comparator_noise_v < 0.0)
            $fatal(1, "stage parameters: noise can't be negative");
        if (subadc_low >= subadc_high)
            $fatal(1, "stage parameters: subadc_low %g is not below subadc_high %g", subadc_low, subadc_high);
    endtask

    initial begin
        for (int scalar = 0; scalar < SCALARS; scalar++)
            scalar_seen[scalar] = 1'b0;
        coupling_seen     = 1'b0;
        coupling_cal_seen = 1'b0;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "stage parameters: no +parameters=PATH");
        read_file();
        check_ranges();
        loaded = 1'b1;
    end

endmodule
