// dipsel__pgen_1, written by dipsel/views/verilog.py from the tt_025C_1v80 Liberty; do not edit.
// Delays are its entries at the first input slew and the second load, constraints at the first slews.
`timescale 1ns / 1ps
`celldefine
module dipsel__pgen_1 (PULSE, CLK
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output PULSE;
    input CLK;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    // The width is cell_fall less cell_rise, and the specify delays place both edges. clock_delayed
    // falls with CLK at once, because a fall delay on the assignment would swallow every low phase
    // shorter than it, legal ones too, and the next rising edge would then give no pulse.
    wire clock_delayed;
    assign #(0.8290, 0) clock_delayed = CLK;
    wire pulse = CLK & ~clock_delayed;
    buf (PULSE, pulse);

    specify
        (posedge CLK => (PULSE : CLK)) = (0.1024, 0.9314);
        $width(posedge CLK, 0.8585);
        $width(negedge CLK, 0.5306);
    endspecify
endmodule
`endcelldefine
