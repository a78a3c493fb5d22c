// dipsel__dplat_1, written by dipsel/views/verilog.py from the tt_025C_1v80 Liberty; do not edit.
// Delays are its entries at the first input slew and the second load, constraints at the first slews.
`timescale 1ns / 1ps
`celldefine
module dipsel__dplat_1 (Q, D, PULSE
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
        (D => Q) = (0.1976, 0.3060);
        (posedge PULSE => (Q +: D)) = (0.1515, 0.1755);
        $setuphold(negedge PULSE, posedge D, 0.1409, -0.1372);
        $setuphold(negedge PULSE, negedge D, 0.2133, -0.2106);
        $width(posedge PULSE, 0.0916);
    endspecify
endmodule
`endcelldefine
