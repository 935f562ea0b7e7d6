# PIPLA

PIPLA is a library of layout primitives for SKY130, written as Magic Tcl generators. A duty-cycled switched-capacitor programmable gain amplifier (PGA) and a 16x16 via-programmed NOR ROM that holds its control words will later be built from it. Every circuit runs from 1.5 V and uses only nfet_01v8_lvt and pfet_01v8_lvt with L of at least 0.35 um, and cap_mim_m3_1 capacitors. The one exception is the bias start-up of the PGA, which may also use nfet_03v3_nvt.

Six generators are done so far (mos, guard_ring, switch, mim_array, pair and mirror), together with PIPLA's own structure check of rings and dummies. doc/primitives.md describes them. For the PGA, the device data of the two lvt transistors (doc/devices.md) and the hand analysis of its op-amp (doc/hand_analysis.md) are done, and doc/pga.md gives the sizing that they propose. The PGA exists as xschem schematics with its bias generator, and its control and phase generator exist as cells of their own that the top cell does not use yet. Its loop, bias, standby, control and phases benches run in sign-off. It has no layout yet, and the ROM is not built yet.

## What you need

A fresh machine needs the following:

- Magic 8.3
- netgen
- KLayout, with its Python module (klayout) importable by $PYTHON_EXE, which is python3 when it is not set
- ngspice 45
- xschem
- tclsh with tcllib
- GNU make
- the SKY130 PDK under $PDK_ROOT (/opt/pdk when it is not set)
- the `signoff` command

The project needs `signoff` for its sign-off. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending. It exits with status 0, so `make test` does not fail on it. At the commit that holds this README, `signoff run signoff/prims.toml` ends in SIGNOFF PASS.

## Building and testing

You need exactly two commands, run from the top of the checkout:

```
make
make test
```

`make` builds all layouts into build/gds, one Magic run a cell, and writes the schematics and bench decks from source. It also runs analysis/devices.tcl, which characterises the lvt transistors with ngspice into analysis/devices.txt and doc/devices.md, and analysis/hand.tcl, which works the PGA's op-amp from analysis/pga.params and those figures into doc/hand_analysis.md. Beside each layout it writes build/gds/CELL.json, which states what the generator promises about rings and dummies. It also renders six of the layouts into doc/pictures with doc/render.py. The seventh picture there, doc/pictures/wake.png, is a timing diagram of the wake sequence that doc/wake_diagram.tcl draws from a run of the control cells. Neither `make` nor CI runs that script, and it needs gnuplot, which you install yourself (Debian's gnuplot-nox) before you run `tclsh doc/wake_diagram.tcl`. When a cell fails, its `build:` lines are printed and its full log is in build/logs.

`make test` runs `make` first and then PIPLA's own tests, which report each case as it runs and end with a line `N passed, N failed`. A case listed as a miss is printed at the end and does not fail the run. Next it runs the structure check on every built cell (`make structure`) with $PYTHON_EXE, which must be a Python that has the klayout module. If a test or the structure check fails, `make test` stops there. Otherwise it runs `signoff run` on every configuration in signoff/, whole, and then prints signoff/pending. Last, it compares four kinds of sign-off's figures at tt with hand calculations: the loop bench's phase margin at codes 1 and 5 and its open-loop gain at code 0 (tests/loop_vs_hand.tcl), the bias bench's master current at trim 8 (tests/bias_vs_hand.tcl) and its spread over 30 samples (tests/bias_spread_vs_hand.tcl, against the hand terms of analysis/bias_spread.tcl), and the phase generator's non-overlap gaps (tests/phases_vs_hand.tcl). Each run leaves its report in build/signoff/NAME/report.json.

CI runs .ci/run. It installs with apt what the machine lacks (netgen comes from the package netgen-lvs), makes a ~/.xschem folder, builds with `make`, and calls `make test`. It does not install `signoff`, and it stops with a message when that command, tcllib or $PDK_ROOT/sky130A is missing. It also stops when $PYTHON_EXE (python3 when it is not set) cannot import klayout, when ngspice is not version 45, or when Magic is not 8.3.

## Crossings

The four crossings of the operating range (ss_cold, ff_hot_low, ss_low_rc and ff_high_rc) live in signoff/crossings/prims.toml for the primitive library and in signoff/crossings/pga.toml for the PGA. Each includes its block's configuration. They are not part of `make test`. You run them one bench at a time with `signoff sim`, for example `signoff sim signoff/crossings/prims.toml mim` or `signoff sim signoff/crossings/pga.toml bias --corner ss_cold --schematic --samples 30`.

## Folders

| Folder | Contents |
|---|---|
| tech | Rule values, layer names and device names of the kit |
| analysis | Device characterisation, the hand analysis of the PGA with its parameter file, the hand spread of the bias reference from the kit's mismatch coefficients (analysis/bias_spread.tcl), the study of the output common mode in mismatch (analysis/cm_spread.tcl) and the CMFB preset run of the top cell (analysis/preset.tcl), both run apart from `make` |
| prims | Generators, parameter sets, parameter checks, and the build and netlist scripts |
| prims/spice | Schematics of the parameter sets, written by prims/netlist.tcl |
| pga | PGA schematic generator (pga/netlist.tcl with pga/schematic.tcl), the xschem schematics and symbols it writes into pga/xschem, and the netlists that xschem writes from them into pga/spice |
| benches | Bench decks, written by benches/write.tcl, the length-of-diffusion bench of the pairs and mirrors (benches/lod.py), and the PGA's loop, bias, standby, control and phases benches (benches/loop.sch, bias.sch, standby.sch, control.sch and phases.sch, written by pga/netlist.tcl and netlisted by xschem into .sp decks), with the post script benches/bias_range.tcl |
| rules | PIPLA's own structure check of rings and dummies |
| signoff | Sign-off configurations, the specification's limits and the pending list |
| tests | PIPLA's own tests and their runner |
| tests/cases | Test inputs that the project writes itself |
| tests/faults | Planted faults, one deliberate-bug patch each, that sign-off applies to a copy: the structure-check faults of the primitives, and the PGA's faults of the specification and of PIPLA's own rows (Cc unit, gm2 mirror, bias start-up, synchronizer set, parity re-read). cmfb_preset_left_out.patch is no fault entry: analysis/preset.tcl applies it to show the preset at work |
| doc | User guides, results, the CI budget and the design review table |
| doc/pictures | Layout pictures, rendered by doc/render.py, and the wake timing diagram, drawn by doc/wake_diagram.tcl |

The generated files (prims/spice/*.spice, pga/xschem/*, pga/spice/*.spice, benches/*.sch, benches/*.sp, doc/pictures/*.png, analysis/devices.txt, doc/devices.md, doc/hand_analysis.md and analysis/bias_range.txt) are committed beside the scripts that write them, so you commit them together with the change that made them. Each picture carries a PNG comment that says it is generated. GDS, sidecars and extraction output stay in build/ and are never committed.
