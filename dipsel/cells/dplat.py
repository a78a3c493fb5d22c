from dipsel.layout.generator import Placement, li1, met1

# Columns: 0 the output stage, gated from X1, then one group for each pair of ring neighbours Xi, Xi+1:
# the pfet of Xi+1, the nfet of Xi and the access device of Xi, 1-3 X0/X1, 4-6 X1/X2, 7-9 X2/X3 and
# 10-12 X3/X0, then 13-14 the D_B inverter, 15 the D_N inverter and 16-17 the D_BUF inverter.
# A group holds the p drain of Xi+1 and the n drain of Xi, which may upset together only as a reverse
# pair, so the sensitive pairs lie two groups apart. Each nfet's gate reaches the next group's pfet over
# a poly bridge below the p row, which passes the access device's short gate; X0 closes the ring on met1.
# D_BUF is made from D_N, never from D_B, because the ring pulls D_B part of the way while it resists a
# write, and an inverter fed from D_B then held the old value at every corner. Both write drivers take
# two fingers, which keep the write margin at ff.
DPLAT_1 = Placement(
    name="dipsel__dplat_1",
    p="Q [X1] VPWR | VPWR [X0] X1 [-] [-] VPWR [X1] X2 [-] [-] VPWR [X2] X3 [-] [-] VPWR [X3] X0 [-] [-] "
      "D_B [D] VPWR [D] D_B | D_N [D] VPWR [D_N] D_BUF [D_N] VPWR",
    n="Q [X1] VGND [-] VGND [X1] X0 [PULSE] D_BUF [-] VGND [X2] X1 [PULSE] D_B [-] VGND [X3] X2 [PULSE] D_BUF [-] "
      "VGND [X0] X3 [PULSE] D_B [D] VGND [D] D_B | D_N [D] VGND [D_N] D_BUF [D_N] VGND",
    pads="- L U L L U L L U L L U L - L - U -",
    break_pads=(("b1", "X1", "U"),),
    bridges=(("b1", 0, "M"), (2, 4, "P"), (5, 7, "P"), (8, 10, "P"), (13, 15, "M"), (16, 17, "M")),
    widths={0: (0.61, 0.95)},
    routes=[
        li1("Q", "s0.n s0.p"),
        li1("X1", "b1.U c2.U"),
        li1("X1", "s2.p s2.U"),
        li1("X1", "s6.n s6.L c4.L"),
        li1("X0", "s3.n s3.M3"),
        li1("X0", "s3.L c1.L"),
        li1("X0", "s11.p s11.U c11.U"),
        met1("X0", "*s3.M3 *s11.M3"),
        li1("X2", "s5.p s5.U c5.U"),
        li1("X2", "s9.n s9.L c7.L"),
        li1("X3", "s8.p s8.U c8.U"),
        li1("X3", "s12.n s12.L c10.L"),
        met1("PULSE", "*c3.MA *c6.MA *c9.MA *c12.MA"),
        li1("D_BUF", "s4.n s4.U"),
        li1("D_BUF", "s10.n s10.U"),
        li1("D_BUF", "s17.n s17.p"),
        met1("D_BUF", "*s4.MB *s10.MB *s17.MB"),
        li1("D_B", "s13.n s13.p"),
        li1("D_B", "s15L.n s15L.p"),
        met1("D_B", "*s7.M0 *s13.M0 *s15L.M0"),
        li1("D_N", "s15R.n s15R.p"),
        li1("D_N", "s15R.U c16.U"),
    ],
    pins={"D": "c14.L", "PULSE": "c3.L", "Q": "s0.L"},
    directions={"D": "INPUT", "PULSE": "INPUT", "Q": "OUTPUT"},
    storage=(("X0", "X1", "X2", "X3"),),
    labels={"X0": "s3.n", "X1": "s2.p", "X2": "s5.p", "X3": "s8.p"},
)

PLACEMENTS = [DPLAT_1]
