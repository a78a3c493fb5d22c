# DIPSEL

DIPSEL is a library of radiation-aware pulsed latches and single-phase flip-flops for SKY130, drawn to sit in rows with sky130_fd_sc_hd. It is built for a small-satellite modem. Every view is rebuilt from source, and the library is judged by the machine's `signoff` command.

## Cells

| Cell | Function | State |
|---|---|---|
| dipsel__pgen_1 | pulse generator, drive 1 | not drawn yet |
| dipsel__plat_1 | pulsed latch, transparent while PULSE is high | drawn, LEF written, not characterised yet |
| dipsel__dplat_1 | pulsed latch with DICE storage | not drawn yet |
| dipsel__tspcff_1 | true single-phase flip-flop | not drawn yet |
| dipsel__dicedff_1 | single-phase master-slave flip-flop with DICE latches | not drawn yet |
| dipsel__pgen_4, plat_2, tspcff_2, tspcrff_1 | core drives and reset variant | not drawn yet |

Every cell has VPWR, VGND, VPB and VNB as in sky130_fd_sc_hd, is 2.72 um high and a whole number of 0.46 um sites wide, and carries no taps. Devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, at least 0.42 um wide.

dipsel__plat_1 is 15 sites wide, 18.768 um2, beside 15.01 um2 (12 sites) for sky130_fd_sc_hd__dlxtp_1 (`make` at 022a556; the width comes from the generator's compaction). It is a transmission-gate latch with a clocked feedback inverter and an output inverter. PULSE_B and D_B are made inside the cell.

| Pin | Direction | Function |
|---|---|---|
| D | input | data |
| PULSE | input | write enable, active high |
| Q | output | stored data |

## Set-up

Two commands:

    make          # builds every view into build/ and writes the committed LEF into lef/
    make test     # pytest, then signoff run signoff/dipsel.toml

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, Magic, Netgen and KLayout, Python 3.11, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `make` creates a venv in .venv from requirements.txt. gdsfactory is pinned to 9.45.0 because that is the last release served for the machine's Python 3.11.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every cell, specification row and planted fault that is not built or not met yet, with its reason. CI runs `.ci/run`, which installs what it uses, calls `make test` and prints the pending list.

## Layout

Each cell is a short placement in dipsel/cells/: the device order in the p and n rows, the net of each diffusion strip, the gate contact row of each column and the li1 and met1 routes by slot and row. The generator in dipsel/layout/ turns it into geometry with gdsfactory. It places the columns at their smallest pitch, runs its own spacing checks at the relaxed values and opens the gap at each marker until none is left, or refuses the placement with the rule's name.

The relaxed rules are in dipsel/tech/rules.toml. Each row gives the kit rule name, the kit minimum, its source (the KLayout deck sky130A_mr.drc or Magic's tech file) and the relaxed value, which is the kit minimum plus 10%, at least 0.010 um, rounded up to 0.005 um. tests/test_rules.py reads both kit files and fails on a row whose value differs from its source. Every diffusion strip holds as many licons as fit at relaxed spacing, so the 0.63 um p strips carry two and the 0.42 um n strips one.

Two checks of our own read the GDS. dipsel/checks/relaxed.py writes a KLayout deck from the rule table (build/relaxed.drc) that runs every row at its relaxed value and lists each marker with rule and place in build/reports/relaxed.txt. dipsel/checks/contacts.py measures, for each overlap of two connected layers that holds a single cut, how many cuts it could hold. One that could hold two is a miss, and one that cannot is an exception listed with its reason in reports/contacts.md, which `make` regenerates. `python -m dipsel.checks.layout` runs both and prints relaxed_markers and contact_misses.

The li1 rails and their mcons are shared with abutting sky130_fd_sc_hd cells and keep the kit's shapes, so the rail mcons sit in a 0.17 um li1 rail with no enclosure margin. Every mcon placed by a cell has the relaxed ct.4 enclosure of 0.01 um, but the relaxed deck marks the rail mcons (60 markers on plat_1, `make views` at aebd1b9), and the relaxed_rules row stays pending until the rails and the table agree.

Planted faults are patches in tests/faults/. lost_contact drops one licon of a p source strip and tight_spacing lets li1 gaps close to 0.18 um. tests/test_fault_copies.py applies each to a copy and shows that the kit's LVS match and DRC still pass while our checks mark them.

Layer numbers are read at import from the kit's KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp). The cell frame (wells, implants, rails, areaid) is stated once in dipsel/layout/frame.py, and tests/test_frame.py compares its edges with the kit's tapvpwrvgnd_1 and dfxtp_1.

## Layout of the repository

| Folder | Contents |
|---|---|
| dipsel/ | Python package: tech (layer map, rule table), layout (generator, frame), cells (placements), views (LEF writer), checks (device bins, relaxed deck, contacts) |
| cells/ | hand-written CDL, one file per cell |
| lef/ | LEF written by dipsel/views/lef.py, committed |
| signoff/ | configuration, locked specification copy and pending list |
| doc/ | design review table, CI step times |
| reports/ | contact exceptions, written by dipsel/checks/contacts.py |
| tests/ | pytest, with cases/ (our inputs), fixtures/ (taken from elsewhere) and faults/ |
