// Pad instance for the mapping check
module pad_top (
    input  wire out,
    input  wire oe_n,
    input  wire slow,
    inout  wire pad,
    output wire in_core
);

    sky130_fd_io__top_gpiov2 u_pad (
        .OUT(out),
        .OE_N(oe_n),
        .DM(3'b110),
        .SLOW(slow),
        .INP_DIS(1'b0),
        .PAD(pad),
        .IN(in_core)
    );

endmodule
