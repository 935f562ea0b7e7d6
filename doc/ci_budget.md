# CI budget

CI must finish within 60 minutes on the machine that runs it, which has 8 cores now and may have 2. The budget is the serial time (build, DRC, LVS, extraction, fault copies) plus the simulated runs times their measured time, divided by the cores, with 25% slack. Every ngspice run uses one thread, so the simulated part scales with the cores.

## Measured

The figures below come from two runs on clean clones of commit 1eeab7e, made on 2026-12-23 on this project's 8-core machine. The first run used all 8 cores. The second was held to 2 cores with `taskset -c 0,1`. The per-check times are those in build/signoff/prims/report.json. signoff runs its checks side by side, so they overlap and do not add up to the whole.

| Step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `make all` (13 layouts in Magic, schematics, bench decks) | 1.2 | not timed |
| PIPLA's own tests (79 cases) | 13.5 | not timed |
| `signoff run signoff/prims.toml`, whole | 8.6 | 11.0 |
| drc check (KLayout deck and Magic full rules, 13 cells) | 8.3 | 9.7 |
| lvs check | 1.6 | 6.6 |
| pex check | 1.6 | 6.6 |
| spec check (mim and switch benches at tt, ss and ff) | 2.0 | 8.3 |
| `bash .ci/run`, whole, with an empty HOME | 29 | 33 |

The crossings of signoff/crossings/prims.toml are run outside CI with `signoff sim`, so they are not part of this budget.

## Still to be measured

The prims configuration will grow by the pair and mirror cells, their benches and 30 mismatch samples of the pair, which the plan puts at about 10 core-minutes. The PGA and ROM configurations do not exist yet. Their benches will be timed on the extracted netlists as soon as those exist, and their rows added here. Until then the PGA estimate of 100 to 130 core-minutes stands unmeasured, and the item is held on signoff/pending as unbuilt:ci_budget_pga.
