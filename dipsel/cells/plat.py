from dipsel.layout.generator import Placement, li1, met1

# Columns: 0 PULSE, 1 D, 2 PULSE_B, 3 S_B, 4 PULSE, 5 S, 6 S.
# The write gate and the feedback stacks share columns 2 and 4 (p write device over n feedback device),
# so no gate net crosses another and every column is one poly line.
PLAT_1 = Placement(
    name="dipsel__plat_1",
    p="PULSE_B [PULSE] VPWR [D] D_B [PULSE_B] S [S_B] FP [PULSE] VPWR | S_B [S] VPWR [S] Q",
    n="PULSE_B [PULSE] VGND | D_B [D] VGND [PULSE_B] FN [S_B] S [PULSE] D_B | S_B [S] VGND [S] Q",
    pads="L U U U L - -",
    break_pads=(("b5", "S", "L"),),
    bridges=(("b5", 6, "M"),),
    widths={5: (0.61, 0.95), 6: (0.61, 0.95)},
    internal=("FP", "FN"),
    routes=[
        li1("PULSE_B", "s0.n s0.p"),
        li1("D_B", "s1R.n s1R.L s2.L s2.p"),
        li1("S", "s3.p s3.L s4.L s4.n"),
        li1("S_B", "c3.U s5R.U"),
        li1("S_B", "s5R.n s5R.p"),
        li1("Q", "s7.n s7.p"),
        met1("PULSE", "*c0.MA *c4.MA"),
        met1("D_B", "*s1R.M0 *s5L.M0"),
        met1("PULSE_B", "*s0.M3 c2.M3 *c2.MB"),
        met1("S", "*s3.M3 b5.M3 *b5.MA"),
    ],
    pins={"D": "c1.U", "PULSE": "c0.L", "Q": "s7.L"},
    directions={"D": "INPUT", "PULSE": "INPUT", "Q": "OUTPUT"},
)

PLACEMENTS = [PLAT_1]
