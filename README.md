# DIPSEL

DIPSEL is a library of radiation-aware pulsed latches and single-phase flip-flops for SKY130, drawn to sit in rows with sky130_fd_sc_hd. It is built for a small-satellite modem. Every view is rebuilt from source, and the library is judged by the machine's `signoff` command.

## Cells

| Cell | Function | State |
|---|---|---|
| dipsel__pgen_1 | pulse generator, drive 1 | drawn, LEF written, characterised at three corners |
| dipsel__plat_1 | pulsed latch, transparent while PULSE is high | drawn, LEF written, characterised at three corners |
| dipsel__dplat_1 | pulsed latch with DICE storage, transparent while PULSE is high | drawn, LEF written, characterised at three corners, struck by the strike bench |
| dipsel__tspcff_1 | true single-phase flip-flop | not drawn yet |
| dipsel__dicedff_1 | single-phase master-slave flip-flop with DICE latches | not drawn yet |
| dipsel__pgen_4, plat_2, tspcff_2, tspcrff_1 | core drives and reset variant | not drawn yet |

Every cell has VPWR, VGND, VPB and VNB as in sky130_fd_sc_hd, is 2.72 um high and a whole number of 0.46 um sites wide, and carries no taps. Devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, at least 0.42 um wide.

dipsel__plat_1 is a transmission-gate latch with a clocked feedback inverter and an output inverter. PULSE_B and D_B are made inside the cell. It is 15 sites wide, 18.768 um2, beside 15.01 um2 (12 sites) for sky130_fd_sc_hd__dlxtp_1 (`make views` at a2c522b; the width comes from the generator's compaction).

Its output inverter is the widest single-finger stage that fits inside the kit's implant and well edges at the relaxed values: pfet 0.95 um and nfet 0.61 um, against the 1.0 um and 0.65 um of dlxtp_1's output. The kit draws its n diffusion to 0.885 um, 0.13 um under the n implant edge at 1.015 um, and its p diffusion from 1.485 um, 0.18 um inside the n-well. The relaxed nsd.5a (0.14 um) and difftap.8 (0.20 um), with the poly end caps at the cell edges, leave 0.61 um and 0.95 um. A second finger would be below the 0.42 um model bin in the n row and costs a site. The forward inverter S to S_B has the same size, because both share one diffusion strip, and its gates take S through a poly bridge from a contact in the break beside them. At 160 fF, where the output stage alone sets the edge, Q slews 1780 ps rising and 753 ps falling at tt against 1693 and 683 ps for dlxtp_1 (`make` at a2c522b, lib/kitref__tt_025C_1v80.lib). At 3.4 fF the slews are 70.3 and 72.9 ps against 54.1 and 30.5 ps, because Q is driven from the storage node S, whose edges come through the write gate, while dlxtp_1 drives its output from a forward inverter. That miss stands in signoff/pending.

| Pin | Direction | Function |
|---|---|---|
| D | input | data |
| PULSE | input | write enable, active high |
| Q | output | stored data |

dipsel__pgen_1 delays CLK through three inverters to CLK_D_B and takes the NAND of CLK and CLK_D_B into an output inverter. PULSE rises one NAND and one inverter after CLK rises and falls when CLK_D_B falls, so a falling CLK gives no pulse and PULSE is 0 in every static state. The second inverter of the chain is long-channel (L = 1.3 um, nfet 0.42 um, pfet 0.63 um) and sets the width. The first inverter is of minimum length, so the CLK pin stays small, and so is the third, so that the long stage drives only a small gate. The output stage is plat_1's (pfet 0.95 um, nfet 0.61 um), the widest single fingers the frame holds, against the kit's 1.0 and 0.65 um. The cell is 14 sites wide, 17.517 um2 (`make views` at 8a6eff4). The long gate is drawn at its length by the generator, and CLK_D reaches its gate through a poly bridge from a contact in the break beside it.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, one pulse per rising edge |
| PULSE | output | pulse to the PULSE pins of pulsed latches |

dipsel__dplat_1 stores in the DICE structure of Design and test of reliable and fault-tolerant CMOS systems, Chapter 4.4 (Figure 4.13). Nodes X0 and X2 hold D and X1 and X3 hold its inverse, and each node Xi is pulled up by a pfet gated from X(i-1) and pulled down by an nfet gated from X(i+1). While PULSE is high, four access nfets write X0 and X2 from D_BUF and X1 and X3 from D_B. Both write nets come from drivers inside the cell, so D drives gates only and a write does not depend on the cell that drives D. D_B is an inverter of D, and D_BUF an inverter of D_N, which a single-finger inverter makes from D. D_BUF is not taken from D_B, because the ring pulls D_B part of the way to the old value while it resists a write, and an inverter fed from D_B then kept driving the old value. Each driver pulls two nodes through their access nfets against the ring, so both have two fingers. Q is driven from X1 by plat_1's output stage (pfet 0.95 um, nfet 0.61 um), so Q follows D. The other devices are 0.42 um nfets and 0.63 um pfets of minimum length. The cell is 33 sites wide, 41.290 um2, 2.75 times the area of dlxtp_1 (`make views` at b19e5cc).

| Pin | Direction | Function |
|---|---|---|
| D | input | data |
| PULSE | input | write enable, active high |
| Q | output | stored data |

The layout keeps the drains of every sensitive pair apart. Its ring devices form four groups, one for each pair of ring neighbours Xi and Xi+1, each with the pfet of Xi+1, the nfet of Xi and the access nfet of Xi. A group holds the p drain of Xi+1 and the n drain of Xi, which upset together only as a reverse pair, so every sensitive pair lies two groups apart: X0 with X2 and X1 with X3 in either diffusion, and the p drain of each node with the n drain of the neighbour whose pfet it gates. Their smallest edge-to-edge distance in diffusion is 3.220 um (the p drain of X3 against the n drain of X0), against the 2.0 um that the separation check asks. Each nfet's gate reaches the pfet of the next group through a poly bridge below the p row, which passes over the access nfet, whose gate stops at its contact in the lower contact row. X0 closes the ring on met1 across the cell, D_BUF and D_B run on the other met1 lanes, and PULSE on the lower contact row's lane. The output stage sits at the left end, gated from X1 through a poly bridge. The write drivers sit at the right end: the two fingers of the D_B driver and the D_N inverter on one poly bridge from D, then the two fingers of the D_BUF driver on a second bridge.

At 10 ps and 2.5 fF, PULSE to Q is 0.58 times dlxtp_1's GATE to Q at tt and 0.64 times at ss, its setup 1.07 and 1.08 times, because D reaches X0 through two inverters, and its PULSE pin has 2.2 times the capacitance, because it drives four access gates (doc/comparison_dplat_1.md, `make` at b19e5cc). D is 5.21 fF in the tt Liberty against 2.05 fF for dlxtp_1, the gates of three inverters. A write takes 1.17 times the energy of dlxtp_1's. Its Q slews at 3.4 fF are 59.7 ps rising and 42.4 ps falling at tt against 54.1 and 30.5 ps for dlxtp_1, and 1778 and 739 ps against 1693 and 683 ps at 160 fF, because the output stage is narrower than the kit's, for the reasons given for plat_1. That miss stands in signoff/pending.

## Set-up

Two commands:

    make          # builds every view into build/ and writes the committed LEF, Liberty, Verilog and comparison
    make test     # characterisation into build/, pytest, the layout gate, then signoff run of signoff/dipsel.toml and signoff/kitref.toml

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, Magic, Netgen and KLayout, Python 3.11, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `make` creates a venv in .venv from requirements.txt. gdsfactory is pinned to 9.45.0 because that is the last release served for the machine's Python 3.11.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every cell, specification row and planted fault that is not built or not met yet, with its reason. CI runs `.ci/run`, which installs what it uses, calls `make test` and prints the pending list.

## Layout

Each cell is a short placement in dipsel/cells/: the device order in the p and n rows, the net of each diffusion strip, the gate contact row of each column and the li1 and met1 routes by slot and row. A column may hold a device in one row only, written `[-]` in the other row where the strips beside it end there and `[=]` where one strip passes it. Its gate stops at its own contact, so a poly bridge in the other half of the cell can pass over it. A placement also names the storage nodes of a DICE cell and a point on each, where they are labelled on li1 in the top cell, so that extraction and our checks know them by name. Those labels are not pins, and the LEF writer leaves them out. The generator in dipsel/layout/ turns it into geometry with gdsfactory. It places the columns at their smallest pitch, runs its own spacing checks at the relaxed values and opens the gap at each marker until none is left, or refuses the placement with the rule's name.

The relaxed rules are in dipsel/tech/rules.toml. Each row gives the kit rule name, the kit minimum, its source (the KLayout deck sky130A_mr.drc or Magic's tech file) and the relaxed value, which is the kit minimum plus the margin of the locked signoff/dipsel.layout.toml (10%, at least 0.010 um, rounded up to 0.005 um). tests/test_rules.py reads both kit files and fails on a row whose value differs from its source. Every diffusion strip holds as many licons as fit at relaxed spacing, so the 0.63 um p strips carry two and the 0.42 um n strips one.

Once the columns are placed, the generator runs the contact check on the cell and gives each single cut a second one wherever the check finds room, with the two cuts and the grown layers that the check proposes. A proposal that gives one of the generator's own relaxed markers is dropped and left to the gate. plat_1 gained five licons (two wide n strips and three gate pads) and five mcons this way, and pgen_1 two licons on gate pads and one mcon, at no cost in width (`make views` at 2cc08d0). The added cuts raised plat_1's enable capacitance by about 4% and its delays by 1% to 2% (doc/comparison.md).

The li1 rail and the met1 rail keep the kit's shapes, because the mirrored row beside them starts signal li1 0.17 um from the li1 rail. No mcon sits in the rail band, since a 0.17 um li1 rail cannot enclose one by the relaxed ct.4. VPWR and VGND reach their met1 rails through met1 tabs that hang from the rail over the supply straps, each with one mcon whose edge is 0.295 um from the rail's centre line, the relaxed ct.2 from the kit's rail mcons in the next row. Every supply strip gets a tab unless a met1 route of another net comes within m1.2 of it, and a cell with fewer than two tabs on a rail is refused. The upper met1 lane runs at 1.905 um, below the VPWR tabs. The lower lane cannot move, because its mcons land on the n straps, so VGND tabs go where no route runs along it. plat_1 has three VPWR tabs and two VGND tabs.

## Layout gate

`make check` is our own gate on the geometry rules, which signoff does not judge. It runs three checks on every cell and reads its limits from signoff/dipsel.layout.toml, a locked copy like the limits file.

- The relaxed deck, written by dipsel/checks/relaxed.py from the rule table into build/reports/relaxed.drc, runs every row at its relaxed value, rails and tabs included. Each marker goes to build/reports/relaxed.txt with rule and place. A spacing between two layers also marks shapes that overlap, such as a diffusion licon on a gate, which KLayout's separation check does not see.
- The contact check (dipsel/checks/contacts.py) takes each overlap of two connected layers that holds fewer cuts than least_cuts. It first asks whether the drawn cut is legal, and a cut that breaks a relaxed rule where it stands is a miss. It then lets both layers grow around the cut, as far as one more cut, its spacing and its widest enclosure reach, up to the relaxed spacing to shapes of other nets on the same layer, to the other layers that the table's rules name (poly.4, licon.14, difftap.9 and the implant and well enclosures) and to the cell outline less half the layer's spacing. A diffusion that forms a device grows only along its channel, because its width across is the device's. A second cut must keep every relaxed spacing of its own kind (licon.2, licon.4, licon.11, licon.14, licon.9+psd.5a, ct.2), licon.9 inside npc, and ct.2 to the kit's rail mcons of the rows above and below. Where one then fits, the overlap is a miss. Where none fits, it is an exception in reports/contacts.md, which names what blocks the second cut: the device width, or the layer, net and place of each blocking shape.

- The separation check (dipsel/checks/separation.py) measures the drains of every DICE latch. KLayout's netlist extraction of the flattened layout joins source and drain diffusion (diff less poly), poly, licon, li1, mcon and met1, and each storage node is found at its label in the top cell. The nodes come from the placement and must be nets of the CDL, and the pairs come from the CDL's gate connections. The same-value pairs X0 with X2 and X1 with X3 are measured p diffusion against p diffusion and n against n. An adjacent pair of opposite value is measured only where the node at 0 gates the pfet of the node at 1 and that node gates the nfet of the node at 0, in either stored state, and then the p diffusion of the node at 0 against the n diffusion of the node at 1. Each distance is the least edge-to-edge distance between the two diffusions, and it must be at least min_um (2.0 um). A node without a label, without diffusion of the measured type, or on the same net as another node stops the check. reports/separation.md holds every pair with its distance and is one of the rebuilt views.

The relaxed and contact checks read the GDS through one reader, which refuses a file whose only top cell is not the named cell, because shapes in a second top cell or in a parent would be checked by neither. Both refuse a cell that draws tap or via, for which the rule table has no relaxed values yet, and the relaxed check refuses a cell without diff, poly or li1. The gate writes its deck and reports into build/reports when it checks build/gds, and into the folder given by `--out` for any other GDS folder, which it refuses without one.

The gate prints relaxed_markers, contact_misses and separation_misses for each cell and the count of every rule with markers. A miss that cannot be fixed yet is listed in signoff/pending as `dipsel-own:layout:CELL/RULE = COUNT` and its reason, with RULE a rule of the table, `contacts` or `separation`. The gate fails when the unlisted counts of a check, summed over every cell, pass its limit (max_markers or max_misses, all 0), on a count that differs from its row and on a row under which nothing fails. `make test` runs it before `signoff run`, and `make release` runs it with `--release`, which refuses every dipsel-own:layout row, before `signoff run --release`. No such row is listed now.

Planted faults are patches in tests/faults/. lost_contact drops one licon of plat_1's first p source strip after the generator has drawn every cut and tight_spacing lets li1 gaps close to 0.18 um. Both are [[fault]] entries in signoff/dipsel.toml whose command is the layout gate on signoff's patched copy, and each must print its figure there (`dipsel__plat_1 contact_misses 1`, `dipsel__plat_1 li.3 7`). tests/test_fault_copies.py applies each to a copy and shows that the kit's LVS match and DRC still pass with it. adjacent_pair moves the access device that writes X2 in dplat_1 beside X0's, where the two share D_BUF's strip. The circuit is unchanged, but X2's n diffusion then lies 1.070 um from X0's, and its [[fault]] runs the separation check, which must print `dipsel__dplat_1 separation_misses 1`. It did under `signoff run` at 9d8d0dc.

The separation check gave these distances for dplat_1 (`make check` at b19e5cc, reports/separation.md). The closest pair is the sensitive adjacent pair X3 and X0, at 3.220 um. tests/test_separation.py works out the n to n distance of X0 and X2, 3.705 um, from the generator's column positions and gate lengths and compares it with the check's within 1 nm.

| Pair | Nodes | Diffusions | Distance (um) |
|---|---|---|---|
| same value | X0, X2 | p, p | 4.135 |
| same value | X0, X2 | n, n | 3.705 |
| same value | X1, X3 | p, p | 3.970 |
| same value | X1, X3 | n, n | 3.705 |
| adjacent | X0 at 0, X1 at 1 | p, n | 3.381 |
| adjacent | X1 at 0, X2 at 1 | p, n | 4.771 |
| adjacent | X2 at 0, X3 at 1 | p, n | 4.766 |
| adjacent | X3 at 0, X0 at 1 | p, n | 3.220 |

Layer numbers are read at import from the kit's KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp). The cell frame (wells, implants, rails, areaid) is stated once in dipsel/layout/frame.py, and tests/test_frame.py compares its edges with the kit's tapvpwrvgnd_1 and dfxtp_1.

## Characterisation

Every cell is characterised by our own ngspice runs on the netlist that `signoff extract` writes, with the kit's combined models, at the three corners of the specification. One process per cell and corner (`python -m dipsel.char.characterise CELL CORNER`) holds one libngspice session with one thread and works in its own folder, build/char/CORNER/CELL/. `make characterise` starts as many at once as the machine has cores and writes a JSON file of results per cell and corner. From these dipsel/views/liberty.py writes lib/dipsel__CORNER.lib, and dipsel/views/verilog.py writes verilog/CELL.v with specify values from the typical Liberty.

Inputs are straight ramps whose 20% to 80% time is the table's slew, and the output drives a capacitor. Delays are taken at 50% and slews from 20% to 80%, as in sky130_fd_sc_hd. Transients take adaptive steps under a 5 ps ceiling, and only the edge being measured takes the table's slew, while the edges that set up a state are 10 ps ramps.

| Table | Index | Points |
|---|---|---|
| delay, slew, output internal power | input slew, load | 0.01, 0.04, 0.15, 0.5, 1.5 ns by 0.5, 2.5, 10, 40, 160 fF at drive 1 (a pulse generator's loads are its own) |
| input internal power | input slew | 0.01, 0.04, 0.15, 0.5, 1.5 ns |
| setup, hold | clock slew, data slew | 0.01, 0.5, 1.5 ns each |
| minimum pulse width | clock slew | 0.01, 0.5, 1.5 ns |

A pulsed latch is written as a latch. Its latch group has data_in D and enable PULSE, D to Q is a combinational positive_unate arc, PULSE to Q is a rising_edge arc, and setup_falling and hold_falling are taken against the trailing edge of PULSE, so the hold window that the pulse opens stays in the tables. The minimum write pulse is a timing group of type min_pulse_width on PULSE.

- Setup and hold are found by bisection over 10 steps. One transient holds four tests (setup and hold, each with D rising and falling), so the four searches run in lockstep. A test passes when Q is within 10% of VDD of its target from twice the clock-to-Q after the later of the clock edge and the data edge until the end of the test. In a latch's hold test Q already holds the old value, which must never move by half of VDD. A flop's hold test starts Q from the new value, so the old value must be captured. Each search first tries both ends of a window of the clock ramp plus the data ramp plus twice the clock-to-Q on either side, and a constraint outside it fails the run. Later grid points start from their neighbour's result with an eighth of that window, which widens once when it does not bracket.
- The minimum pulse width is the shortest pulse that still writes both values, high pulses for a latch and high and low pulses for a flop. As in the kit's tables, a pulse reaches both rails, so it is never shorter than its full ramp (slew / 0.6). Where the cell still works at that shape, the table holds the ramp time.
- Pin capacitance is the charge the driver gives over one edge of the fastest slew (10 ps) divided by VDD, at the worst side state, and capacitance is the mean of rise and fall.
- Internal power follows the kit's split model. Energies are taken from VPWR and VPB. An output table leaves out half the load's C V² and the related pin's own energy for the edge that caused it. An input table holds the edges that leave Q alone, at the worst side state.
- Leakage is found for every reachable static state. A transient sets each state, and its node voltages become the nodesets of one DC operating point at gmin = 1e-15, which counts the power of every source at VDD. That operating point runs in a batch ngspice of its own, because a second circuit loaded into the same libngspice session took 31 to 59 s against 13 s for the first, in runs on this machine at tt.
- Any ngspice error, warning or fatal model message fails the run with the cell, corner and table point. The only message let through is BSIM4's "Eta0 is negative" note, which some kit bins print at ss. An output that has not settled at the end of its wait gets the wait doubled, at most twice.

`make` at a2c522b ran the nine sessions (plat_1, dlxtp_1 and dfxtp_1 at three corners) in 315 s on this 8-core machine, 28 core-minutes in all. A session took 120 to 143 s for plat_1, 146 to 184 s for dlxtp_1 and 228 to 314 s for dfxtp_1, with 175 to 202 transients each, the slow corner the longest. `make characterise` at 48c07a7 ran all fifteen sessions, pgen_1's and dplat_1's included, in 497 s, eight at once. dplat_1's took 161 to 182 s with 204 to 208 transients, about as long as dlxtp_1's.

The same characteriser runs on sky130_fd_sc_hd__dlxtp_1 and dfxtp_1, from netlists that `signoff extract signoff/kitref.toml` writes from the kit's layout, into lib/kitref__CORNER.lib. `signoff run signoff/kitref.toml` holds those tables to the kit's own with its reference check, whose bound for extracted netlists is a median error of 10%. This is the independent check of the characteriser. It passes at tt with a median of 6.5%. At ss and ff the medians are 11.1% and 19.7%, with our tables faster than the kit's at ss and slower at ff, and signoff's own re-simulation of the kit's ss and ff tables on the same netlists shows the same bias, so those two corners carry no lib in signoff/kitref.toml and stand in signoff/pending with their figures. tests/test_second_simulation.py compares energy, leakage, pin capacitance, setup and hold of plat_1 with decks of its own, more tightly than signoff's re-simulation does. doc/comparison.md, written by dipsel/views/comparison.py, sets plat_1 beside dlxtp_1 at each corner. At tt (`make` at 2cc08d0) plat_1 is 1.25 times the area of dlxtp_1, its PULSE to Q delay is 0.72 times the GATE to Q delay of dlxtp_1 at 10 ps and 2.5 fF, its setup is 1.06 times, its enable pin has 2.24 times the capacitance and a write takes 0.73 times the energy. Its hold of -109 ps against -25 ps means that D may change up to 109 ps before the trailing edge of PULSE and still be held.

## Pulse generator

### Sizing

pgen_1 is rated for four PULSE pins of the pulsed latch and 10 fF of wire. Its rated load is four extracted dplat_1 PULSE pins, which Liberty counts as 17.6 fF, so the net is 27.6 fF. Its output stage is the drive-1 stage of plat_1, so into 30 fF PULSE rises in 347 ps at tt, 477 ps at ss and 311 ps at ff (20% to 80%, `make` at 8a6eff4). Three limits set the width.

- The pulse must be at least 1.5 times the slower write pulse of plat_1 and dplat_1. Before dplat_1 was drawn, tests/cases/write_pulse_ss.sp drove both latch kinds with straight ramps of pgen_1's edges at ss (432 ps rising, 192 ps falling) and found the shortest pulse that writes both values: 400 ps for the extracted plat_1 and 380 ps for a schematic DICE latch of the dplat_1 plan with 0.42 um devices, in 10 ps steps. The pulse bench now measures the margin on the extracted dplat_1 (see Sign-off), whose write of a 1 needs 505 ps at ss, and the margin binds at ff.
- The pulse must peak at 0.9 VPWR at every corner, also into its max_capacitance of 30 fF. This binds at ff, where the chain is fastest against the output edge, and it asks for about 0.39 ns at ff.
- The tt pulse should be short, because the hold of every pulsed latch from CLK is about the pulse width. It is 0.72 ns, far over the 0.25 ns that the comparison aims at, because a drive-1 pulse into this load needs its width to reach 0.9 VPWR. In the sizing runs below, a 0.32 ns pulse at tt peaked at 0.85 VPWR.

The chain has one long-channel stage. Sizing runs on schematics and on extracted candidate layouts, with scripts outside the repository, chose its length. Two stages of L = 0.8 um gave 0.80 ns at tt. One stage of L = 1.2 um gave 0.35 ns at ff, peaking at 0.94 VPWR into the rated load, and one of 1.25 um peaked at 0.895 VPWR into 30 fF at ff. L = 1.3 um keeps 0.91 VPWR into 30 fF at ff. A long stage of hvt pfet and nfet speeds up from ss to ff by a factor of 3, against 1.5 for the output edge, so the ss pulse comes out twice the 600 ps it needs.

### Liberty

PULSE has no function, because no Boolean function describes a pulse, and two arcs from CLK: a positive_unate combinational_rise arc for the leading edge and a negative_unate combinational_fall arc whose cell_fall is the time from rising CLK to the trailing edge. Its loads are 0.5, 2.5, 10, 20 and 30 fF, and max_capacitance is 30 fF. A characterisation run fails if the pulse peaks under 0.9 VPWR at any table point.

- The pulse's supply energy is split at the middle between its 50% crossings into PULSE's rise_power and fall_power, each less half the load's C V². CLK's rise_power is 0, since a rising CLK always makes a pulse, and its fall_power holds the falling edge, which resets the chain.
- The minimum CLK high and low phases are a timing group of type min_pulse_width on CLK. Each is the shortest phase, 50% to 50% with both edges at the table's slew, after which the pulse into the rated load keeps 96% of the width it has after long phases and peaks at 0.9 VPWR or more. The pulse bench asks for 95%, and the point between them keeps the two simulations from disagreeing at the boundary, as they did by 0.03 ps at ss. The search runs down to 20 ps, below the CLK ramp, so at slow slews a phase can be a triangle that falls short of the far rail. A latch's minimum pulse width never goes below the ramp.
- The rated load is loaded into the same ngspice session after the tables and leakage. The phase searches take 41 of a session's 67 transients and 85% to 89% of its time, because each transient holds four extracted latches.
- The Verilog model makes PULSE from CLK and a copy of CLK whose rise is delayed by the pulse width and whose fall is not, so a low phase shorter than the width still gives the next rising edge its pulse. Its specify path from rising CLK to PULSE carries cell_rise and cell_fall. tests/test_pgen_model.py drives the committed model in Icarus with specify delays and the extracted pgen_1 into its rated load in ngspice with the same legal CLK phases, at tt and at the ss minima. Both pulse on every rising edge, and in the tt sequence the model's edges land at cell_rise and cell_fall after each one.

| Figure | tt | ss | ff |
|---|---|---|---|
| CLK to PULSE rise delay, 10 ps CLK slew, 30 fF (ps) | 319.5 | 475.0 | 267.4 |
| Pulse width into 30 fF (ps) | 712.9 | 1208.4 | 396.0 |
| Pulse width into the rated load (ps) | 734.5 | 1237.0 | 418.8 |
| Pulse peak into the rated load (VPWR) | 0.997 | 1.007 | 0.950 |
| Lowest peak over the tables (VPWR) | 0.989 | 1.003 | 0.917 |
| Minimum CLK high phase, 10 ps CLK slew (ps) | 858.5 | 1411.2 | 558.7 |
| Minimum CLK low phase, 10 ps CLK slew (ps) | 530.6 | 825.7 | 371.3 |
| CLK capacitance (fF) | 3.99 | 3.94 | 4.04 |
| Energy per clock, less the load's C V² (fJ) | 82.07 | 65.99 | 86.91 |

The figures come from `make` at 2cc08d0, except the rated-load rows and the minimum phases, which `make characterise` at b19e5cc remade into four dplat_1 with their write drivers. The three pgen_1 sessions of b19e5cc took 199 to 219 s each with 67 transients, while up to eight sessions shared the eight cores. doc/comparison.md holds them beside plat_1.

### Sign-off

signoff cannot judge pgen_1 with its logic and arcs checks, because PULSE is 0 in every static state. On a trial configuration the logic check found no second level of PULSE in any input sequence, with or without vectors, and the arcs check found no input sequence that shows a delay. pgen_1 therefore takes signoff's last-resort bench: its [[cell]] names the pulse bench, whose rows pulse_swing, pulse_clock_phases and pulse_arcs stand in for logic and arcs. This is the one exception in the library, and it leaves pgen_1's pin capacitance, leakage and energy without signoff's re-simulation.

The pulse bench (dipsel/pulse/bench.py, [[bench]] pulse1) takes pgen_1 from the netlist that signoff hands it and the latches from `signoff extract`, since a bench's netlist holds only its own cell. The rated load is four dplat_1 and 10 fF. The latches and the wire are lumped at the PULSE node, because a C-only extraction has no wire resistance, so the far pin is that node.

The write margin copies the narrowest pulse into the rated load: its 50% width and its 20% to 80% rise and fall. dipsel/pulse/margin.py then drives one copy of plat_1 and of dplat_1 for each written value with straight ramps of those two edges, in one libngspice session with signoff's header. Each copy first stores the old value through a fast 1 ns pulse, D moves, and the tested pulse must leave Q within 10% of VDD of the new value from 1.0 ns to 1.5 ns after its fall has ended. The four shortest widths are bisected together over 12 steps between 5 ps and twice the pulse width (at least 1 ns), so a corner takes 14 transients, and a pulse narrower than its ramps is a triangle that still crosses VPWR/2 at its width. margin is the pulse width over the longest of the four. A pulse that never reaches VPWR/2 has no width, so its margin is 0, every phase that must keep it is a miss and each arc edge that never reaches its level is a miss.

| Figure | Meaning |
|---|---|
| peak_fraction | peak of the pulse over VPWR, into the rated load with long CLK phases, least over the CLK slews 0.01, 0.5 and 1.5 ns |
| width_ns | 50% width of that pulse, least over the same slews |
| phase_misses | runs at each slew that disagree: the Liberty's minimum high and low phases must keep the pulse (95% of its width, 0.9 VPWR), and 0.7 times them must cut it |
| arc_misses | cell_rise, cell_fall, rise_transition and fall_transition at 0.04 ns and 10 fF that differ from ngspice by more than 5% or 2 ps |
| margin | width of the narrowest pulse over the shortest pulse of its shape that writes both values into plat_1 and dplat_1 |

`signoff run signoff/dipsel.toml` at 9d8d0dc, with the views that `make` wrote from b19e5cc, printed these figures. pulse_margin, pulse_swing, pulse_clock_phases and pulse_arcs passed at every corner, and with them signoff's logic item for pgen_1.

| Corner | peak_fraction | width_ns | phase_misses | arc_misses | margin |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.99703 | 0.73447 | 0 | 0 | 2.47 |
| ss_100C_1v60 | 1.0068 | 1.2372 | 0 | 0 | 2.4509 |
| ff_n40C_1v95 | 0.95039 | 0.41878 | 0 | 0 | 1.9963 |

| Corner | Pulse rise, fall (ps) | plat_1 writing 1, 0 (ps) | dplat_1 writing 1, 0 (ps) |
|---|---|---|---|
| tt_025C_1v80 | 322.7, 137.6 | 222.3, 220.9 | 297.4, 292.0 |
| ss_100C_1v60 | 445.5, 210.5 | 409.5, 380.0 | 504.8, 498.2 |
| ff_n40C_1v95 | 295.7, 99.0 | 136.7, 142.0 | 209.8, 204.7 |

dplat_1 writing a 1 binds at every corner. tests/test_pulse_margin.py repeats the search at ss with the edges above and runs a second deck of its own (tests/cases/second_write.sp), which drives each latch with a trapezoid source 3% under and 3% over each width found: every copy must fail under and write over, and with the rise and fall swapped the same widths no longer split that way. The planted fault short_chain removes the first and third inverters of pgen_1's chain in the CDL and the placement, so CLK_D_B comes from CLK through the long stage alone. PULSE then peaks at 0.48 to 0.60 V into the rated load, and under `signoff run` at 9d8d0dc spec:pulse_margin failed with a margin of 0 at every corner, which caught the fault. tests/test_pulse_second.py runs two decks of its own on the extracted netlist at tt: the pulse width against cell_fall less cell_rise at 0.04 ns and 10 fF, and the CLK charge and the supply energy of a rising and a falling CLK edge against the Liberty at 10 ps and 30 fF, each within 5%, which catches a factor of 2, a swapped edge and the load's C V² left in.

## Writes in a register bank

The bank bench (dipsel/pulse/bank.py, [[bench]] bank_dplat) writes a pulsed latch as a register bank does. CLK comes through sky130_fd_sc_hd__clkbuf_1 into pgen_1, whose PULSE drives four latches and 10 fF of wire. Each D comes from its own kit cell of drive 1, and each Q drives an inv_1 and 2 fF. One transient holds two such banks, one with D from buf_1 and one with D from mux2_1, whose S is tied high and whose A0 takes Q back, as a write-enable recirculation does. CLK has 20 ps edges and a 4 ns period. The data source moves half a period before each rising CLK and stores 0, 1, 0, 1, 0, so each latch takes two writes of 1 over a stored 0 and two of 0 over a stored 1. A write fails when Q is not within 10% of VDD of the written value over the last 0.5 ns before the next rising CLK. The latch comes from signoff's netlist and pgen_1 and the kit cells from `signoff extract`. The bench also prints the least level of D while PULSE is above VPWR/2.

| Figure | Meaning |
|---|---|
| failed_writes | writes of both banks after which Q is not at the written value, out of 40 |
| failed_writes_buf_1, failed_writes_mux2_1 | the same for each bank, out of 20 |

The row dplat_driven_writes bounds failed_writes of dplat_1 to 0. Under `signoff run` at 9d8d0dc it was 0 at every corner, and the least D during the writes of 1 printed as 1.00 VPWR in both banks. tests/test_bank_bench.py runs the bench at tt on dplat_1's CDL, where no write fails, and on tests/cases/bank_unbuffered_dplat.cdl, a DICE latch that writes X0 and X2 from the D pin itself, where all 8 writes of 1 from buf_1 fail. In both, a deck of its own (tests/cases/second_bank.sp) must agree with the bench on every write of one latch and on its least D within 0.02 VPWR.

## Critical charge

The strike tool in dipsel/strike/ measures how much collected charge a storage node withstands. It writes ngspice decks around the flat subcircuit of a cell's extracted netlist, one copy of the cell for each strike, and adds the strike current inside a renamed copy of the subcircuit, so that storage nodes are reached by their schematic names. The current is the double exponential of Circuit design and modeling for soft errors, Equation (1), with tr = 5 ps and tf = 50 ps. A node that holds 1 is struck by a current to VGND and a node that holds 0 by a current from VPWR. Each strike is two EXP current sources of opposite sign behind a 0 V source, and ngspice integrates that source's current: a run fails when a strike carries a charge more than 1% from the one asked. A flat PWL source with a corner at the strike forces a time step there, and the steps are held under 4 ps. In runs of the bench outside CI on dplat_1 at ss (at 77e8ce8), a 4 ps ceiling gave every Qcrit within 0.2% of a 2 ps one in 31% less time, and every strike carried its charge within 0.04%. Shortening the holding phase from 4 ns to 2 ns changed no result and took another 18% off.

A pulsed latch is written with D held and PULSE high for 1 ns, struck 1 ns after PULSE falls, in the middle of a 2 ns holding phase, and judged 2 ns after the strike. Any storage node on the wrong side of VDD/2 is an upset. A copy whose nodes are not all at their stored values when struck did not hold its state, and it counts against the cell in every figure: as an upset where the strike must leave the cell alone and as a miss where it must upset it. Any ngspice error, fatal model message or convergence warning fails the run.

Qcrit is bisected on the logarithm of the charge over 12 steps between 1 fC and 1000 fC, after both ends are tried. "above 1000 fC" and "at or below 1 fC" are results. A sweep of 17 charges spaced by 1.54 from 1 fC must bracket each result between its last holding and its first upsetting charge, and a result outside its bracket or a sweep that holds again after an upset counts as unbracketed. All searches of a cell advance together, one deck per bisection step, while the sweep's decks run beside them, so a corner takes 31 decks of one transient each.

The [[bench]] strike_dplat runs the tool on dplat_1 once per corner with signoff's header and netlist. The storage nodes come from the placement, which labels them in the layout, and the gate connections from the CDL. A node A at 0 and its ring neighbour B at 1 upset together only where A gates B's pfet and B gates A's nfet, so those pairs are struck and must upset the cell, while the other adjacent pairs of opposite value are struck as a control and must not.

| Figure | Meaning |
|---|---|
| single_upsets | strikes of 100 fC on one storage node, each node in both stored states, that upset the cell |
| pair_misses | strikes of 100 fC on both nodes of a same-value pair (X0 with X2, X1 with X3), both states, that leave it unchanged |
| adjacent_pair_misses | sensitive adjacent-pair strikes of 100 fC each that leave it unchanged, and control strikes that upset it |
| unbracketed | Qcrit results, single-node and partner, outside their sweep bracket |
| separation_needed_um | the largest D ln(100 fC / Q_p) with D = 0.5 um, where Q_p is the Qcrit of one node of a same-value pair while its partner is struck with 100 fC at the same time, in both orders and states, and 0 where Q_p is above 100 fC |

`signoff run signoff/dipsel.toml` at 9d8d0dc ran the bench on the extracted dplat_1 and printed these figures. The five dplat rows passed at every corner.

| Corner | single_upsets | pair_misses | adjacent_pair_misses | unbracketed | separation_needed_um | least Q_p (fC) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | 0 | 0 | 1.500 | 4.976 |
| ss_100C_1v60 | 0 | 0 | 0 | 0 | 1.607 | 4.024 |
| ff_n40C_1v95 | 0 | 0 | 0 | 0 | 1.466 | 5.332 |

Every single-node strike holds at 1000 fC, so each node's Qcrit is above 1000 fC at every corner, in both states. The partner Qcrit lies between 4.0 and 5.9 fC at ss and between 5.0 and 7.6 fC at tt, each inside its sweep bracket. The wiring of the layout carries the row. A run of the bench outside CI on the CDL of 0f7b030, with no wiring capacitance, gave a least Q_p of 1.87 fC at ss, which needs 1.99 um.

tests/test_strike_decks.py strikes a bare 10 fF node that starts at VPWR through the same deck writer and search. Its Qcrit is 9.025 fC at tt against C VDD / 2 = 9 fC, within the 2% that catches a factor of 2 and a reversed current. The tests also take a node that flips at 0.9 fC and one that holds at 1100 fC, unequal results in both orders, a strike whose charge is 2% off, a netlist without a storage node, a garbled ngspice output and a CDL whose ring is numbered the other way.

The planted fault cut_cross_coupling ties the gate of X1's pfet to VPWR in the CDL and in the placement, which draws the tie as a met1 drop from the gate contact to the VPWR rail. X1 then reaches only VDD less an nfet threshold through its access device, and holds it on its own capacitance. signoff's faults check plants it and requires spec:dplat_single_node to fail. In `signoff run signoff/dipsel.toml` at 9d8d0dc the bench counted 2 single-node upsets at tt and ff and 4 at ss, where 10 of the 20 copies struck at 100 fC did not hold their state, and the fault was caught.

## Layout of the repository

| Folder | Contents |
|---|---|
| dipsel/ | Python package: tech (layer map, rule table, layout limits), layout (generator, frame), cells (placements), char (characteriser), views (LEF, Liberty, Verilog and comparison writers), checks (device bins, relaxed deck, contacts, node separation, layout gate), pulse (pulse bench, write margin and bank bench), strike (strike tool and bench) |
| cells/ | hand-written CDL, one file per cell |
| lef/ | LEF written by dipsel/views/lef.py, committed |
| lib/ | Liberty per corner, written by dipsel/views/liberty.py, committed (dipsel__CORNER.lib for our cells, kitref__CORNER.lib for the kit reference) |
| verilog/ | Verilog models with specify blocks, written by dipsel/views/verilog.py, committed |
| signoff/ | configurations (dipsel.toml, kitref.toml), locked specification copy and pending list |
| doc/ | design review table, CI step times, comparisons with the kit (comparison.md for plat_1 and pgen_1, comparison_dplat_1.md for dplat_1) |
| reports/ | contact exceptions and node separation distances, written by dipsel/checks/contacts.py and separation.py |
| tests/ | pytest, with cases/ (our inputs), fixtures/ (taken from elsewhere) and faults/ |
