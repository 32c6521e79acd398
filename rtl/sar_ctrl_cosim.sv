// One input and one output vector for d_cosim, since vlnggen reorders ports.

`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  logic [2:0]  pins_in,
    output logic [30:0] pins_out
);

    logic       sample, cmp_en, dvalid;
    logic [8:0] cm, dn;
    logic [9:0] dout;

    sar_ctrl control (
        .clk    (pins_in[0]),
        .rst_n  (pins_in[1]),
        .cmp    (pins_in[2]),
        .sample (sample),
        .cmp_en (cmp_en),
        .cm     (cm),
        .dn     (dn),
        .dout   (dout),
        .dvalid (dvalid)
    );

    assign pins_out = {dvalid, dout, dn, cm, cmp_en, sample};

endmodule
