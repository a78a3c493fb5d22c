# DIPSEL

DIPSEL is a library of radiation-aware pulsed latches and single-phase flip-flops for SKY130, drawn to sit in rows with sky130_fd_sc_hd. It is built for a small-satellite modem. Every view is rebuilt from source, and the library is judged by the machine's `signoff` command.

## Cells

| Cell | Function | State |
|---|---|---|
| dipsel__pgen_1 | pulse generator, drive 1 | not drawn yet |
| dipsel__plat_1 | pulsed latch, transparent while PULSE is high | drawn, LEF written, characterised at three corners |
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

    make          # builds every view into build/ and writes the committed LEF, Liberty, Verilog and comparison
    make test     # characterisation into build/, pytest, then signoff run of signoff/dipsel.toml and signoff/kitref.toml

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, Magic, Netgen and KLayout, Python 3.11, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `make` creates a venv in .venv from requirements.txt. gdsfactory is pinned to 9.45.0 because that is the last release served for the machine's Python 3.11.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every cell, specification row and planted fault that is not built or not met yet, with its reason. CI runs `.ci/run`, which installs what it uses, calls `make test` and prints the pending list.

## Layout

Each cell is a short placement in dipsel/cells/: the device order in the p and n rows, the net of each diffusion strip, the gate contact row of each column and the li1 and met1 routes by slot and row. The generator in dipsel/layout/ turns it into geometry with gdsfactory. It places the columns at their smallest pitch, runs its own spacing checks at the relaxed values and opens the gap at each marker until none is left, or refuses the placement with the rule's name.

The relaxed rules are in dipsel/tech/rules.toml. Each row gives the kit rule name, the kit minimum, its source (the KLayout deck sky130A_mr.drc or Magic's tech file) and the relaxed value, which is the kit minimum plus 10%, at least 0.010 um, rounded up to 0.005 um. tests/test_rules.py reads both kit files and fails on a row whose value differs from its source. Every diffusion strip holds as many licons as fit at relaxed spacing, so the 0.63 um p strips carry two and the 0.42 um n strips one.

Two checks of our own read the GDS. dipsel/checks/relaxed.py writes a KLayout deck from the rule table (build/relaxed.drc) that runs every row at its relaxed value and lists each marker with rule and place in build/reports/relaxed.txt. dipsel/checks/contacts.py measures, for each overlap of two connected layers that holds a single cut, how many cuts it could hold. One that could hold two is a miss, and one that cannot is an exception listed with its reason in reports/contacts.md, which `make` regenerates. `python -m dipsel.checks.layout` runs both and prints relaxed_markers and contact_misses.

The li1 rails and their mcons are shared with abutting sky130_fd_sc_hd cells and keep the kit's shapes, so the rail mcons sit in a 0.17 um li1 rail with no enclosure margin. Every mcon placed by a cell has the relaxed ct.4 enclosure of 0.01 um, but the relaxed deck marks the rail mcons (60 markers on plat_1, `make views` at aebd1b9), and that count stays in signoff/pending until the supply tabs replace the rail mcons. signoff does not run these layout checks, so pytest (tests/test_layout_figures.py) holds their figures.

Planted faults are patches in tests/faults/. lost_contact drops one licon of a p source strip and tight_spacing lets li1 gaps close to 0.18 um. tests/test_fault_copies.py applies each to a copy and shows that the kit's LVS match and DRC still pass while our checks mark them.

Layer numbers are read at import from the kit's KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp). The cell frame (wells, implants, rails, areaid) is stated once in dipsel/layout/frame.py, and tests/test_frame.py compares its edges with the kit's tapvpwrvgnd_1 and dfxtp_1.

## Characterisation

Every cell is characterised by our own ngspice runs on the netlist that `signoff extract` writes, with the kit's combined models, at the three corners of the specification. One process per cell and corner (`python -m dipsel.char.characterise CELL CORNER`) holds one libngspice session with one thread and works in its own folder, build/char/CORNER/CELL/. `make characterise` starts as many at once as the machine has cores and writes a JSON file of results per cell and corner. From these dipsel/views/liberty.py writes lib/dipsel__CORNER.lib, and dipsel/views/verilog.py writes verilog/CELL.v with specify values from the typical Liberty.

Inputs are straight ramps whose 20% to 80% time is the table's slew, and the output drives a capacitor. Delays are taken at 50% and slews from 20% to 80%, as in sky130_fd_sc_hd. Transients take adaptive steps under a 5 ps ceiling, and only the edge being measured takes the table's slew, while the edges that set up a state are 10 ps ramps.

| Table | Index | Points |
|---|---|---|
| delay, slew, output internal power | input slew, load | 0.01, 0.04, 0.15, 0.5, 1.5 ns by 0.5, 2.5, 10, 40, 160 fF at drive 1 |
| input internal power | input slew | 0.01, 0.04, 0.15, 0.5, 1.5 ns |
| setup, hold | clock slew, data slew | 0.01, 0.5, 1.5 ns each |
| minimum pulse width | clock slew | 0.01, 0.5, 1.5 ns |

A pulsed latch is written as a latch. Its latch group has data_in D and enable PULSE, D to Q is a combinational positive_unate arc, PULSE to Q is a rising_edge arc, and setup_falling and hold_falling are taken against the trailing edge of PULSE, so the hold window that the pulse opens stays in the tables. The minimum write pulse is a timing group of type min_pulse_width on PULSE.

- Setup and hold are found by bisection over 10 steps. One transient holds four tests (setup and hold, each with D rising and falling), so the four searches run in lockstep. A test passes when Q is within 10% of VDD of its target from twice the clock-to-Q after the later of the clock edge and the data edge until the end of the test. In a latch's hold test Q already holds the old value, which must never move by half of VDD. A flop's hold test starts Q from the new value, so the old value must be captured. Each search first tries both ends of a window of the clock ramp plus the data ramp plus twice the clock-to-Q on either side, and a constraint outside it fails the run. Later grid points start from their neighbour's result with an eighth of that window, which widens once when it does not bracket.
- The minimum pulse width is the shortest pulse that still writes both values, high pulses for a latch and high and low pulses for a flop. As in the kit's tables, a pulse reaches both rails, so it is never shorter than its full ramp (slew / 0.6). Where the cell still works at that shape, the table holds the ramp time.
- Pin capacitance is the charge the driver gives over one edge divided by VDD, at the worst side state, and capacitance is the mean of rise and fall.
- Internal power follows the kit's split model. Energies are taken from VPWR and VPB. An output table leaves out half the load's C V² and the related pin's own energy for the edge that caused it. An input table holds the edges that leave Q alone, at the worst side state.
- Leakage is found for every reachable static state. A transient sets each state, and its node voltages become the nodesets of one DC operating point at gmin = 1e-15, which counts the power of every source at VDD. That operating point runs in a batch ngspice of its own, because a second circuit loaded into the same libngspice session took 31 to 59 s against 13 s for the first, in runs on this machine at tt.
- Any ngspice error, warning or fatal model message fails the run with the cell, corner and table point. The only message let through is BSIM4's "Eta0 is negative" note, which some kit bins print at ss. An output that has not settled at the end of its wait gets the wait doubled, at most twice.

`make` at a3f76c7 ran the nine sessions (plat_1, dlxtp_1 and dfxtp_1 at three corners) in 376 s on this 8-core machine, 31 core-minutes in all. A session took 133 to 160 s for plat_1, 173 to 209 s for dlxtp_1 and 270 to 376 s for dfxtp_1, with about 200 transients each, the slow corner the longest.

The same characteriser runs on sky130_fd_sc_hd__dlxtp_1 and dfxtp_1, from netlists that `signoff extract signoff/kitref.toml` writes from the kit's layout, into lib/kitref__CORNER.lib. `signoff run signoff/kitref.toml` holds those tables to the kit's own with its reference check, whose bound for extracted netlists is a median error of 10%. This is the independent check of the characteriser. It passes at tt with a median of 6.5%. At ss and ff the medians are 11.1% and 19.7%, with our tables faster than the kit's at ss and slower at ff, and signoff's own re-simulation of the kit's ss and ff tables on the same netlists shows the same bias, so those two corners carry no lib in signoff/kitref.toml and stand in signoff/pending with their figures. tests/test_second_simulation.py compares energy, leakage, pin capacitance, setup and hold of plat_1 with decks of its own, more tightly than signoff's re-simulation does. doc/comparison.md, written by dipsel/views/comparison.py, sets plat_1 beside dlxtp_1 at each corner. At tt (`make` at a3f76c7) plat_1 is 1.25 times the area of dlxtp_1, its PULSE to Q delay is 0.69 times the GATE to Q delay of dlxtp_1 at 10 ps and 2.5 fF, its setup is 0.97 times, its enable pin has 2.1 times the capacitance and a write takes 0.67 times the energy. Its hold of -107 ps against -25 ps means that D may change up to 107 ps before the trailing edge of PULSE and still be held. Note that plat_1 still has a minimum output inverter, not the kit's drive-1 stage.

## Layout of the repository

| Folder | Contents |
|---|---|
| dipsel/ | Python package: tech (layer map, rule table), layout (generator, frame), cells (placements), char (characteriser), views (LEF, Liberty, Verilog and comparison writers), checks (device bins, relaxed deck, contacts) |
| cells/ | hand-written CDL, one file per cell |
| lef/ | LEF written by dipsel/views/lef.py, committed |
| lib/ | Liberty per corner, written by dipsel/views/liberty.py, committed (dipsel__CORNER.lib for our cells, kitref__CORNER.lib for the kit reference) |
| verilog/ | Verilog models with specify blocks, written by dipsel/views/verilog.py, committed |
| signoff/ | configurations (dipsel.toml, kitref.toml), locked specification copy and pending list |
| doc/ | design review table, CI step times, comparison with the kit |
| reports/ | contact exceptions, written by dipsel/checks/contacts.py |
| tests/ | pytest, with cases/ (our inputs), fixtures/ (taken from elsewhere) and faults/ |
