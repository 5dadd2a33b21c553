// d_cosim takes one input and one output vector, first pin on the high bit, because the
// wrapper that ngspice vlnggen generates orders ports by their C++ type, not by declaration
module rt_trimctl_cosim (
    input  wire [12:0] pins_in,
    output wire [11:0] pins_out
);

    rt_trimctl controller (
        .clk        (pins_in[12]),
        .rst_n      (pins_in[11]),
        .start      (pins_in[10]),
        .check      (pins_in[9]),
        .ready      (pins_in[8]),
        .fuse       (pins_in[7:2]),
        .fuse_parity(pins_in[1]),
        .advance    (4'd0),
        .cmp        (pins_in[0]),
        .code       (pins_out[11:6]),
        .centre     (pins_out[5]),
        .busy       (pins_out[4]),
        .done       (pins_out[3]),
        .saturated  (pins_out[2]),
        .check_fail (pins_out[1]),
        .fuse_error (pins_out[0])
    );

endmodule
