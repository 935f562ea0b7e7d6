# PGA op-amp sizing

The PGA's op-amp is a two-stage amplifier. Its first stage is six telescopic cascode units with NMOS inputs that share their outputs, and its second stage is an NMOS common-source stage on each side with a PMOS current-source load. The sizes below come from the hand analysis (analysis/hand.tcl on analysis/pga.params), which works equations (3) to (7) of "A Low Power Technique for Programmable Gain Amplifier with Controllable Input/Output Transconductance and Compensation Capacitor" (Sections 2 and 3) on device data measured on the kit (doc/devices.md). doc/hand_analysis.md holds every figure by code and corner. This page gives the choices, and only the schematic (a later step) shows whether the circuit meets them.

## Sizes

These are the sizes that the hand analysis first proposed. The schematic keeps them but for the changes listed under Schematic below, and analysis/pga.params now holds the built values. Every device is nfet_01v8_lvt or pfet_01v8_lvt. W is the total width of one device, which the layout may split into fingers. Currents are per device at the nominal bias.

| Role | Type | W (um) | L (um) | Current (uA) | gm/Id at tt (1/V) |
|---|---|---|---|---|---|
| Input pair, each side of each unit | nfet | 8 | 0.7 | 19 | 14.9 |
| Tail of each unit | nfet | 5 | 1.0 | 38 | 7.7 |
| Input cascode | nfet | 5 | 0.5 | 19 | 14.4 |
| Load cascode | pfet | 22 | 1.0 | 19 | 9.7 |
| Load | pfet | 22 | 1.0 | 19 | 9.7 |
| Second stage, each side | nfet | 20.5 | 0.35 | 290 at codes 4 and 5, 145 below | 9.9 and 13.4 |
| Second-stage load, each side | pfet | 120 | 1.0 | 290 and 145 | 6.9 and 8.9 |
| Cc series switch at the first-stage plate, for each Cc0/3 unit | pfet | 4 | 0.35 | | |
| Cc series switch at the output plate, for each Cc0/3 unit | nfet and pfet | 0.7 and 5.6 | 0.35 | | |

The gm/Id column was read off the device sweeps of doc/devices.md at each device's current density (make doc/hand_analysis.md, on the device run of 2026-12-24).

| Quantity | Value |
|---|---|
| Sampling unit Cu | 100 fF (mim_array_pga cell) |
| Cc0 | 150 fF, three units of 50 fF (mim_array_cc cell) |
| Unit tail current | 38 uA, 228 uA for six units |
| Second-stage current | 290 uA per side at codes 4 and 5, 145 uA below |
| Bias, references, replica and logic | 100 uA |
| Supply current at code 5 | 0.908 mA in the first proposal, 0.944 mA as built (make doc/hand_analysis.md on commit 1d3ab87) |

The Cc switches of every group are sized in proportion to the group, so the nulling resistance of a code is the resistance of one unit's pair of switches divided by the units in place. At the first-stage plate the switch is a pfet alone: that plate sits at the second stage's gate voltage, 0.66 to 0.73 V, where an nfet with its source there has little overdrive at slow corners and cold, and a pfet's resistance spreads less over the corners. The output plate swings with the output, so its switch keeps an nfet beside a wider pfet. By the hand analysis, at code 1 the resistance is 1062 ohm at tt against a 1/gm2 of 526 ohm, which puts the Miller zero in the left half-plane at 371 MHz, and 3809 ohm at ss, 1.425 V and -40 C. At code 5 it is 4379 ohm at tt, and the second and third poles form a pair near 219 MHz (make doc/hand_analysis.md on commit 95aef81). The always-on group of three units has its own pair of switches, held on, so that every group sees the same resistance per unit.

## Input type

You can build the telescopic first stage with either input type, and the hand analysis prints the headroom of both at every corner. Each margin is the voltage left once every device in the stack has its Vdsat. For the PMOS case each device takes the width at which it has the same gm/Id at tt as its NMOS counterpart, and both cases keep the NMOS second stage. The table is copied from doc/hand_analysis.md (make doc/hand_analysis.md, on the device run of 2026-12-24), and a test in tests/test_hand.tcl holds the two in step.

| Corner | NMOS input, least margin (V) | PMOS input, least margin (V) | NMOS input level (V) | PMOS input level (V) |
|---|---|---|---|---|
| tt | 0.287 | 0.287 | 0.716 | 0.897 |
| ss | 0.190 | 0.190 | 0.738 | 0.827 |
| ff | 0.392 | 0.392 | 0.698 | 0.948 |
| ss_cold | 0.266 | 0.266 | 0.745 | 0.632 |
| ff_hot_low | 0.166 | 0.166 | 0.689 | 0.993 |
| ss_low_rc | 0.190 | 0.190 | 0.738 | 0.827 |
| ff_high_rc | 0.392 | 0.392 | 0.698 | 0.948 |

Both types keep at least 0.166 V at every corner, and the least margin of both is set by the same place, the second-stage load at the top of the output swing, so headroom does not decide. The NMOS input is chosen for the following reasons:
- At the same gm/Id of 15 and L of 0.5 um, the nfet has 2.8 times the gm/gds of the pfet (41.6 against 15.1 at a Vds of 0.3 V), which sets the first-stage gain.
- Its flicker coefficient is 0.6 times the pfet's, and its A_VT is 0.7 times the pfet's.
- The pfet reaches gm/Id of 15 only at its threshold.
- The input level that the summing-node bias must follow moves by 0.06 V over the corners with NMOS inputs, and by 0.36 V with PMOS inputs, because the pfet threshold swings from 0.21 V (ff_hot_low) to 0.67 V (ss_cold) at L of 0.5 um.

The tightest first-stage point is the tail side at ff_hot_low (0.234 V), where the second-stage gate, and with it the first-stage output, sits lowest.

## What the sizing meets

analysis/pga.params now follows the built schematic (see Schematic below), so the hand analysis describes it rather than the first proposal. The table gives the worst case of each budget over every gain code and all seven corners (make doc/hand_analysis.md on commit 95aef81, on the device run of 2026-12-25).

| Budget | Target | Worst by the hand analysis | Where |
|---|---|---|---|
| Phase margin, with the Miller zero and the Cc switches | at least 60 deg | 67.5 deg | code 1 at ff_hot_low |
| Linear settling to 0.1% | within 30 ns | 29.8 ns | code 3 at ss_cold |
| Slewing and settling | within 40 ns | 30.3 ns | code 3 at ss_cold |
| Slewing | at most 8 ns | 6.54 ns | code 0 at ff_high_rc |
| Loop crossover beta*omega1/(2 pi) | at least 40 MHz | 42.3 MHz | code 0 at ss |
| omega2/(beta*omega1) | at least 2 | 1.63, not met | code 1 at ss_low_rc |
| Open-loop DC gain | at least 76 dB | 81.0 dB | code 4 at ff_hot_low |
| Output noise at code 5 | below 3 mVrms | 2.54 mVrms | ss_low_rc |
| Supply current at code 5 | below 1 mA | 0.944 mA | every corner |

The first proposal met every budget, with omega2/(beta*omega1) of 2.07 and a phase margin of 65.7 degrees at worst. The built schematic adds the CMFB caps to both stage outputs, counted as 250 fF on each output and 200 fF on each first-stage node. For a differential signal both sense caps of a CMFB meet at its control net, which stays still, so each cap loads its node fully. The first-stage CMFB caps were raised from 25 fF to 100 fF after the design review (case 22 of doc/design_review.rst), because with 25 fF the common-mode loops cycled at ff and code 0. With those loads the hand analysis misses one budget: omega2/(beta*omega1) falls to 1.63 at code 1 at the ss_low_rc crossing. That ratio is taken from equation (4) of the source paper, which understates the second pole once the Cc switch resistance is counted, so it is a conservative figure. The case stays on signoff/pending.

The phase margins of the table come from a model that solves both stage nodes with the Cc branch and its switch resistance. An earlier model took the second pole from equation (4) and added a third pole at the switch resistance times the first-stage node capacitance, which assumes that Cc is much larger than that node. At code 5 Cc (150 fF) is smaller than the node (246 fF), and that model put the margin at ss_low_rc far under the loop bench. The switch resistance of each plate is taken at that plate's level, the first-stage plate at the second stage's gate voltage and the output plate at VCM, with each device's threshold raised for its source-body voltage (doc/devices.md, Body effect); tests/test_cc_switch.tcl holds it within a factor of 1.5 of the x3 cells simulated at tt and at ss, 1.425 V and -40 C. The model leaves out the switches' own capacitance. tests/loop_vs_hand.tcl holds the margin at code 5 at tt within 3 degrees of the loop bench, less than the shift that a factor of 2 in the second and third poles gives; since the switches of commit 22885db that case is a listed miss, the hand model reading 76.6 degrees against the bench's 70.1.

Four figures differ from the budgets of the architecture, which assumed other device data:
- The second stage needs 285 uA per side, not about 180 uA. With 180 uA, omega2 at code 1 falls to 1.5 to 1.8 times beta*omega1.
- The supply current at code 5 is 0.94 mA, not about 0.75 mA.
- The summing-node parasitic is 223 fF at tt, not about 150 fF, because the input devices have an L of 0.7 um for gain.
- Halving the second-stage current at fixed W scales gm2 by 0.665 to 0.679, not by sqrt(0.5) = 0.707. At a gm/Id of 10 the lvt nfet is not in the square-law region. The analysis uses the gm2 that the device data gives.

## Bias current range

doc/hand_analysis.md gives, for each corner, the range of a common scale on every bias current over which the specification's limits still hold. The budget range does not exist yet, because omega2/(beta*omega1) misses its budget of 2 at code 1 at every corner. The specification range, which analysis/bias_range.txt carries to the bias bench, exists at every corner (`make` on commit 95aef81, with 146 uA for bias, references and logic):

| Corner | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| Least scale | 0.400 | 0.475 | 0.400 | 0.720 | 0.522 | 0.412 | 0.400 |
| Greatest scale | 1.581 | 1.440 | 1.581 | 1.581 | 1.293 | 1.440 | 1.581 |

The bias generator must hold its trim-8 output inside this range at every corner and in every mismatch sample.

## Planted faults

The hand analysis predicts each fault of the specification at tt, ss and ff.

| Fault | Row | Predicted effect | Predicted to fail |
|---|---|---|---|
| One Cc unit dropped at 0 dB | phase_margin | 74.3 to 73.6 deg at ff, code 0 | no |
| gm2 mirror at half size | settling | 24.1 to 35.9 ns at ss, code 1 | no, within 5 ns of the limit |
| gm2 mirror at half size | phase_margin | 68.8 to 58.2 deg at ff, code 1 | no |
| Unit 6 stuck off | output_noise | 2.27 mVrms at ss, unchanged to three digits | no |
| Unit 2 stuck off | settling | 24.1 to 44.1 ns at ss, code 1 | yes, within 5 ns of the limit |

Neither row of the gm2 fault is predicted to fail, and the unit-2 fault sits within a few nanoseconds of the 40 ns limit, so only the step bench can settle them (make doc/hand_analysis.md on commit 95aef81). The loop bench measures the Cc fault at ff: the margin falls from 64.17 to 62.57 degrees at code 0 and from 61.64 to 60.02 at code 1, and with the whole group of four units left out to 58.66 and 56.38 degrees, all above 55 (`signoff sim signoff/pga.toml loop --corner ff --schematic --samples 0` on copies of ef22757). The design does not fail this fault, and it is not weakened to do so.

## Schematic

The PGA's schematics are xschem files, one a cell in pga/xschem, and the loop bench is benches/loop.sch. pga/netlist.tcl builds each cell as a list of elements, and pga/schematic.tcl types each list out as a schematic and a symbol: every instance on a grid, with a label on each of its pins. xschem then writes the netlists that the benches and sign-off read (pga/spice, one file a cell, and benches/loop.sp), and the script requires each netlist to hold exactly the elements of its list. `make` runs both scripts whenever they change. You can open any cell in xschem with the rc file pga/xschem/xschemrc. The symbols of the PGA's own cells and of the primitives are netlisted without descending, so each cell's netlist holds its own subcircuit alone.

The schematics place the primitive cells of prims/spice for the input pairs (pair_n2x07f4), the switches (switch_n05p1, switch_n1p2, switch_n2p4, switch_n1p2u, switch_n1p2x2 to switch_n1p2x16, switch_n07p56x2 to switch_n07p56x4), the pfets at the Cc groups' first-stage plates (mos_p4x035f2 to mos_p4x035f4) and the sampling arrays (mim_array_pga). The Cc units are single cap_mim_m3_1 devices, because the Cc array with switches at both plates is not drawn yet. Every repeated cell is its own instance, with no m=. The transistors use the kit's symbols, whose netlist lines carry the drain and source areas and perimeters of a single finger, so the junction capacitances are simulated. The primitive netlists of prims/spice carry no areas.

| Cell | Contents |
|---|---|
| pga | Top cell, which joins the cells below |
| pga_core | Six telescopic units with their enables, the second stage, the Cc groups with switches at both plates, and the phase-1 shorts of both stages |
| pga_network | Both sampling arrays, their input, output and VCM switches per group, and the top-plate switch of phase 1e |
| pga_cmfb1, pga_cmfb2 | Switched-capacitor CMFB of the first stage (acting on the tails) and of the output (acting on the second-stage loads), both with 100 fF caps, and the preset switches that put both sense caps across the references while PRESET is high |
| pga_bias | Bias generator: the reference with its start-up, the 4-bit trim, the mirrors and power-down |
| pga_decoder | Gain decoder: the thermometer controls of the cap groups, first-stage units, Cc groups and gm2 select from the control's code, gated by phase 2 where a switch acts in the amplify phase |
| pga_inv, pga_nand2, pga_nor2 | Gates: nfets of L = 0.35 um, pfets of L = 0.5 um |
| pga_control | PD synchronizer, wake sequencer, trim and code latches, and the GAIN_SEL selection of the code |
| pga_phases | Phase generator: phase 1, phase 1e and phase 2 from CLK, held in phase 1 while RUN is low |
| pga_romstub | Stand-in ROM of fixed words, one with wrong parity, in the top cell and the control bench until the ROM exists |
| pga_dffsr | Flip-flop with asynchronous set and reset, six pga_nand3 |
| pga_nand3, pga_xor2 | Gates of the control, with the same lengths |
| pga_inv_x4, pga_inv_x8, pga_nand2_x4, pga_nor2_x2 | Sized gates of the phase generator, repeated fingers of the plain gates |

The top cell pga has these ports:

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.5 V supply and ground |
| INP, INN | input | Differential input, common mode 0.75 V, driven from a source of at most 50 ohm on each input |
| OUTP, OUTN | output | Differential output, valid at the falling edge of CLK, which ends phase 2, 1 pF load each |
| VCM | input | 0.75 V common-mode reference, driven through 500 ohm in every bench |
| CLK | input | 10 MHz sample clock, 50% duty |
| PD | input | Power-down, active high, asynchronous |
| PROFILE[3:0] | input | ROM word selected at wake-up |
| GAIN_SEL | input | High to take the gain code from GAIN[2:0] in place of the ROM word. Set GAIN_SEL and GAIN[2:0] while PD is high. A change while the PGA runs upsets the output for several clock periods. |
| GAIN[2:0] | input | Gain code while GAIN_SEL is high |

The top cell places the control, the phase generator, the ROM stand-in and the gain decoder beside the analog cells. The bias takes TRIM[3:0] from the control's latches, the decoder takes the control's code, and both CMFB cells take CMFB_PRESET. The ROM stand-in stays on signoff/pending until the ROM takes its place.

The built schematic differs from the sizing above in a few places:
- The tail of each unit is eight fingers of 2 um by 1 um (16 um in all), which lowers its Vdsat to about 0.13 V at tt.
- The second stage is 15 fingers of 1.33 um per side at 285 uA. Its replica is one such finger at 19 uA (9.5 uA below code 4), so the replica and the stage share their finger width.
- The first-stage CMFB controls the tails. The PMOS loads take their gate voltage from a half-unit replica (VLOAD), which carries the nominal tail current.
- The summing-node reset level VICM is the Vgs of a diode-connected nfet (1 um / 1 um) at 19 uA, about 0.9 V at tt, which leaves the tails about 0.27 V.

analysis/pga.params follows the built schematic, so doc/hand_analysis.md describes it.

## Bias generator

pga_bias holds a self-biased reference of lvt devices alone, sized from the kit's mismatch coefficients so that its trim-8 current spreads by at most 6% (sigma over mean) over mismatch, because the trim is the same mask-programmed word on every die and cannot take up die-to-die spread. RNA (two fingers of 48/0.5, diode) and RNB (32 such fingers) run in weak inversion. The strongly inverted pfet mirror (fingers of 2.2/3.8) gives RNA two fingers (RPA) and RNB four (RPB), so the pair works at a size ratio of 16 and a current ratio of 1:2, and the source of RNB sits n·UT·ln 8 above ground. A cascode (RNK, two fingers of 8/0.5, gate on RD) keeps the drain of RNB from following the supply. That voltage lies across RNR (7.14/3.5), which is held in triode by the gate voltage of the strongly inverted diode RND (six fingers of 1/10), fed by the third branch (RPC, three fingers). The current is therefore set by µCox, the sizes and (n·UT·ln 8)², and depends on neither threshold. The pair's area (96 and 1536 um2) and the pfet mirror's long fingers keep their offsets to about a millivolt, against the 75 mV of n·UT·ln 8, where the former pair of 4 and 32 um2 gave 2.9 mV and the former 8 um2 pfet mirror up to 5.45 mV.

A buffer branch copies RND into the trim mirror's own diode: RNC (three fingers of RND's 1/10, strongly inverted) into RPH (23 fingers of 0.42/4). Its current comes from the strongly inverted diode rather than from the weakly inverted pair, whose copy would spread by the pair's threshold mismatch over n·UT. The reference, the buffer, the start-up detector and the trim mirror together draw about 35 uA. The whole cell draws 146.0 uA at tt, 150.0 uA at ss and 137.1 uA at ff (operating point of the bias bench at trim 8, scratch runs of 2026-12-25 on commit 611d424), and analysis/pga.params counts 146 uA for bias, references and logic, inside the 150 uA of the budget.

The start-up is one nfet_03v3_nvt (2/0.9) from the pfet gate RG to RA, in series with a PD-driven nfet of 2/0.5 that both cuts it off in power-down and limits its current. Its gate (SZ) comes through two inverters from a node (SY) that a long pfet (0.42/16) pulls up and a copy of RA's current (SN, 60/0.5) pulls down. The long pfet's gate is on RA, so its pull weakens as the reference comes up, and the start-up turns off sharply once the reference runs, with its gate at 0 V and its source above it. In power-down its gate rests high, ready for the release. The PD pull devices of the reference are 2 um long, because a short lvt device leaks enough at ff and 85 C to pull the reference current down by a third.

Two parts at the source of RNB (RX) help the start-up. While SZ is high, a long nfet (SX, 0.42/3) pulls RX toward ground. Without it, the rise of RA couples into RX through the gate of RNB, while RNR, whose gate RD is still low, cannot pull RX back, so RNB stays nearly off. When the start-up then lets go, the pfets lose a current that RNB cannot yet take over, RG jumps up and the reference falls back into a slow climb. Two MIM capacitors of 20 by 20 um from RX to VSS (1.62 pF at tt, 1.43 pF at ff and 1.83 pF at ss) hold RX in the same way and speed up the slow settling mode of the reference. A current step of 5% into RG settles within 2% at the master in 131 ns at tt with 1.5 pF on RX, against 147 ns without, but from 2 pF on the response overshoots by 2% or more at ss.

The trim mirror (mirror_p042x4r161248, pfet fingers of 0.42/4 in strong inversion) copies the buffer branch into the master diode at VBN: 16 fixed fingers, and slots of 1, 2, 4 and 8 fingers switched by TRIM[3:0] through series pfets. At trim t the master current is (16 + t)/24 of its value at trim 8, about 0.39 uA a step at tt. The fingers run in strong inversion, so that the threshold mismatch of a slot moves its current by little and every step rises in every sample; the former slots of 1/1 ran at about 0.19 uA a finger in weak inversion, where one sample at ss and -40 C fell from trim 7 to trim 8. The master diode is the first slot of the NMOS mirror mirror_n2x1r1222, whose other outputs feed the PMOS master VBP1, the half-unit replica and the PMOS cascode diode. The PMOS mirror mirror_p55x1r221 feeds the summing-node bias VICM and the NMOS cascode diode. The tails of the first stage are fingers of the same 2/1 nfet as the master diode. The second-stage replica mirror (PR1 and PR2) is still two discrete fingers, so that the planted gm2 fault keeps its meaning. The trim mirror's supply comes in at the pin VDDM, which the top cell ties to VDD and the bias bench measures.

PD high turns the reference off (RG and RH to VDD, RA and RD to VSS), pulls VBN, VBNC, VICM and VREP to VSS and VBP1, VBPC, VLOAD and VBP2 to VDD, and in pga_core pulls the tail control CMFB1 to VSS and the second-stage load gate CMFB2 to VDD.

### Bias bench and its rows

benches/bias.sp runs the bias cell alone at trim 8, with the gate capacitance that the op-amp's six units put on each bias net (0.3 pF on VBN and VICM, 0.6 pF on VBNC, 2.5 pF on VBPC and VLOAD, from the gate areas of the cascodes and loads). It releases PD at 200 ns and prints the time from the release until the master current stays within 2% of its final value at 1.2 us (startup_release_ns). For these two times it reads the master current from a bench copy of one master slot (two nfet fingers of 2/1 with their gate on VBN and their drain held at 0.6 V), which carries the current as every mirror of VBN sees it. The current in VDDM also carries the charging currents of the trim mirror's gates, whose spikes fell outside the 2% band hundreds of nanoseconds after the current itself had settled. The trim codes are read from VDDM at their operating points. It then ramps the supply from 0 to its corner value over 10 us with PD low and prints the same time from the end of the ramp (startup_ramp_us, 0 where the current has settled before the end). A master current under 0.5 uA at the end of a run counts as no start, and the bench then prints the whole span of the run. Last, it prints the master current at every trim code and each step between codes. benches/bias_range.tcl, run after each run, divides the trim-8 current by its nominal 9.5 uA and prints its margins to the range of analysis/bias_range.txt, which the hand analysis finds against the specification's limits. PIPLA's own rows in signoff/pga.toml hold the start-up to 200 ns after the release and 2 us after the ramp, at every corner and in 30 samples, every trim step to at least 0.05 uA, and both margins to at least 0.

PIPLA's own rows also hold the trim-8 current's sigma over its mean to 6% in 30 samples at tt (bias_spread) and at ff (bias_spread_ff), both margins to at least 0 in every sample at tt and ff, and every trim step of every sample to at least 0.05 uA.

| Row | Limit | tt | ss | ff | ss_cold |
|---|---|---|---|---|---|
| Start-up after the release (ns) | at most 200 | 132 | 183 | 142 | 279, not met |
| Start-up after the release, 30 samples (ns) | at most 200 | 121 to 165 | | 126 to 174 | 252 to 306, not met |
| Master current at trim 8 (uA) | in range | 9.50 | 9.90 | 8.77 | 9.33 |
| Sigma over mean, 30 samples | at most 6% | 4.34% | | 5.80% | 5.89% |
| Least trim step, 30 samples (uA) | at least 0.05 | 0.313 | | 0.275 | 0.279 |
| Least margin to the range, 30 samples | at least 0 | 0.425 | | 0.411 | 0.465 |

These figures come from `signoff sim signoff/pga.toml bias --corner C --schematic --samples 30` (and `--samples 0` at ss), and at ss_cold from `signoff sim signoff/crossings/pga.toml bias --corner ss_cold --schematic --samples 30`, runs of 2026-12-25 on commit 611d424. Only tt is held to 30 samples of start-up by the rows; the 30-sample start-up at ff and ss_cold is printed because the same runs give it. The hand terms of analysis/bias_spread.tcl, from the kit's threshold mismatch (doc/devices.md) and the built sizes, give 5.13% at tt and 6.27% at ff, and tests/bias_spread_vs_hand.tcl holds the bench's spread at tt within a factor of 1.5 of the hand figure. The same draw with the former reference gave 20% at tt and 24% at ss and -40 C.

The start-up meets its 200 ns at tt, ss and ff and in every sample at tt and ff, with the least room at ss (182.6 ns). At the ss_cold crossing it still takes 252 to 306 ns, and that case stays on signoff/pending (unbuilt:pga:case:bias_ss_cold). Three things set the time after the release:
- The buffer branch. RH must fall about 0.7 V from VDD and then settle with the time constant of its diode, about 25 ns at tt (0.75 pF of gates of RPH and the trim mirror on 30 uS). With RNC's gate stepped straight to the final RD at the release, the master current still needs 142 ns at tt and ff and 146 ns at ss, so this path alone takes most of the 200 ns. Twice the buffer current (RNC of six fingers into RPH of 46) brings it to about 100 ns, but costs 4.6 uA that the budget does not hold.
- The slow settling mode of the reference. A current step of 5% into RG settles within 2% at the master in 147 ns at tt and 184 ns at ff without the capacitors on RX, so any error that the start-up leaves behind decays slowly.
- How close the start-up leaves the reference. Before the change, the start-up at ff pulled RG to 0.47 V against a final 0.68 V, RD rose to 0.83 V against 0.76 V, and the master current overshot by 8%. Cut a little earlier, the start-up left RNB held off by RX, and the reference fell back into its slow climb. With an ideal switch in place of the detector, the time at ff went from 149 to 261 ns when the cut came 2 ns earlier.

At ss_cold, RG ends at 0.37 V, below RA at 0.50 V. The start-up, which pulls RG into RA, therefore stalls where RG meets RA, with RPB at about half its final current, the detector lets go about 85 ns after the release, and the reference climbs the rest on its own while RH slews on the reduced buffer current. A start-up that pulls RG to ground instead does not stall, but it has no good instant to let go (see the attempts below).

The former reference (pairs of 4 and 32 um2, pfets of 1/1, about 1.5 uA a branch) started within 200 ns after five attempts, which are kept here. First, with a start-up gate driven straight from the detector and pfets of 2/2, the detector nfet was made narrower: with 8 um the master current was still 16% below its final value 1 us after the release, with 4 um it settled roughly 700 ns after the release, and with 2 um the start-up never turned off. Second, the reference pfets and the trim mirror went to 1/1 and the weakly inverted nfets to 4/1, which cuts the gate capacitance by four: the current then came within about 5% 200 ns after the release and within 2% 300 to 400 ns after it (read from the waveform). Third, two inverters sharpened the start-up gate: 305, 366 and 426 ns with detectors of 2.5, 3 and 4 um, while 1.5 um left the start-up on and the final current 14% high. Fourth, the buffer branch took the trim mirror's gates out of the reference's loop (131 ns at tt), and a longer series device (0.42/1.5 instead of 0.42/0.35) limited the start-up's overshoot (67 ns at tt, and 169 instead of 283 ns in the slowest sample then seen). Fifth, the bench's loads, first 1 to 2 pF set by guess, were set from the gate areas of the op-amp's bias nets. That made the start-up slower (155 ns at tt, 202 ns at ss), and a series device of 0.42/0.7 brought it to 30, 186 and 122 ns at tt, ss and ff, with 2 of 30 samples still over 200 ns (215 and 236 ns). Those two samples settled within 2% well before 200 ns, and only the charging spikes of VDDM fell outside the band later, so the bench now reads the current from the copy of a master slot, which gave 64, 192 and 116 ns at tt, ss and ff.

The planted fault bias_startup_left_out.patch leaves the start-up device out. With it the reference starts neither after the release nor within the 4 us that the ramp run leaves after the end of the ramp (scratch runs at tt, ss and ff), and signoff's faults check finds bias_startup_release at 999 ns, the whole run, at tt, ss and ff (`signoff run signoff/pga.toml`, run of 2026-12-25 on commit ae758e6). Before the pull-down on RX, leakage started the reference about 1.1 us after the end of the ramp.

### Record of attempts

The resize and the start-up were both searched on scratch copies of the cell with the bias bench. The resize started from branches of about 14 uA, which met the spread at tt but started 195 to 536 ns after the release at tt, ss and ff. Its attempts, some judged from sensitivities (each group's gate shifted by 1 mV) rather than from 30 samples, were these:

| Attempt | Spread at tt / ff | Start-up after the release | What it showed |
|---|---|---|---|
| Branches of about 14 uA, a pair of 32 and 256 um2 at a size ratio of 8, strongly inverted pfets of the trim finger (0.42/4), trim mirror on RG | 5.0% / not run (sensitivities) | 780 ns at tt | RG carried about 2 pF of gates, and a trim finger of another width than the reference pfets let the trim ratio move by 12% over the corners |
| The same with the buffer branch from RND and pfets of 2/2.5 | 6.9% / 9.0% | 300 to 500 ns | The buffer took the trim mirror's gates out of the loop. With the drain of RNB on RG, the current rose by 9 to 20% from tt to ff, and by 3.6% for a 5% rise of the supply; the cascode RNK brought every corner within 8% of tt |
| Reference pfets degenerated by triode pfets with their gate on PD | 4.7% / 6.9% (sensitivities) | not run | Half the ratio error at the same area, but RG fell to 0.32 V at ss, so that RNK left saturation, and the degeneration weakened at ff |
| A pair of 64 and 2048 um2 at a size ratio of 32, pfets of 3.2/6.4 | 1.8% / 3.8% | 430 to 640 ns | Well inside the spread limit, but the larger RA and RG slowed the loop |
| Start-up detectors on a copy of RNB, on RD and on both in series, and a boost of RH from a detector on VBN | | 200 to 990 ns | None kept its margin at every corner, and none started faster than the detector on RA |
| Built sizes with the pull-up of the detector gated by PD | 4.3% / 5.8% | 205 to 275 ns, 11 of 30 samples at ff toggling until the end of the run | At ff and -40 C the pull-up came within a few percent of SN's current at the operating point, so its gate moved to RA |

The start-up attempts ran on copies of the cell of commit e81928c with the release transient of the bias bench (its header, loads and master copy, with the cell's subcircuit replaced), without mismatch unless a row says so, on 2026-12-25. Each figure is the time from the release to 2% of the final master current in ns. Where a row spans several sizes, it gives the range over them.

| Attempt | tt | ss | ff | ss_cold | What it showed |
|---|---|---|---|---|---|
| Start-up as at commit e81928c | 152 | 198 | 209 | 294 | The figures before the change |
| Start-up device's source on VSS instead of RA, series device switched off by the detector (series device 2/0.5 to 0.42/4) | 259 to 369 | 326 to 395 | 247 to 336 | 322 to 385 | 40 to 60 uA left RG, RA (about 2.7 pF) charged through RPA alone, and the master current overshot to 2.6 times its final value before the detector tripped |
| Series device switched off by the detector, source on RA | 147 | 199 | 212 | 289 | Stops the backward conduction of the start-up after the trip, and little else |
| An extra nfet (gate on RA, 12 to 96 um wide) from RG to ground while the start-up runs | 168 to 178 | 150 to 196 | 217 to 225 | 299 to 373 | Too weak at the stall of ss_cold, and more overshoot at ff |
| Detector nfet of 5 to 36 um, pull-up of 0.42/10 to 0.42/20, series device of 2/0.5 to 1/1 | 152 to 992 | 167 to 247 | 144 to 982 | 294 to 342 | The time jumped by 100 ns and more for small changes, because it hangs on the instant at which the start-up lets go |
| The start-up gate driven by an ideal switch at a set time, 24 to 89 ns after the release | 182 to 476 | 187 to 378 | 149 to 383 | 300 to 999 | No cut time suits every corner; at ff a cut at 30 ns gave 149 ns and one at 28 ns 261 ns; an early cut at ss_cold let the reference fall back to zero |
| Start-up gate driven straight from SY, without the inverters | 144 to 211 | 175 to 295 | 112 to 198 | 248 to 368 | The start-up stayed partly on, with final currents from 0.56 to 2.2 times the right value, except with the detector as built |
| A pfet follower from RG onto RH (0.42 to 8 um), always on or on only while the start-up runs | 151 to 170 | 205 to 211 | 212 to 218 | 293 to 295 | RH fell sooner, but the reference's own overshoot set the time |
| RNC's gate stepped to the final RD at the release (an ideal reference) | 142 | 146 | 142 | 143 | The buffer branch and VBN alone. With RNC of 4 and RPH of 31 fingers 124, 126 and 122 ns, with 6 and 46 fingers 101, 105 and 99 ns, not taken for their 1.5 and 4.6 uA |
| A second buffer pair (3 or 6 RNC fingers with 23 or 46 RPH fingers) switched in for 60 to 120 ns after the release | 271 to 360 | 219 to 374 | 209 to 395 | 318 to 446 | Its gates loaded RD; with the ideal reference above it gained only 18 ns |
| Pull-down on RX while SZ is high (0.42/3 to 2/0.5), detector nfet of 9 to 84 um | 137 to 234 | 159 to 296 | 122 to 238 | 276 to 351 | The time now follows the sizes smoothly; a weak pull-down (0.42/2 to 0.42/3) with a detector nfet of 40 to 72 um did best |
| Random searches over the sizes of the start-up, the pull-down and an ideal capacitor of up to 2 pF on RX (121 sets, each also run with a few mismatch samples at tt and ff); the figures are those of the chosen set, with 1.5 pF | 137 | 179 | 139 | 282 | No set stayed under 172 ns in its slowest case, which moved from ff to ss as the others improved. The chosen set took 125 to 145 ns in 30 samples at tt and 124 to 173 ns at ff |
| Random search with ff_hot_low (ff, 1.425 V, 85 C) among the cases (60 sets); the figures are those of its best set, without capacitor (pull-down 0.42/2, detector nfet 40 um, pull-up 0.42/10, series device 2/0.7, native device 1/0.9) | 157 | 165 | 160 | 301 | 154 ns at ff_hot_low, but 127 to 211 ns in 30 samples at ff (four samples over 185 ns), against 124 to 173 ns for the chosen set |
| The chosen set with MIM capacitors on RX: one of 25 by 25 um, one of 27 by 27 um, two of 20 by 20 um, two of 22 by 22 um | 145, 138, 132, 121 | 179, 181, 183, 186 | 176, 147, 142, 130 | 283, 278, 274, 256 | A smaller capacitor loses at ff, where the MIM is at its low corner, and a larger one at ss, so two of 20 by 20 um were built. These ss_cold runs took the MIM at its high corner, as at ss, where the crossing takes it typical |

The built set came out at 132, 183 and 142 ns at tt, ss and ff, 121 to 165 ns in 30 samples at tt and 126 to 174 ns at ff, and 279 ns (252 to 306 ns in 30 samples) at ss_cold, as in the table of the rows above. At the other crossings it takes 196.2 ns at ff_hot_low (147 ns before the change), 179.0 ns at ss_low_rc and 124.7 ns at ff_high_rc (`signoff sim signoff/crossings/pga.toml bias --schematic --samples 0`, run of 2026-12-25 on commit f898a16), so ff_hot_low, where the start-up at ff and 85 C overshoots, now has the least room after ss. The loop bench's starting guess for SY was lowered to 0.004 V with the wider detector nfet. Every loop figure of `signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0` then stays within 0.003 degrees and 0.001% of the run before the change (runs of 2026-12-25 on commits e81928c and 947cab5).

### Standby bench

benches/standby.sp holds the whole PGA with PD high and CLK stopped low and prints the current from VDD and VCM (ipd_ua), which the stretch row powerdown_current holds to 1 uA, and the current of the start-up device on its own (startup_device_na). With the control, the phase generator, the ROM stand-in and the decoder in the top cell it gives 0.111, 0.291 and 0.013 uA at tt, ss and ff, and the start-up device carries 0.018 nA at most (ss) (`signoff sim signoff/pga.toml standby --corner C --schematic --samples 0`, runs of 2026-12-25 on the working tree that became commit d05432b). The figure at ff depends on how ngspice reaches the operating point: one run on the way gave 0.129 uA after dynamic gmin stepping, where source stepping gave 0.013 uA and direct Newton with 500 iterations 0.037 uA on the same deck, with every node within 0.2 mV. The difference sat in the four pfets of one inverter of the phase generator, whose output has no DC load, so it is a residue of the stepping, not a current of the circuit. With the gates' pfets at 0.35 um the same top cell drew 1.04, 1.59 and 0.26 uA; a split of the supply by instance at ss put 1.12 uA in the control (0.27 uA in its seven word latches alone), 0.26 uA in the phase generator, 0.14 uA in the decoder and 0.10 uA in the ROM stand-in. The top cell before the join, with the stand-in logic, drew 0.14, 0.21 and 0.04 uA.

## Control and phase generator

The control of the PGA is built from PIPLA's own gates (pga_inv, pga_nand2, pga_nor2, pga_nand3, pga_xor2, sized copies of some of them, and the flip-flop pga_dffsr with asynchronous set and reset). Their nfets are 0.35 um long and their pfets 0.5 um: an off pfet_01v8_lvt of 1 um leaks 2.9 nA at 0.35 um and 0.31 nA at 0.5 um at tt and 27 C (4.7 and 0.80 nA at ss and 85 C), while the nfet_01v8_lvt of 0.42/0.35 leaks 2 to 4 pA (ngspice op runs of one device at Vgs = 0 and |Vds| = 1.5 V, 2026-12-25). With pfets of 0.35 um the joined top cell drew 1.04 uA at tt and 1.59 uA at ss in power-down, over the 1 uA of powerdown_current, most of it in the control's flip-flops, parity tree and sense inverters (Standby bench, above). pga_control holds the PD synchronizer, the wake sequencer, the trim and code latches and the GAIN_SEL selection of the code. pga_phases makes phase 1, phase 1e and phase 2 from CLK, and holds phase 1 on and phase 2 off while its input RUN is low. pga_romstub stands in for the ROM and returns fixed words, one of them with wrong parity, until the ROM exists. pga/control.tcl and pga/phases.tcl build these cells, and pga/netlist.tcl has xschem netlist them with the rest.

PD high sets the synchronizer and resets the sequencer at once, without a clock, and loads trim 8 and code 0 into the latches. The control has no power-on reset, so hold PD high while the supply comes up, and release it once the supply is settled. After the release, which the synchronizer takes on two falling CLK edges, the sequencer reads the word at PROFILE[3:0] (precharge while CLK is low, evaluate while it is high, latch on the falling edge), reads it once more when its parity is wrong, raises CMFB_PRESET for one clock period and then raises RUN, which releases the phase generator. The picture below shows one wake sequence at tt from the control bench's circuit. It is generated by doc/wake_diagram.tcl with ngspice's gnuplot command (traces from the bottom: CLK, PD, ROM_EN, RUN, CMFB_PRESET, PH1, PH2).

![Wake sequence](pictures/wake.png)

The control bench (benches/control.sp) runs pga_control and pga_romstub alone, with estimated loads on their outputs: 50 fF on each bitline, 5 fF on each trim output, 20 fF on each code output and 100 fF on CMFB_PRESET. Its CLK has a period of 100 ns. The phases bench (benches/phases.sp) runs pga_phases alone, with 200 fF on each phase and its complement and 50 fF on phase 1e and its complement. The phase generator left the control bench because it doubled that bench's run time.

PIPLA's own rows in signoff/pga.toml hold the figures below at every corner and, as the rows ending in _mc, over 30 mismatch samples at tt.

| Row | Limit | tt | ss | ff | 30 samples |
|---|---|---|---|---|---|
| control_gap_rise, phase 1 falling to phase 2 rising (ns) | at least 1.5 | 3.23 | 4.55 | 2.24 | 3.21 to 3.27 |
| control_gap_fall, phase 2 falling to phase 1 rising (ns) | at least 1.5 | 3.51 | 5.00 | 2.41 | 3.47 to 3.53 |
| control_wake_word, latched word equals the stand-in's for releases 0.1, 49.9, 50.1 and 99.9 ns after a falling CLK edge | 1 | 1 | 1 | 1 | 1 in all |
| control_wake_run, release of PD to RUN (ns) | at most 500 | 352 to 402 | 353 to 403 | 351 to 401 | 352 to 402 |
| control_wake_sequence, whole sequence (one read, the word, one preset of one period that ends as RUN rises) for the four release offsets | 1 | 1 | 1 | 1 | 1 in all |
| control_stopped_clock, whole sequence when CLK stops right after PD rises | 1 | 1 | 1 | 1 | 1 in all |
| control_short_pulse, whole sequence after a PD pulse shorter than a clock period | 1 | 1 | 1 | 1 | 1 in all |
| control_parity_reread, reads of a word of wrong parity | 2 | 2 | 2 | 2 | 2 in all |
| control_presets_held, every latch at its preset while PD is high | 1 | 1 | 1 | 1 | 1 in all |
| control_gain_select, GAIN_SEL high puts GAIN on the code, low puts the latched code back | 1 | 1 | 1 | 1 | 1 in all |

The corner figures come from `signoff sim signoff/pga.toml BENCH --corner CORNER --schematic --samples 0`, with BENCH control and phases, runs of 2026-12-25 on the working tree that became the commit adding KLU to the control deck, and the 30-sample figures from the CI run of a clean clone of commit ddd0882 (doc/ci_budget.md). tests/phases_vs_hand.tcl adds up the delays of the gates along each path of the phase generator, each simulated alone at tt, and holds the sums within 0.1 ns of the phases bench. The two gaps differ by 0.27 ns at tt on purpose, so that the test sees a swapped edge.

The planted faults control_sync_set_left_out.patch (the synchronizer's asynchronous set left out) and control_reread_left_out.patch (the parity re-read left out) must fail control_stopped_clock and control_parity_reread; signoff's faults check runs them, and in the CI runs of commits 4c51292 and 49193b0 both were caught.

### Joining the control

The top cell places pga_control, pga_romstub, pga_phases and pga_decoder. The loop bench does not: in the amplify phase the control, the ROM stand-in and the phase generator are static, and with them the top cell has 2650 devices against about 1240. One loop run of the joined top cell took 345 s at tt on one core against 36 s, on the branch control-wip (commit 8594a88, 2026-12-24), because ngspice solves the operating point again before each of the 8 ac sweeps of a code and each solve took 74 Newton iterations. The loop bench therefore wires the analog cells and the gain decoder itself (Loop bench, below).

The gates' pfets went from 0.35 to 0.5 um with the join, for the standby current (above). That slowed the phase generator's feedback chains, so their delay pairs went from 7, 4 and 4 (back to phase 1, back to phase 2, and phase 1e's lead) to 5, 3 and 3. The sequencer's PD buffer became a fourfold inverter, because the minimum one, which drives the set or reset input of every flip-flop, took more than the 5 ns that control_presets_held allows at ss once the pfet gates had grown. The control rows above come from runs with these changes. The decoder drives the switch gates of feedback groups 3 to 5 with fourfold gates, because a minimum inverter let the gate of the two x16 output switches fall 1.52 ns after phase 2 at ff, which left 0.69 ns of the gap (design review case 46). Groups 0 to 2, of one and two units, keep minimum gates, which keeps the loop bench's run time near that of the former bench. tests/test_top.tcl reads the top cell's netlist and checks every planned link between the control, the ROM stand-in, the phase generator, the decoder and the analog cells, since the loop bench, which drives those nets from sources, cannot see a swap of two trim bits that the word holds equal.

### CMFB preset

Each CMFB cell has three preset switches (switch_n05p1): one from each sense plate to REFCM and one from the shared control plate to REFBIAS, on while PRESET is high, with a local inverter for PRESETB. The refresh caps need none, because the phase generator holds phase 1, which puts them across the references, until RUN rises. CMFB_PRESET is high for the one clock period before RUN. In pga_cmfb1 the sense plates are the first-stage outputs V1P and V1N (REFCM is VREP) and the control plate is the tails' gate net CMFB1 (REFBIAS is VBN); in pga_cmfb2 they are OUTP and OUTN (VCM) and the second-stage loads' gate net CMFB2 (VBP2).

analysis/preset.tcl runs the top cell at tt from the PD-high operating point, releases PD at 20 ns with CLK at 10 MHz, code 0 and zero input, and measures the output common mode 1 ns before the end of the first amplify phase after the preset and of the run's last one (2.5 us). Its option `-patch` runs a copy of the sources with a patch applied; tests/faults/cmfb_preset_left_out.patch takes the three preset switches out. The run takes about 6.5 minutes on one core. tests/test_preset.tcl checks its reading of the run on made-up outputs. The preset does not do its job yet:

| Run | First amplify phase less settled (mV) | Settled (mV) |
|---|---|---|
| As built: preset one period before RUN | -691.0 | -2.40 |
| Copy without the preset switches | -747.3 | -2.61 |

These come from `tclsh analysis/preset.tcl` and `tclsh analysis/preset.tcl -patch tests/faults/cmfb_preset_left_out.patch`, runs of 2026-12-25 on commit 0debfd3. The output common mode still moved by 0.34 and 0.46 mV in the run's last cycle. Node waveforms of scratch copies of the run show why. Before the preset the stage nets sit at the rails: the tails' gate net at 0 V and the loads' gate net at VDD from power-down, the first-stage outputs near VDD with no tail current, and the outputs near 0 V. The preset then hangs these nets, several pF with the Cc array, on the references VREP, VBP2 and VBN, which are diode nodes of 10 to 19 uA. In the last 20 ns of the preset VREP was 31 to 35 mV over its point, the first-stage outputs 27 to 33 mV above VREP, and the outputs at 0.28 to 0.34 V, since switches of a few kohm cannot hold them against the stages' currents. Two attempts, each on a scratch copy of the top cell with the same run:
- VICM held at 0.8998 V by a bench source, to rule out its slow charge (below): -690 mV at the end of the first amplify phase, so VICM does not cause the miss.
- The preset held from the rise of PD until RUN rises, so that every stage net starts at the same rail as its reference and follows it up, and a wake boost of four more VICM branches into four more copies of its diode while RUN is low: -737.5 mV. VREP and VBP2 were still 70 mV and 0.40 V from their points when the preset ended, 380 ns after the release, because the stage nets now slowed them from the start.

The preset can only work once the references can drive the stage nets within the wake, with buffers or boosted replica branches during the wake, or once the SC loops run for several clock periods before the first sample that counts. That is for the next design step, and the case stays on signoff/pending (unbuilt:pga:case:cmfb_preset).

The same runs show a second wake problem. After the release VICM has to charge both sampling arrays' top plates, about 6.8 pF, from 0 V through the phase-1e switches, with its 19 uA branch. At tt it reached 0.81 V of its 0.90 V when the first sampling phase ended, 455 ns after the release. The wake boost of the second attempt brought it to 0.897 V 230 ns after the release, 24 mV over its level while the boost ran. That case stays on signoff/pending too (unbuilt:pga:case:vicm_wake).

## Loop bench

The loop bench holds the PGA in its amplify phase and sets each code in turn. It wires the top cell's analog instances (bias, core, both CMFB cells, the sampling network) and the gain decoder itself, as the top cell does, but breaks the loop at both op-amp outputs and at both CMFB control nets. pga/netlist.tcl writes both from one list of connections. The bench holds no control, ROM stand-in or phase generator: its sources drive the phase nets (phase 2 high, phase 1 and 1e low), CMFB_PRESET low, the decoder's CODE[2:0] from the code it sets, and TRIM[3:0] from the word it names, 0x0045 at PROFILE 0 of the ROM stand-in, whose bits 3 to 6 give trim 8.

DC servos hold the nets that have no DC path. Each summing node is held at VICM plus beta of the code times its own side's output less VCM (up to 0.15 V, below), which is the DC image of the capacitor network, with beta = Cf/(Cf + Cs + 0.22 pF). Each CMFB control net is held at its reference bias plus the sensed common-mode error. Each servo drives its node through a noiseless 10 Gohm resistor from a high-gain integrator, so the leakage of the off switches cannot move the point, and the resistor alone is seen at signal frequencies.

Newton starts from guesses (.nodeset) at the amplify-phase point of slow transistors, 1.425 V and -40 C: the summing nodes, outputs and CMFB nets, and every bias net including the reference's inner nodes. From them the operating point of every code converges without gmin stepping at tt, ss and ff and at the four crossings (runs of 2026-12-25 on commit 22885db: `signoff sim signoff/pga.toml loop --corner tt,ss,ff --schematic --samples 0` and `signoff sim signoff/crossings/pga.toml loop --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic --samples 0`). The bench has a second solution, with both outputs near 0.24 V and the summing nodes near 0.40 V, where the summing-node servos follow the low outputs and starve the input pairs; gmin stepping from guesses far from the point finds it at ss, 1.425 V and -40 C. So the output term of those servos stops at 0.15 V from VCM, past every point that the guard accepts (50 mV of common mode and half of 0.2 V of differential output), which removes that solution and leaves every accepted point as it was.

Without the control, the ROM stand-in and the phase generator, one loop run at tt took 28.5 s on one core, against 39.9 s for the bench of commit e81928c, which held the stand-in logic (`taskset -c 3 signoff sim signoff/pga.toml loop --corner tt --schematic --samples 0`, both on 2026-12-25 with other runs on the machine, the new one on the working tree that became commit 0debfd3). At ff the same two decks, run with ngspice alone on one core each, took 142 s and 129 s. The start-up change of the bias reference (Bias generator) and the decoder's fourfold drivers (Joining the control) then brought the run at tt to 46.5 s, against 45.8 s for the deck of e81928c run beside it with ngspice on another core (2026-12-25, on the working tree that became commit d05432b), 1.02 times as long. Against the CI run of a clean clone of e81928c at tt, ss and ff, every margin of the bench of 0debfd3 moved by at most 0.04 degree, the open-loop gain by 0.0001 dB and the output common-mode error by 0.03 mV, and the CMFB loops' gains at 100 kHz by up to 0.18% (cmfb_out_low_gain 43.622 to 43.543 at ss, code 0). A copy of that deck at tt without the CMFB preset switches agreed with the former bench within 0.003 degree and 0.08%. So the preset switches, whose off state loads the sense and control nets, move those gains, and leaving out the control moves no figure. The start-up change and the fourfold drivers move cmfb_first_pm_deg at code 5 and tt by 0.12 degree more (104.07 to 104.19), through the off preset switch that couples the first stage's control net to VBN and through the drivers' lower impedance on the switch gates; every other figure of the run at tt stays within 0.02 degree and 0.14%.

At each code the bench prints the operating point and the decoded thermometer bits. It gives no margin, and ends the run with an error, when a summing node is more than 5 mV from its servo target, the output common mode is more than 50 mV from VCM, the differential output exceeds 0.2 V, the bits differ from the code that it set, or the trim that the bias cell's own inverters see (op_trim) differs from the word's (op_trim_set). tests/test_loop_guard.tcl runs the guard on values just inside and just past each bound. It then runs the following:
- A double-injection probe (voltage and current injection in antiphase at both outputs, combined as Middlebrook did), which gives pm_deg.
- An open-loop run with both outputs broken alike, a second sampling network loading the op-amp, and the input driven in antiphase. Its margin is subtracted from pm_deg to give pm_gap_deg. The same broken loop at 100 Hz gives the op-amp's open-loop gain, open_loop_gain_db, from its inputs to its outputs, which PIPLA's own row holds to at least 76 dB.
- A double-injection probe at each CMFB control net, which gives cmfb_first_pm_deg and cmfb_out_pm_deg, and the magnitude of each loop gain at 100 kHz, cmfb_first_low_gain and cmfb_out_low_gain.

tests/test_loop_probe.tcl runs the same probe lines on a two-stage macromodel whose loop gain is known, and requires its margin within 0.1 degree of the exact one. make test compares the servo point with a transient of the top cell's analog cells, decoder and phase generator, running as the control leaves them after a wake, at codes 0 and 5 (tests/test_pga.tcl). Both decks add the same bench-only offset of 2 mV in series with the op-amp's positive input, and place their instances in one order, so that they draw the same mismatch sample of the seed, and compares pm_deg at code 1 and the open-loop gain at code 0 with the hand analysis once sign-off has run (tests/loop_vs_hand.tcl).

The common-mode loops measured at their control nets have a loop gain below zero at low frequency at codes 0 to 3. This happens because the summing-node common mode follows the output common mode through the feedback caps, with beta near 1 at code 0, and moves the drains of the tails. The local loop through that path is positive, so the probe sees its forward gain with the sign turned. The margin is read where the loop gain crosses one, and it follows the magnitude of the loop gain at low frequency, where a magnitude of one would be a latch. The bench therefore also prints that magnitude at 100 kHz for each CMFB loop, and PIPLA's own rows hold it to at least 2. Neither figure shows how the real switched CMFB settles, because the servos force a balanced DC point, so a clocked common-mode start-up test must also show the common mode settling at every code and corner. That test is not built yet, and it stands on signoff/pending.

## Loop bench results

The figures below come from `signoff sim signoff/pga.toml loop --corner tt,ss,ff --schematic --samples 0` and `signoff sim signoff/pga.toml loop --corner tt --schematic --samples 30`, runs of 2026-12-25 on commits 22885db and 97cf166, whose circuits are the same. Each gives the least value over the six codes, or the range where the row bounds both sides.

| Row | Limit | tt | ss | ff | 30 samples at tt |
|---|---|---|---|---|---|
| phase_margin (deg) | at least 55 | 61.8 | 66.0 | 59.9 | 59.9, every sample with a figure |
| phase_margin_crosscheck (deg) | -5 to 5 | -1.96 to -0.002 | -1.72 to -0.002 | -2.10 to -0.002 | |
| cmfb_first_margin (deg) | at least 55 | 91.3 | 92.1 | 88.6 | 89.6 |
| cmfb_out_margin (deg) | at least 55 | 89.5 | 85.9 | 90.7 | 89.2 |
| cmfb_first_low_gain | at least 2 | 6.06 | 8.28 | 4.37 | |
| cmfb_out_low_gain | at least 2 | 6.95 | 7.13 | 6.77 | |
| open_loop_gain (dB) | at least 76 | 89.7 | 79.0 | 93.6 | |
| output_cm_error (mV) | -50 to 50 | -0.5 to 2.3 | -3.4 to -0.1 | 2.0 to 4.3 | -18.9 to 22.8 |

tests/loop_vs_hand.tcl holds the phase margin at tt within 10 degrees of the hand analysis at code 1 and within 3 degrees at code 5 (doc/design_review.rst, case 31); the code-5 case is a listed miss (What the sizing meets).

The crossings of the operating range run the same bench with `signoff sim signoff/crossings/pga.toml loop --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic --samples 0` (run of 2026-12-25 on commit 22885db, whose circuit is the present one). They are not part of CI. The row crossing_phase_margin of signoff/crossings/pga.toml holds the margin at ss_cold to 55 degrees; the other rows apply there as at every corner.

| Row | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| phase_margin and crossing_phase_margin (deg) | at least 55 | 82.3 | 63.3 | 60.5 | 65.3 |
| cmfb_first_margin (deg) | at least 55 | 89.0 | 91.6 | 91.5 | 90.7 |
| cmfb_out_margin (deg) | at least 55 | 83.6 | 93.3 | 88.3 | 91.5 |
| open_loop_gain (dB) | at least 76 | 94.1 | 71.5, missed | 79.0 | 93.6 |
| output_cm_error (mV) | -50 to 50 | -7.6 to -5.1 | 0.9 to 4.0 | -3.4 to -0.1 | 2.0 to 4.3 |

The open-loop gain at ff_hot_low misses at every code and stands on signoff/pending under open_loop_gain.

With the primitives' extracted netlists from `signoff run signoff/prims.toml` put in place of their schematics in copies of the same decks, the least phase margin over the codes was 57.9 degrees at tt, 62.0 at ss, 56.0 at ff and 76.8 at ss_cold, each at code 1 except ss_cold (code 0), against 56.9 at ff for the switches before commit 22885db in the same kind of copy (scratch runs of 2026-12-25 on commit 22885db). The PGA cells themselves have no layout yet.

## Output common mode in mismatch

With the bench's former guard of 5 mV on the output common mode, and the former bias reference, 21 of the 30 mismatch samples gave no margin, because their output common mode sat 5 to 29 mV from VCM at one code or more. The study below was made then; the guard is now 50 mV (Loop bench). Both CMFB circuits sense with a gain of one, so the output common mode rests at VCM plus the offset that the second stage needs at its load gate, which its replica does not provide. analysis/cm_spread.tcl runs the loop bench's operating point at codes 0 and 5 over the same 30 samples at tt, and leaves out the mismatch of chosen devices by giving them a huge mult (which scales only the kit's mismatch term). The table below comes from its run of 2026-12-24 on the sign-off samples of the commit before the bias generator, when a stand-in with a single-finger second-stage replica fed the op-amp; the bias generator keeps that replica.

| Study | Code | Mean (mV) | Sigma (mV) | Worst (mV) | Outside 5 mV | First-stage sigma (mV) |
|---|---|---|---|---|---|---|
| as_built | 0 | 5.80 | 11.37 | 27.79 | 17 of 30 | 3.38 |
| as_built | 5 | 2.69 | 10.46 | 28.38 | 16 of 30 | 2.46 |
| no_second_replica | 0 | 2.76 | 5.58 | 17.73 | 14 of 30 | 3.38 |
| no_second_replica | 5 | -0.16 | 3.81 | 10.53 | 5 of 30 | 2.46 |
| no_bias | 0 | 2.59 | 4.03 | 10.21 | 11 of 30 | 1.94 |
| no_bias | 5 | -0.37 | 2.02 | 4.10 | 0 of 30 | 0.53 |
| no_bias_no_second | 0 | 2.39 | 2.65 | 7.56 | 3 of 30 | 1.94 |
| no_bias_no_second | 5 | -0.67 | 0.69 | 2.24 | 0 of 30 | 0.53 |
| no_bias_no_unit1 | 0 | 2.49 | 2.13 | 7.48 | 3 of 30 | 0.03 |
| no_bias_no_unit1 | 5 | -0.39 | 1.82 | 3.42 | 0 of 30 | 0.50 |

The single-finger replica of the second stage (XNR2 and XPB2 of pga_bias) carries most of the spread. A hand calculation with the kit's mismatch coefficients (5.46 mV um for the nfet and 10.9 mV um for the pfet) gives 8.0 mV for XNR2 and 3.85 mV for XPB2, and the gm ratio of the second stage's nfet to its load of 1.36 at code 5 (from the operating point) turns them into 11.5 mV at the output. The study attributes 9.7 mV to them. With the bias stand-in free of mismatch, the second stage and the always-on first-stage unit still leave 4.0 mV at code 0 in about equal parts, plus a mean of 2.6 mV. A bias generator whose replica and mirrors add no mismatch could therefore bring code 5 inside the guard, but not code 0. The present bias generator keeps the single-finger replica. The rows stay on signoff/pending, and design review case 27 names the change of plan that meeting them needs.
