// dipsel__plat_1, written by dipsel/views/verilog.py from the tt_025C_1v80 Liberty; do not edit.
// Delays are its entries at the first input slew and the second load, constraints at the first slews.
`timescale 1ns / 1ps
`celldefine
module dipsel__plat_1 (Q, D, PULSE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input PULSE;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    reg state;
    always @(D or PULSE)
        if (PULSE)
            state = D;
    buf (Q, state);

    specify
        (D => Q) = (0.1784, 0.2721);
        (posedge PULSE => (Q +: D)) = (0.1566, 0.2177);
        $setuphold(negedge PULSE, posedge D, 0.1221, -0.1088);
        $setuphold(negedge PULSE, negedge D, 0.2116, -0.2018);
        $width(posedge PULSE, 0.1579);
    endspecify
endmodule
`endcelldefine
