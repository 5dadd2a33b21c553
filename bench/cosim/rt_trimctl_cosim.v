// d_cosim takes one input and one output vector, first pin on the high bit, because the
// wrapper that ngspice vlnggen generates orders ports by their C++ type, not by declaration
module rt_trimctl_cosim (
    input  wire [3:0] pins_in,
    output wire [8:0] pins_out
);

    rt_trimctl controller (
        .clk       (pins_in[3]),
        .rst_n     (pins_in[2]),
        .start     (pins_in[1]),
        .cmp       (pins_in[0]),
        .code      (pins_out[8:3]),
        .busy      (pins_out[2]),
        .done      (pins_out[1]),
        .saturated (pins_out[0])
    );

endmodule
