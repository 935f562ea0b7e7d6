# CI budget

CI must finish within 60 minutes on the machine that runs it, which has 8 cores now and may have 2. The budget is the serial time (build, DRC, LVS, extraction, fault copies) plus the simulated runs times their measured time, divided by the cores, with 25% slack. Every ngspice run uses one thread, so the simulated part scales with the cores.

## Measured

The figures below come from two runs of `bash .ci/run`, with an empty HOME, on clean clones of commit ec2e9aa with a copy of the shared folder beside them, made on 2026-12-23 on this project's 8-core machine. The first run used all 8 cores. The second was held to 2 cores with `taskset -c 0,1`. The per-check times are those in build/signoff/prims/report.json. signoff runs its checks side by side, so they overlap and do not add up to the whole.

| Step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc check (KLayout deck and Magic full rules, 19 cells) | 7.1 | 14.9 |
| lvs check | 2.5 | 12.5 |
| pex check (pair and mirror cells with wire resistance) | 3.4 | 13.3 |
| spec check (mim, switch, pair and mirror benches at tt, ss and ff, and 30 mismatch samples of the pair bench) | 7.9 | 26.8 |
| faults check (5 planted faults, each a copy, `make all` and `make structure`) | 15.3 | 39.1 |
| `bash .ci/run`, whole (build, 125 own tests, structure check, sign-off) | 53 | 95 |

A run of `bash .ci/run` on a clean clone of commit 9b56454, made on 2026-12-24 with 8 cores, took 39 s in all and ran 232 own tests. The device characterisation (analysis/devices.tcl, eleven ngspice decks, three at a time) takes about 1.5 s and the hand analysis (analysis/hand.tcl) about 13 s on one core, measured alone on the same day. `make` runs them only when their sources are newer than their outputs, which a fresh clone does not guarantee either way, so a run may or may not include them. The hand-analysis tests take about 3 s.

An earlier pair of runs on commit 1eeab7e, before the pair and mirror generators existed, took 29 s on 8 cores and 33 s on 2 cores for the whole of .ci/run.

The crossings of signoff/crossings/prims.toml are run outside CI with `signoff sim`, so they are not part of this budget.

The faults check of signoff/prims.toml now holds nine planted faults, and its spec check runs the lod bench at tt, ss and ff beside the others. The whole `signoff run signoff/prims.toml` took 63 s on 8 cores on 2026-12-24 (spec check 10 s, faults 52 s), on the working tree that became the commit adding the lod bench.

## PGA on the schematic

The loop bench was timed on one core on 2026-12-24 with `signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0`: 25 s for all six codes, at commit df083a8. At that time each operating point at ss and ff needed gmin stepping, which made those runs several times longer. The whole `signoff run signoff/pga.toml` of the same commit took 258 s for the spec check (3 corners and 30 samples of the loop bench) and 93 s for the two faults on 8 cores, while tests/test_pga.tcl ran beside it. One transient of tests/test_pga.tcl (3 us of the top cell, about 600 devices) takes about 75 s on one core, and the test runs three of them with four operating points.

A run of `bash .ci/run` on a clean clone of commit 6076674, made on 2026-12-24 with 8 cores and an empty HOME, took 510 s in all (28 minutes of CPU time): 237 own tests, among them tests/test_pga.tcl, the structure check, `signoff run signoff/pga.toml` (spec check 222 s, faults 98 s, ending in SIGNOFF OPEN), `signoff run signoff/prims.toml` (SIGNOFF PASS) and tests/loop_vs_hand.tcl. Its CPU time over 2 cores, with 25% slack, comes to about 18 minutes, inside the 60 minutes. That run was not repeated on 2 cores.

With the netlists that xschem writes, whose transistors carry junction areas, one loop run at tt (`signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0`) took 36 s on one core, and the whole `signoff run signoff/pga.toml` took 456 s on 8 cores (32 minutes of CPU time), or 862 s (63 minutes of CPU time) once the bias and standby benches were added, both on 2026-12-24 on the working tree that became the commit adding this paragraph. analysis/cm_spread.tcl (150 operating points, three at a time) takes about 2.6 minutes and runs outside CI.

The bias bench took 9 s at tt and the standby bench 3 s, each on one core with `signoff sim signoff/pga.toml BENCH --corner tt --schematic --samples 0` on 2026-12-24, on the working tree that became the commit adding the bias generator. The hand analysis now also finds the bias-current range against the specification and takes about 24 s.

A run of `bash .ci/run` on a clean clone of commit 6a1e127, made on 2026-12-24 with 8 cores and an empty HOME, took 1459 s in all (72 minutes of CPU time): 430 own tests, the structure check, `signoff run signoff/pga.toml` (spec check 613 s, faults 434 s, ending in SIGNOFF OPEN), `signoff run signoff/prims.toml` (SIGNOFF PASS) and the comparisons with the hand analysis. Its CPU time over 2 cores, with 25% slack, comes to about 45 minutes, inside the 60 minutes but with little room left for the step, noise and wake benches. That run was not repeated on 2 cores.

The control bench took 42 s at tt and the phases bench 5 s, each alone on one core with `signoff sim signoff/pga.toml BENCH --corner tt --schematic --samples 0` on 2026-12-24, on the working tree that became commit 36032bd. Run three or eight at a time on this machine, a control run took 63 to 120 s (the corner and 30-sample runs of 2026-12-24 on the working tree that became commit 98145ab), so CPU times measured with all cores busy run high. doc/wake_diagram.tcl, which draws the wake picture, took 75 s on one core in its run of the same day and runs outside CI.

The loop bench's starting guesses were brought to the present tt point on 2026-12-24 (doc/pga.md, Loop bench). Before, one loop run at ss took 431 s on one core, beside one other run, because every operating point needed true gmin stepping; after, runs at tt, ss and ff took 61, 62 and 126 s, the three run at once.

A run of `bash .ci/run` on a clean clone of commit 98145ab, before those guesses, made on 2026-12-24 with 8 cores and an empty HOME, took 2235 s in all (spec check 881 s, faults 795 s against 434 s before the two control faults). Some of this session's own simulations ran beside it for part of that time.

A run of `bash .ci/run` on a clean clone of commit 4c51292, with the guesses, made on 2026-12-24 with 8 cores and an empty HOME, took 1289 s in all, with 98 minutes of user and 2.4 minutes of system CPU time (read by /usr/bin/time): 485 own tests, the structure check, `signoff run signoff/pga.toml` (spec check 620 s, faults 254 s, ending in SIGNOFF OPEN), `signoff run signoff/prims.toml` (SIGNOFF PASS) and the comparisons with the hand analysis (48 cases). Its CPU time over 2 cores, with 25% slack, comes to about 63 minutes, over the 60 minutes, though that CPU time was measured with all eight cores busy.

A run of `bash .ci/run` on a clean clone of commit 49193b0 (the merge of the same tree into main), held to 2 cores with `taskset -c 0,1`, made on 2026-12-24 with an empty HOME, took 3207 s in all (53.4 minutes), with 96 minutes of user and 2.1 minutes of system CPU time: the same tests and checks, with the spec check of signoff/pga.toml taking 2325 s and its faults check 396 s, ending in SIGNOFF OPEN, and signoff/prims.toml in SIGNOFF PASS. On 2 cores CI therefore finishes inside the 60 minutes, but without the 25% slack that this budget asks for: the next PGA bench must save time elsewhere or be shortened before it joins CI.

A run of `bash .ci/run` on a clean clone of commit ef22757, made on 2026-12-24 with 8 cores and an empty HOME while this project's own simulations shared the machine, took 1279 s in all and ended with status 0. Its CPU time was not read.

A run of `bash .ci/run` on a clean clone of commit b192bcf (the resized bias reference, its rows at ff and the output common-mode rows), made on 2026-12-25 with 8 cores and an empty HOME, took 971 s in all, with 80 minutes of user and 2.0 minutes of system CPU time (read by /usr/bin/time): 521 own tests, the structure check, `signoff run signoff/pga.toml` (spec check 530 s, faults 171 s) and `signoff run signoff/prims.toml` (SIGNOFF PASS). It ended with status 2, because the bias start-up fault was not yet listed as pending once the start-up at ff missed its row, so the comparisons with the hand analysis did not run in it. They were run afterwards on that run's build with `tclsh tests/run.tcl` and the four comparison files (64 cases, all passed). Its 82 minutes of CPU time are inside the budget of 170 minutes. Over 2 cores with 25% slack they come to about 51 minutes, an estimate that was not checked by a run on 2 cores. One bias run at tt took 6.5 s on one core (`taskset -c 7 signoff sim signoff/pga.toml bias --corner tt --schematic --samples 0`, same day, with CI running on the other cores), so the 30 samples at ff that the new rows add cost about 3 minutes of CPU.

A run of `bash .ci/run` on a clean clone of commit 1d3ab87, which lists that fault, made on 2026-12-25 with 8 cores and an empty HOME while another project simulation shared the machine, took 1371 s in all, with 95 minutes of user CPU time (read by /usr/bin/time), and ended with status 0: `signoff run signoff/pga.toml` ended in SIGNOFF OPEN (spec check 815 s, faults 195 s), signoff/prims.toml in SIGNOFF PASS, and the comparisons with the hand analysis passed (64 cases).

With the control, the phase generator and the ROM stand-in joined into the top cell, the loop bench leaves them out and drives their nets from sources. One loop run at tt then took 28.5 s on one core, against 39.9 s for the bench of commit e81928c, which held the stand-in logic; that is 0.79 times the earlier figure, inside the 1.2 times that the change was allowed. Both ran as `taskset -c 3 /usr/bin/time signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0` on 2026-12-25 while other runs shared the machine, the new one on the working tree that became commit 0debfd3. At ff the two decks took 142 s and 129 s with ngspice alone on one core each. After the start-up change of the bias reference and the decoder's fourfold drivers, the run at tt took 46.5 s, against 45.8 s for the deck of e81928c run beside it with ngspice on another core, 1.02 times as long (2026-12-25, on the working tree that became commit d05432b); the machine ran both decks about a seventh slower than in the morning, when the deck of 0debfd3 took 28.5 s and, run again beside the others, 32.5 s. doc/pga.md (Loop bench) compares their figures.

The control bench runs on KLU (`.option klu`). A first trial on commit e81928c, with tt, ss and ff side by side on cores 4, 5 and 6 (`signoff sim signoff/pga.toml control --corner CORNER --schematic --samples 0 --out FOLDER`, each solver twice, then the six decks with ngspice alone, each corner's two solvers side by side), gave the same logical figures and counts with both solvers and KLU about a quarter faster side by side. It moved one time by 0.354 ns: RUN after the release 99.9 ns after a falling CLK edge at ff, a case that then gave wake_sequence_ok = 0 with both solvers (RUN rose 50 ns early, during the preset). With the gates of the joined top cell, whose pfets are 0.5 um long, that case gives a whole sequence, and a second trial on the working tree that became the commit adding KLU compared all 102 printed figures of each corner, including the RUN times of the progress lines:

| Corner | Default solver (s) | KLU (s) | Largest difference of a time | Largest difference of a level | Rows met, default and KLU |
|---|---|---|---|---|---|
| tt | 64.9 | 39.2 | 0.104 ns (RUN after the release 0.1 ns after a falling edge, 401.703 and 401.807 ns) | 0.004 mV | 8 and 8 |
| ss | 53.6 | 35.1 | 0.003 ns | 0.004 mV | 8 and 8 |
| ff | 58.7 | 94.0 | 0.004 ns | 0.011 mV | 8 and 8 |

These runs shared cores with other runs (the ff run with KLU shared a core for its first seconds), so the times are rough. Every logical figure and count is the same with both solvers. The two differences over 0.01 ns are both RUN times of a release within 0.1 ns of a falling CLK edge, where the synchronizer's first flip-flop takes its input at the edge and its resolution time follows the time steps. tests/test_solver.tcl checks that the control deck asks for KLU and the loop deck does not.

A run of `bash .ci/run` on a clean clone of commit ddd0882 (the control, phase generator and ROM stand-in in the top cell, the loop bench without them, KLU in the control deck and the new bias start-up), made on 2026-12-25 with 8 cores and an empty HOME, took 1203 s in all, with 78.2 minutes of user and 2.1 minutes of system CPU time (read by /usr/bin/time), and ended with status 0: 555 own tests, the structure check, `signoff run signoff/pga.toml` ending in SIGNOFF OPEN (spec check 482 s, faults 206 s), signoff/prims.toml in SIGNOFF PASS, and the comparisons with the hand analysis. Its 80 minutes of CPU time are inside the budget of 170 minutes. tests/test_pga.tcl, whose transients now hold the phase generator, took 339 s of it on one core (`tclsh tests/run.tcl tests/test_pga.tcl`, same day).

The same commit, run from a clean clone with `taskset -c 0,1 bash .ci/run` on 2026-12-25 with an empty HOME and nothing else of this project on those cores, took 2403 s (40.0 minutes) with 68.6 minutes of user and 1.7 minutes of system CPU time, and ended with status 0 (spec check 1549 s, faults 198 s). That is inside the 60 minutes, and with the 25% slack it comes to 50 minutes, so no CI time stands on signoff/pending. The 8-core run spent more CPU time on the same work (80 against 70 minutes); the cause was not measured.

These are schematic runs. The loop bench has not run on an extracted netlist, because no PGA cell has a layout yet.

## Still to be measured

The ROM configuration does not exist yet, and the PGA has no extracted netlist. Their benches will be timed on the extracted netlists as soon as those exist, and their rows added here. Until then the item is held on signoff/pending as unbuilt:ci_budget_pga. The plan estimated 100 to 130 core-minutes for all PGA benches, which on 2 cores would take 50 to 65 minutes, so each new bench must be timed early and shortened where it does not fit.

With the Cc switches of commit 22885db and the loop bench's guesses at the point of ss, 1.425 V and -40 C, one loop run at tt took 167 s on one core, against 147 s for the bench of commit d8c0ac8 run at the same time on another core (`taskset -c N /usr/bin/time signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0`, 2026-12-25, on the working tree of commit ac4ecfa and a clone of d8c0ac8, with two other ngspice runs on the machine), 1.14 times as long. This machine ran the deck of d8c0ac8 about three times slower than the 46.5 s above. No operating point of that bench needs gmin stepping at tt, ss, ff or the four crossings any more.

A run of `bash .ci/run` on a clean clone of commit c66ed2e, made on 2026-12-25 with 8 cores and an empty HOME, took 4016 s in all (67 minutes), with 281 minutes of user and 3.8 minutes of system CPU time (read by /usr/bin/time -v), and ended with status 0: 568 own tests with three listed misses, `signoff run signoff/pga.toml` in SIGNOFF OPEN (spec check 1755 s, faults 516 s), signoff/prims.toml in SIGNOFF PASS, and the comparisons with the hand analysis (64 cases, one listed miss). That is over the 60 minutes and the 170 minutes of CPU, on a machine that ran the loop bench three times slower than the figures above; it stands on signoff/pending (unbuilt:ci_budget_pga). It was not repeated on 2 cores.
