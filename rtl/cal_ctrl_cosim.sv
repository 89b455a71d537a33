// Single-vector wrapper of cal_ctrl for the ngspice d_cosim instance.
`timescale 1ns/1ps

module cal_ctrl_cosim (
    input  wire [2:0] in_bus,    // {cmp, rst_n, clk}
    output wire [9:0] out_bus    // {done, trim[4:0], strobe_en, az_en, plus, cal}
);

    wire       cal;
    wire       plus;
    wire       az_en;
    wire       strobe_en;
    wire [4:0] trim;
    wire       done;

    cal_ctrl controller (
        .clk       (in_bus[0]),
        .rst_n     (in_bus[1]),
        .cmp       (in_bus[2]),
        .cal       (cal),
        .plus      (plus),
        .az_en     (az_en),
        .strobe_en (strobe_en),
        .trim      (trim),
        .done      (done)
    );

    assign out_bus = {done, trim, strobe_en, az_en, plus, cal};

endmodule
