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
        (D => Q) = (0.2301, 0.1737);
        (posedge PULSE => (Q +: D)) = (0.2027, 0.1500);
        $setuphold(negedge PULSE, posedge D, 0.1595, -0.1549);
        $setuphold(negedge PULSE, negedge D, 0.0772, -0.0748);
        $width(posedge PULSE, 0.1321);
    endspecify
endmodule
`endcelldefine
