from dipsel.layout.generator import Placement, li1, met1

# Columns: 0 CLK, 1 CLK_B (long), 2 CLK_D, 3 CLK_D_B, 4 CLK, 5 PULSE_B.
# The first two chain inverters share their supply strips, and the NAND's CLK_D_B devices share theirs
# with the third inverter. CLK_D reaches its gate through a poly bridge from a contact in the break,
# because CLK_D_B's strips stand between them.
PGEN_1 = Placement(
    name="dipsel__pgen_1",
    p="CLK_B [CLK] VPWR [CLK_B] CLK_D | CLK_D_B [CLK_D] VPWR [CLK_D_B] PULSE_B [CLK] VPWR | VPWR [PULSE_B] PULSE",
    n="CLK_B [CLK] VGND [CLK_B] CLK_D | CLK_D_B [CLK_D] VGND [CLK_D_B] STACK [CLK] PULSE_B | VGND [PULSE_B] PULSE",
    pads="L U - L L -",
    break_pads=(("b2", "CLK_D", "L"), ("b5", "PULSE_B", "L")),
    bridges=(("b2", 2, "N"), ("b5", 5, "M")),
    widths={5: (0.61, 0.95)},
    lengths={1: 1.3},
    internal=("STACK",),
    routes=[
        li1("CLK_B", "s0.n s0.p"),
        li1("CLK_B", "s0.U c1.U"),
        li1("CLK_D", "s2L.n s2L.p"),
        li1("CLK_D", "s2L.L b2.L"),
        li1("CLK_D_B", "s2R.n s2R.p"),
        li1("CLK_D_B", "s2R.L c3.L"),
        li1("PULSE_B", "s4.p s4.U b5.U b5.n s5L.n"),
        li1("PULSE", "s6.n s6.p"),
        met1("CLK", "*c0.MA *c4.MA"),
    ],
    pins={"CLK": "c0.L", "PULSE": "s6.L"},
    directions={"CLK": "INPUT", "PULSE": "OUTPUT"},
)

PLACEMENTS = [PGEN_1]
