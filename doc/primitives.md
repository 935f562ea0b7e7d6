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

## Adding a set

A set is a cell name followed by a brace list of parameter names and values, and a line that begins with # is a comment. The cell name begins with the generator's name and an underscore (mos_n1x035f4), and the entry `generator` names the generator. Widths, lengths, boxes, pitches and unit sizes must lie on the 0.005 um grid.

To add a set, you take these steps:

1. Add the set to prims/sets.txt.
2. Add the cell name to the cells of signoff/prims.toml in the same order, because sign-off judges only the cells listed there. A test fails when the two lists differ.
3. Run `make`, which draws the layout, writes the schematic and rewrites both bench decks.
4. Commit the new schematic and the decks together with prims/sets.txt.

A new mim_array or switch set joins its bench without further work.

## A bad parameter

The parameters are checked before anything is drawn. A value outside its range, a missing or unknown parameter, or a cell name that does not match its generator stops the generator with a message that names the cell and the parameter. The build deletes the cell's old layout before it starts, so no layout file is left for that cell. A set with L of 0.3 um, for example, stops the build with the line below.

```
build: mos_n1x035f4: l: 0.3 is under the least allowed value 0.35
```

prims/netlist.tcl and benches/write.tcl refuse such a set in the same way. A ring box that is too small for its device is found only while the ring is drawn, so only the build reports it.

## Benches

benches/write.tcl writes two bench decks from prims/sets.txt, and each covers all sets of its generator. signoff runs them on the extracted netlists at tt, ss and ff. The mos and guard_ring sets have no bench, and sign-off judges them by DRC, LVS and extraction alone.

benches/mim.sp measures each group's capacitance to the common plate. All bottom plates are held at vdd/2, and TOP is driven with a 1 V AC source at 0 V DC. An AC analysis at 1 MHz gives each group's capacitance from the current in its source. The bench divides it by the group's number of units and compares it with the mean per unit of the whole array. It prints ratio_error_pct for each group, which sign-off holds to the specification's mim_ratio row.

benches/switch.sp measures the on-resistance of each switch with EN at vdd and ENB at 0. A voltage source drives A, and a 10 uA current source pulls B towards ground. A DC sweep of A from 0.25 V to 1.25 V gives (V(A) - V(B)) / 10 uA at each point, and the bench prints the largest value as ron_ohm. That figure belongs to the specification's switch_ron row, which is a stretch row and gates nothing.

## Results

The results (area and wiring capacitance of each set, and ratio error and on-resistance at tt, ss and ff) are in doc/primitives_results.md, which doc/results.tcl writes from the report of a named signoff run, and the results at the four crossings are listed there too.

## Not built yet

The pair and mirror generators are not built yet, and neither is the structure check of rings and dummies. They are held on signoff/pending, together with the specification rows and planted faults that depend on them.
