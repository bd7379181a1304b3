// Cavot trim search for d_cosim

`timescale 1ns/1ps

module cavot_trim_cosim (
    input  logic [3:0] digital_in,
    output logic [5:0] digital_out
);

    // ivlng maps the instance's nodes to the ports in declaration order, most
    // significant bit first, so the d_cosim instance lists
    // [CLK_REF RST_N START VCO_CLK] and [TRIM3 TRIM2 TRIM1 TRIM0 DONE VALID].
    cavot_trim search (
        .CLK_REF (digital_in[3]),
        .RST_N   (digital_in[2]),
        .START   (digital_in[1]),
        .VCO_CLK (digital_in[0]),
        .TRIM    (digital_out[5:2]),
        .DONE    (digital_out[1]),
        .VALID   (digital_out[0])
    );

endmodule
