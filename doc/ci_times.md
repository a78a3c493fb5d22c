# CI times

CI must end within 60 minutes on whatever machine runs it, so each step of `.ci/run` prints its time. The figures below come from `bash .ci/run` at 8d6364a on a clean clone with an empty HOME, on this 8-core machine.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 7 |
| venv from requirements.txt | 115 |
| layouts, LEF, relaxed deck and contact report | 14 |
| characterisation, 3 cells by 3 corners, 8 sessions at once | 338 |
| pytest, including the two fault copies and the second simulations | 130 |
| `signoff run signoff/dipsel.toml`, with the lost_contact fault | 62 |
| `signoff run signoff/kitref.toml` | 14 |
| total | 680 |

## Characterisation

Each session is one cell at one corner, with about 200 transients. In the same run they took these times, while eight ran at once.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| dipsel__plat_1 | 117 s | 142 s | 106 s |
| sky130_fd_sc_hd__dlxtp_1 | 144 s | 172 s | 151 s |
| sky130_fd_sc_hd__dfxtp_1 | 262 s | 330 s | 234 s |

That is 27.6 core-minutes for the nine sessions, or 1.8 to 5.5 core-minutes a session, against the 1.5 of the plan's budget. The flip-flop takes longest, because it has 24 devices against 14 in plat_1 and each of its constraint tests first stores a value through a clock edge of its own, so its transients are longer. Most of the time goes into the 110 or so transients of the setup and hold searches (9 grid points, 2 ends and 10 bisection steps each), because every transient steps at 5 ps or less through its quiet stretches as well as its edges.

## Two cores

`taskset -c 0,1 bash .ci/run` at 96060ab, on a clean clone with an empty HOME, passed in 1259 s. Characterisation took 893 s with two sessions at once, pytest 129 s, the signoff runs of dipsel and kitref 76 s and 17 s, and the venv 126 s. The sessions took 119 to 151 s for plat_1, 126 to 203 s for dlxtp_1 and 207 to 351 s for dfxtp_1.

## With the layout gate

`bash .ci/run` at 346fa51, on a clean clone with an empty HOME on this 8-core machine, passed in 620 s. The layout gate (`make check`) now runs inside `make test`, and the dipsel signoff run plants both layout faults.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 3 |
| venv from requirements.txt | 116 |
| layouts and LEF | 7 |
| characterisation, 3 cells by 3 corners, 8 sessions at once | 325 |
| pytest | 104 |
| `make check`, relaxed deck and contact check | about 8 |
| `signoff run signoff/dipsel.toml`, with the lost_contact and tight_spacing faults | 45 |
| `signoff run signoff/kitref.toml` | 12 |
| total | 620 |

The sessions took 111 to 128 s for plat_1, 142 to 175 s for dlxtp_1 and 239 to 318 s for dfxtp_1, 27.6 core-minutes in all. The 2-core figure above was not repeated for this commit.

## With pgen_1

`bash .ci/run` at 93bc7d7, on a clean clone with an empty HOME on this 8-core machine, passed in 774 s, 154 s more than at 346fa51.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 3 |
| venv from requirements.txt | 97 |
| layouts and LEF | 6 |
| characterisation, 4 cells by 3 corners, 8 sessions at once | 353 |
| pytest, with the pulse bench and its second simulations | 170 |
| `signoff run signoff/dipsel.toml`, with the pulse bench at three corners | 116 |
| `signoff run signoff/kitref.toml` | 15 |
| total | 774 |

The three pgen_1 sessions took 175, 184 and 187 s, 9.1 core-minutes, most of it in the minimum CLK phase searches at the rated load. All twelve sessions came to 32.9 core-minutes. The 2-core run was not repeated.

## With the stronger layout checks

`bash .ci/run` at c4c8d27, on a clean clone with an empty HOME on this 8-core machine, passed in 811 s. The generator now runs the contact check on each cell to add second cuts, pytest gained the layout cases of tests/cases/ and the frame test of the built cells, and the layout gate still runs inside `make test`.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 5 |
| venv from requirements.txt | 106 |
| layouts and LEF | 9 |
| characterisation, 4 cells by 3 corners, 8 sessions at once | 348 |
| pytest | 227 |
| `signoff run signoff/dipsel.toml`, with both layout faults | 93 |
| `signoff run signoff/kitref.toml` | 11 |
| total | 811 |

Against the 774 s at 93bc7d7 above, pytest took 57 s more and the dipsel signoff run 23 s less. The 2-core run was not repeated.

## With dplat_1 and the strike bench

`bash .ci/run` at 77e8ce8, on a clean clone with an empty HOME on this 8-core machine, passed in 1310 s, 499 s more than at c4c8d27.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 4 |
| venv from requirements.txt | 116 |
| layouts and LEF | 22 |
| characterisation, 5 cells by 3 corners, 8 sessions at once | 455 |
| pytest, with the strike tests | 299 |
| `signoff run signoff/dipsel.toml`, with the strike bench at three corners and the cut_cross_coupling fault | 376 |
| `signoff run signoff/kitref.toml` | 16 |
| total | 1310 |

The fifteen sessions came to 46.5 core-minutes, of which dplat_1's three took 148 to 173 s, 7.9 core-minutes. The strike bench ran 31 decks a corner, each one ngspice process. Summed over the decks, from each deck's start to the end of its output, its three corners took 20.3 minutes and its three corners under the cut_cross_coupling fault 12.9 minutes. Nine to twelve ngspice processes shared the eight cores then, so these sums hold waiting time as well. On a quiet machine one corner took 3.2 core-minutes (a run of the bench outside CI, on the CDL before the layout was drawn). The strike decks at 47bbd29 have a 2 ns holding phase and a 4 ps step ceiling, which took 52 s at ss against 91 s for these decks in runs outside CI with four at once. In `signoff run signoff/dipsel.toml` at 47bbd29, which took 237 s against 376 s, the same sums came to 11.8 minutes for the three corners and 6.5 minutes under the fault. The 2-core run was not repeated. By the session times above, characterisation alone would take about 23 minutes on two cores.

## With the separation check and the write margin

`bash .ci/run` at b6c92ed, on a clean clone with an empty HOME on this 8-core machine, passed in 1480 s, 170 s more than at 77e8ce8.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 5 |
| venv from requirements.txt | 135 |
| layouts and LEF | 23 |
| characterisation, 5 cells by 3 corners, 8 sessions at once | 515 |
| pytest, with the separation and write-margin tests | 370 |
| `signoff run signoff/dipsel.toml`, with five faults | 393 |
| `signoff run signoff/kitref.toml` | 17 |
| total | 1480 |

The write search adds 14 transients of four small latches to each corner of the pulse bench, in one libngspice session. The pulse bench took about 70 s at tt and ff and 90 s at ss in runs outside CI with one ngspice job each, and the short_chain fault adds one more run of it at three corners. tests/test_pulse_margin.py repeats the search at ss and runs its second deck twice. The 2-core run was not repeated.

## With the bank bench and dplat_1's write drivers

`bash .ci/run` at 2fbbb7f, on a clean clone with an empty HOME on this 8-core machine, passed in 1166 s, 314 s less than at b6c92ed.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 4 |
| venv from requirements.txt | 77 |
| layouts and LEF, with the four kit cells of the bank bench extracted | 18 |
| characterisation, 5 cells by 3 corners, 8 sessions at once | 330 |
| pytest, with the bank bench tests | 360 |
| `signoff run signoff/dipsel.toml`, with the bank bench at three corners and five faults | 350 |
| `signoff run signoff/kitref.toml` | 12 |
| total | 1166 |

dplat_1's three sessions took 121 to 158 s with 202 transients each, and pgen_1's 193 to 220 s. The fifteen sessions came to 35.7 core-minutes. The bank bench is one transient a corner. Characterisation took 185 s less than at b6c92ed with the same fifteen sessions and the venv 58 s less, which this change does not explain, and the load of the machine during either run was not recorded. The 2-core run was not repeated.
