# Primitive generators

The PIPLA primitives are drawn by Tcl generators that Magic runs in batch mode. Each generator takes one parameter set from prims/sets.txt and draws one cell, and prims/netlist.tcl writes the cell's schematic from the same parameters, never from the layout. The generators read their rule values, layer names and device names from tech/sky130.tcl and snap each coordinate to the 0.005 um grid. The schematic has one instance for each finger, unit and dummy, and no m= multiplier. `make` builds all sets, as README.md describes.

## mos

mos draws a multi-finger transistor. Its diffusion runs horizontally and its gates are vertical, so neighbouring fingers share their source and drain stripes. The real fingers start with a source stripe on the left. An even finger count also ends with a source, while an odd count ends with a drain. The drains are joined on metal2 by a strap across the middle of the diffusion, and the sources run down on metal1 to a source bus below the diffusion. The gates are contacted above the diffusion and joined on local interconnect and metal1.

The dummies parameter places up to two dummy gates of the same length at each end. They are contacted below the diffusion and tied to the source through a local interconnect strip. With an odd finger count the right-hand dummy sits between a drain and a source, and the schematic connects it the same way. Every mos cell has a body tap strip with a metal1 strap under the source bus. A pfet and its tap are enclosed in an n-well.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| type | Device, nfet_01v8_lvt or pfet_01v8_lvt | | nfet or pfet |
| w | Width of each finger | um | 0.42 or more |
| l | Gate length | um | 0.35 or more |
| nf | Number of fingers | | 1 to 64 |
| dummies | Dummy gates at each end | | 0 to 2 |

| Port | Layer | Description |
|---|---|---|
| D | metal2 | Drains |
| G | metal1 | Gates |
| S | metal1 | Source bus, also the dummy gates |
| B | metal1 | Body tap strip |

| Cell | type | w | l | nf | dummies |
|---|---|---|---|---|---|
| mos_n1x035f4 | nfet | 1.0 | 0.35 | 4 | 1 |
| mos_p2x05f3 | pfet | 2.0 | 0.5 | 3 | 1 |
| mos_n042x1f2 | nfet | 0.42 | 1.0 | 2 | 0 |
| mos_p1x05f2d2 | pfet | 1.0 | 0.5 | 2 | 2 |

## guard_ring

guard_ring draws a closed tap ring around an inner box. A p ring is p+ tap in the substrate. An n ring is n+ tap, and an n-well covers the ring and everything inside it. Each side of the ring carries tap, local interconnect and metal1, with tap contacts and metal1 contacts on the given pitch, centred along the side. The left and right sides keep their contacts clear of the corners, which the top and bottom sides already contact.

The ring centres a mos device inside the box. The device is drawn without its tap strip, so the ring is its body contact. The box must leave at least 0.3 um between the device and the ring on each side.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| type | Ring type, p+ tap in the substrate or n+ tap in an n-well | | p or n |
| box | Width and height of the inner box | um | two positive numbers on the grid, wide and high enough for the device |
| width | Width of the ring | um | 0.34 or more |
| pitch | Contact pitch along each side | um | 0.36 or more |
| device | Transistor centred in the box, given as the mos parameters type, w, l, nf and dummies | | as for mos, an nfet in a p ring and a pfet in an n ring |

| Port | Layer | Description |
|---|---|---|
| D | metal2 | Drains of the device |
| G | metal1 | Gates of the device |
| S | metal1 | Source bus of the device |
| B | metal1 | Ring, labelled on its bottom side |

| Cell | type | box (um) | width | pitch | device |
|---|---|---|---|---|---|
| guard_ring_p1 | p | 4.0 by 3.5 | 0.34 | 0.5 | nfet, w 1.0, l 0.35, nf 2, dummies 1 |
| guard_ring_n1 | n | 4.5 by 4.5 | 0.34 | 0.5 | pfet, w 2.0, l 0.35, nf 2, dummies 1 |
| guard_ring_p2 | p | 6.0 by 4.0 | 0.5 | 0.72 | nfet, w 2.0, l 0.5, nf 4, dummies 1 |

## switch

switch draws a CMOS transmission gate. The nfet is placed in a p+ ring, and the pfet is placed to its right in an n+ ring with its n-well. Both devices have nf fingers of length l and no dummies. Each ring is 0.34 um wide with contacts on a 0.5 um pitch. The drains of both devices are joined on metal2 by a strap through the gap between the rings, which is A. The sources are joined on metal2 below the diffusions, through a via at the inner end of each source bus, which is B.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| wn | Width of each nfet finger | um | 0.42 or more |
| wp | Width of each pfet finger | um | 0.42 or more |
| l | Gate length of both devices | um | 0.35 or more |
| nf | Fingers of each device | | 1 to 64 |

| Port | Layer | Description |
|---|---|---|
| A | metal2 | Signal terminal at the joined drains |
| B | metal2 | Signal terminal at the joined sources |
| EN | metal1 | nfet gate, high to close the switch |
| ENB | metal1 | pfet gate, low to close the switch |
| VDD | metal1 | n ring, the pfet body |
| VSS | metal1 | p ring, the nfet body |

| Cell | wn | wp | l | nf |
|---|---|---|---|---|
| switch_n1p2 | 1.0 | 2.0 | 0.35 | 2 |
| switch_n2p4 | 2.0 | 4.0 | 0.35 | 4 |
| switch_n05p1 | 0.5 | 1.0 | 0.35 | 1 |

## mim_array

mim_array draws a common-centroid array of square cap_mim_m3_1 units on rows by cols sites. The units are split into groups, which share one top plate (TOP) and each has a separate bottom plate (C0, C1 and so on).

The sites are paired so that the two sites of a pair mirror each other through the array centre. The pairs are handed out from the centre outwards, and each goes to the group with the largest share of its units still to place. A group of even size therefore has its centroid on the array centre. Groups of odd size are taken two at a time, and each two split one pair near the centre between them, so the centroid of an odd group lies slightly off the centre. When rows and cols are both odd, the centre site goes to the first group of odd size.

A ring of dummy units surrounds the array, so the cell holds rows + 2 by cols + 2 units. Each dummy has its top plate tied to its bottom plate through a pad outside the array, and all dummies are tied to VSS.

The bottom plate of each unit is metal3, and its top plate is contacted to metal4. The top plates of each row are joined by a metal4 strip that runs to a spine over the rightmost channel, and the spine continues above the array, where TOP is labelled. Each bottom plate is taken down through via2 and via1 to metal1, which runs into the channel on its left and meets a metal2 track of its group there. The tracks run down the channels to below the array, where each group is collected on a metal1 bus. The C pins are at the left ends of the buses. A metal3 shield tied to VSS covers each channel over its full height, so the metal4 of the top plates crosses the tracks only above the shield.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| unit | Side of each square unit (W = L) | um | 3.0 to 30.0 |
| groups | Number of units in each group, in port order | | positive whole numbers that add up to rows times cols |
| rows | Rows of active units | | 1 to 32 |
| cols | Columns of active units | | 1 to 32 |

| Port | Layer | Description |
|---|---|---|
| TOP | metal4 | Common top plate, at the top of the spine |
| C0, C1, ... | metal1 | Bottom plate of each group, numbered from 0 in the order of groups |
| VSS | metal3 | Dummy units and shields |

mim_array_pga has the group sizes of one side of the PGA's sampling array, and mim_array_cc those of its Cc array.

| Cell | unit | groups | rows | cols |
|---|---|---|---|---|
| mim_array_pga | 6.92 | 1 1 2 4 8 16 | 4 | 8 |
| mim_array_cc | 4.85 | 3 2 3 4 4 | 4 | 4 |
| mim_array_q4 | 3.0 | 2 2 | 2 | 2 |

## pair

pair draws a differential pair of two matched devices, A and B, in common centroid. Each active row is a run of slots, and each slot holds two fingers round a shared drain with a source on either side. Neighbouring slots share a source. nf counts the fingers of each device, and the pair therefore has nf slots, half of them for each device, spread evenly over its active rows.

The slots are placed so that both devices keep a common centroid and see the ends of every row alike, because the kit's length-of-diffusion stress model changes a finger's current with its distance to the ends of its diffusion. In one row, the k-th slot from the left and the k-th slot from the right always hold different devices, so each device holds one end of the row and one of its end source regions. Such a row is centred only with 8, 12, 16 or more slots, so the generator refuses one row of fewer than 8. Eight slots read A B B A B A A B. In a pair of two rows the lower row takes the same pattern and the upper row swaps the devices, so every column holds both. A two-row pair of four slots reads A B over B A.

Every active row has a dummy gate at each end. The dummy gate and the source and drain region outside it are tied on local interconnect to the ring. The gates of each device are contacted above the diffusion and joined on a metal2 bus above the row (GA and GB). The sources and drains run down on metal1 to three metal2 buses below the row (S, DA and DB). A dummy row lies below the active rows and another above them, and every gate and every region of a dummy row is tied to the ring. With two rows, each of the five nets is joined across the rows by a metal3 strap to the right of the rows.

A guard ring surrounds the whole pair and is its body contact. It is p+ tap for an nfet pair and n+ tap in an n-well for a pfet pair, 0.34 um wide with contacts on a 0.5 um pitch. The schematic shows each end dummy between the ring and the source beside it, and each gate of a dummy row as a device with all four terminals on B.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| type | Device, nfet_01v8_lvt or pfet_01v8_lvt | | nfet or pfet |
| w | Width of each finger | um | 0.42 or more |
| l | Gate length | um | 0.35 or more |
| nf | Fingers of each device | | 4 to 64, a multiple of 4, and at least 8 in one row |
| rows | Active rows | | 1 or 2 |

| Port | Layer | Description |
|---|---|---|
| DA | metal2 | Drain of A |
| DB | metal2 | Drain of B |
| GA | metal2 | Gate of A |
| GB | metal2 | Gate of B |
| S | metal2 | Common source |
| B | metal1 | Ring, labelled on its bottom side, also every dummy |

The pins of a two-row pair are labelled on the buses of the lower active row.

| Cell | type | w | l | nf | rows |
|---|---|---|---|---|---|
| pair_n2x05f8 | nfet | 2.0 | 0.5 | 8 | 2 |
| pair_p2x05f4 | pfet | 2.0 | 0.5 | 4 | 2 |
| pair_n1x035f8 | nfet | 1.0 | 0.35 | 8 | 1 |
| pair_n2x07f4 | nfet | 2.0 | 0.7 | 4 | 2 |

## mirror

mirror draws a ratioed current mirror in one row of the same slots of two fingers as pair. Each slot sits on its own diffusion with a dummy gate at both ends, so every slot sees the same stress from the ends of its diffusion and the same end source regions. The first entry of ratios is the number of slots of the reference (D0), and each further entry is the number of slots of one output (D1, D2 and so on). An output of 4 slots beside a reference of 1 therefore carries four times the reference current.

The slots are placed by draw::centroid on one row, which spreads each output about the centre of the row, and the generator refuses a placement whose centroids differ. When the slot count is odd, the centre slot goes to the one group of odd size, which is the reference in every set below. mirror_n1x05r14, for example, is placed as D1 D1 D0 D1 D1. A list with two or more odd entries cannot be placed about the centre, so the generator draws it at twice its slots and says so (the list {1 3} is drawn as {2 6}). A list that then needs more than 64 slots is refused with a message that names it.

The ring and the wiring follow pair, except that the source bus on metal2 is widened up to the diffusion edge to lower its resistance along the longer row. All gates are joined on one metal2 bus above the row (G). The sources and the drains of the reference and of each output run down to metal2 buses below the row. The mirror has no dummy rows.

The cell does not tie D0 to G. You or the bench must make that connection.

| Parameter | Meaning | Unit | Allowed |
|---|---|---|---|
| type | Device, nfet_01v8_lvt or pfet_01v8_lvt | | nfet or pfet |
| w | Width of each finger | um | 0.42 or more |
| l | Gate length | um | 0.35 or more |
| ratios | Slots of the reference and of each output, in port order | | two to six whole numbers from 1 to 16 that add up to at most 64 |

| Port | Layer | Description |
|---|---|---|
| D0 | metal2 | Reference drain, not tied to G in the cell |
| D1, D2, ... | metal2 | Drain of each output, numbered in the order of ratios |
| G | metal2 | Common gate |
| S | metal2 | Common source |
| B | metal1 | Ring, labelled on its bottom side, also the end dummies |

| Cell | type | w | l | ratios |
|---|---|---|---|---|
| mirror_n1x1r1248 | nfet | 1.0 | 1.0 | 1 2 4 8 |
| mirror_p2x05r12 | pfet | 2.0 | 0.5 | 1 2 |
| mirror_n1x05r14 | nfet | 1.0 | 0.5 | 1 4 |
| mirror_p1x1r161248 | pfet | 1.0 | 1.0 | 16 1 2 4 8 |
| mirror_p042x4r161248 | pfet | 0.42 | 4.0 | 16 1 2 4 8 |
| mirror_n2x1r1222 | nfet | 2.0 | 1.0 | 1 2 2 2 |
| mirror_p55x1r221 | pfet | 5.5 | 1.0 | 2 2 1 |

The last three sets are the PGA's bias mirrors: the trim mirror, whose first entry is the fixed part and not a diode, the NMOS mirror of the master current and the PMOS mirror of VBP1 (doc/pga.md, Bias generator). The trim mirror is mirror_p042x4r161248, whose long fingers run in strong inversion. mirror_p1x1r161248, the weakly inverted trim mirror it replaced, stays in the library.

## Pictures

The pictures below show one set of each generator. They are generated by doc/render.py from the GDS in build/gds, and `make` writes them into doc/pictures. You do not edit them.

![mos_n1x035f4](pictures/mos_n1x035f4.png)

![guard_ring_n1](pictures/guard_ring_n1.png)

![switch_n1p2](pictures/switch_n1p2.png)

![mim_array_q4](pictures/mim_array_q4.png)

![pair_n2x05f8](pictures/pair_n2x05f8.png)

![mirror_n1x05r14](pictures/mirror_n1x05r14.png)

## Adding a set

A set is a cell name followed by a brace list of parameter names and values, and a line that begins with # is a comment. The cell name begins with the generator's name and an underscore (mos_n1x035f4), and the entry `generator` names the generator. Widths, lengths, boxes, pitches and unit sizes must lie on the 0.005 um grid.

To add a set, you take these steps:

1. Add the set to prims/sets.txt.
2. Add the cell name to the cells of signoff/prims.toml in the same order, because sign-off judges only the cells listed there. A test fails when the two lists differ. For a pair or mirror set, also add a [[cell]] entry with parasitics = "rc" there, as the other pair and mirror cells have.
3. Run `make`, which draws the layout, writes the schematic and rewrites the bench decks.
4. Commit the new schematic and the decks together with prims/sets.txt.

A new mim_array, switch, pair or mirror set joins its bench without further work.

## A bad parameter

The parameters are checked before anything is drawn. A value outside its range, a missing or unknown parameter, or a cell name that does not match its generator stops the generator with a message that names the cell and the parameter. The build deletes the cell's old layout and sidecar before it starts, so no layout file is left for that cell. A set with L of 0.3 um, for example, stops the build with the line below.

```
build: mos_n1x035f4: l: 0.3 is under the least allowed value 0.35
```

prims/netlist.tcl and benches/write.tcl refuse such a set in the same way. The matched generators have rules of their own, and a pair whose nf is not a multiple of 4 is refused, for example, because its slots cannot be shared out in common centroid. A ring box that is too small for its device is found only while the ring is drawn, so only the build reports it.

## Benches

benches/write.tcl writes four bench decks from prims/sets.txt, and each covers all sets of its generator. signoff runs them on the extracted netlists at tt, ss and ff. The mos and guard_ring sets have no bench, and sign-off judges them by DRC, LVS and extraction alone.

benches/mim.sp measures each group's capacitance to the common plate. All bottom plates are held at vdd/2, and TOP is driven with a 1 V AC source at 0 V DC. An AC analysis at 1 MHz gives each group's capacitance from the current in its source. The bench divides it by the group's number of units and compares it with the mean per unit of the whole array. It prints ratio_error_pct for each group, which sign-off holds to the specification's mim_ratio row.

benches/switch.sp measures the on-resistance of each switch with EN at vdd and ENB at 0. A voltage source drives A, and a 10 uA current source pulls B towards ground. A DC sweep of A from 0.25 V to 1.25 V gives (V(A) - V(B)) / 10 uA at each point, and the bench prints the largest value as ron_ohm. That figure belongs to the specification's switch_ron row, which is a stretch row and gates nothing.

benches/pair.sp measures the systematic input offset of each pair with equal loads. A tail source of 10 uA per finger of one device (2 x nf x 5 uA) feeds S. Both drains are held by voltage sources, at vdd - 0.5 V for an nfet pair and at 0.3 V for a pfet pair. The gates sit at vdd/2 for an nfet pair and at vdd/2 - 0.25 V for a pfet pair. A DC sweep of the differential input over -1, 0 and 1 mV gives the difference of the two drain currents (Idiff) at each point, and the slope is taken from the two outer points. The bench prints offset_mv = -Idiff(0) / slope in mV, which sign-off holds to the specification's pair_offset row. The same bench also runs on 30 mismatch samples at tt for the stretch row pair_offset_mc, which gates nothing.

benches/mirror.sp measures the current ratio of each mirror output. A current source drives 10 uA per slot of the reference into D0, which the bench ties to G. Every output drain is held at V(D0) by a voltage-controlled source, so the reference and the outputs see the same drain voltage. An operating point gives the current Iout of each output, and the bench prints ratio_error_pct = (Iout / (Iref x ratio) - 1) x 100, where ratio is the output's slots over the reference's. Sign-off holds it to the specification's mirror_ratio row.

The pair and mirror cells are extracted with wire resistance (parasitics = "rc" in their [[cell]] entries of signoff/prims.toml).

The netlists that sign-off extracts carry no sa or sb, so the kit's length-of-diffusion stress model does not run in the benches above. benches/lod.py stands in, as the `lod` command bench of signoff/prims.toml at every corner. It measures SA and SB of every gate from the GDS, over the whole diffusion strip that the gate sits in, writes them onto the matching fingers of the extracted netlist, and runs benches/pair.sp and benches/mirror.sp again on that netlist. It prints offset_mv and ratio_error_pct, which PIPLA's own rows pair_offset_lod and mirror_ratio_lod hold to the limits of pair_offset and mirror_ratio. Fingers are matched to gates within a group that shares type, size, gate net and source and drain nets, from left to right, and a finger or gate that it cannot match fails the run. You can print the measured values of any layout with `$PYTHON_EXE benches/lod.py measure build/gds/CELL.gds`. signoff/pending keeps the missing sa and sb of the extraction as a 'tool:' row.

## Structure check

rules/structure.py checks the rings and dummies of every built cell with the klayout Python module. It holds each cell to a fixed table of what its generator type must have, and it takes the type from the generator that prims/sets.txt names for the cell, never from the build. prims/build.tcl writes a sidecar build/gds/CELL.json beside each layout. The sidecar may ask the check for more than the table, never for less, and a sidecar that asks for less is a miss that names the cell. A cell whose type is unknown, or that prims/sets.txt does not list, fails.

| Generator | Ring | End dummies | Dummy rows | Dummy ring | Body tap |
|---|---|---|---|---|---|
| pair | p for nfet, n for pfet | yes | one below, one above | no | |
| mirror | p for nfet, n for pfet | yes | none | no | |
| switch | a p ring around the nfet and an n ring around the pfet | no | none | no | |
| guard_ring | p for nfet, n for pfet | no | none | no | |
| mim_array | none | no | none | yes | |
| mos | none | no | none | no | yes |

A rule holds a cell to the following:

- Ring. A closed tap ring surrounds all diffusion of its device. An n ring (n+ tap) lies inside the n-well of its pfet, and a p ring (p+ tap) lies outside every n-well. In a switch, the nfet diffusion lies inside the p ring and the pfet diffusion inside the n ring.
- End dummies. The gate at both ends of every row of diffusion is a dummy tied to the ring.
- Dummy rows. A row whose gates are all tied to the ring lies below the active rows, and another lies above them.
- Dummy ring. The units of a MIM array sit on a regular grid with none missing, every outer unit is a dummy with its plates shorted, and no inner unit is shorted.
- Body tap. A contacted tap of the body's type (p+ for an nfet, n+ for a pfet) is drawn.

You run the check on every built cell with `make structure`, which uses $PYTHON_EXE and first builds any layout that is missing. It prints a line for each cell and then a summary. For six of the cells the output reads as below.

```
structure: mos_n1x035f4: pass
structure: guard_ring_p1: pass
structure: switch_n1p2: pass
structure: mim_array_q4: pass
structure: pair_p2x05f4: pass
structure: mirror_n1x05r14: pass
structure: 6 cells, 0 misses
```

A miss is printed as `structure: CELL: RULE: MESSAGE at (X, Y)`, with the place in um. The check also fails with an error line that names the cell when a layout or its sidecar is missing or unreadable, or when the cell's type is unknown. Any miss or error makes it exit with a non-zero status. The check looks at the tap alone when it decides whether a ring is closed, so a ring whose li or metal1 is cut while its tap is whole still passes, and it does not check that the body tap of a mos cell is wired.

The faults in tests/faults are planted to show that the check reports what it should. Sign-off applies each patch, runs `make all` and then `make structure`, and expects the line given for it in the [[fault]] entries of signoff/prims.toml.

| Patch | What it breaks | What the check prints |
|---|---|---|
| pair_ring_left_out.patch | pair draws no guard ring | pair_n2x05f8: ring: no tap ring |
| mirror_ring_side_cut.patch | mirror cuts a gap of one contact pitch in the right side of its ring | mirror_n1x05r14: ring: ring is not closed |
| end_dummy_left_out.patch | Every active row of pair and mirror loses its left dummy gate | mirror_n1x05r14: end_dummies: end gate is not a dummy |
| pair_dummy_row_left_out.patch | pair draws no dummy row above its active rows | pair_p2x05f4: dummy_rows: no dummy row above |
| pair_dummy_row_promise_dropped.patch | pair draws no dummy row above, and its sidecar asks for no dummy rows | pair_p2x05f4: sidecar: dummy_rows 0 asks for less than a pair needs (2), then pair_p2x05f4: dummy_rows: no dummy row above |
| mim_dummy_unit_left_out.patch | mim_array leaves out one dummy unit of its bottom row | mim_array_pga: dummy_ring: missing unit |
| switch_pfet_ring_side_cut.patch | switch cuts a gap of 0.59 um through the right side of the n ring around its pfet | switch_n1p2: ring: n ring is not closed |
| guard_ring_side_cut.patch | guard_ring cuts a gap of 0.59 um through the right side of its ring | guard_ring_p1: ring: ring is not closed |

## Results

The results (area and wiring capacitance of each set, ratio error, on-resistance and pair offset at tt, ss and ff, and the spread of the pair offset over the mismatch samples) are in doc/primitives_results.md, which doc/results.tcl writes from the report of a named signoff run, and the results at the four crossings are listed there too.

Before the row ends were balanced, a one-row pair held one device at both ends of its row. With SA and SB applied, that placement gave pair_p2x05f4 (then one row of four slots) an offset of -3.06 mV and pair_n1x035f8 -1.04 mV at tt, and mirror_p2x05r12 a ratio error of +2.00 % (lod bench on the placement of commit e859977, 2026-12-24). The balanced placement brings every pair within 0.01 mV and every mirror output within 0.22 % at every corner, with and without stress. The planted fault pair_one_row_ends.patch puts the old one-row placement back, and sign-off expects it to fail pair_offset_lod.
