Design review
=============

This table records the design review of the PIPLA architecture, made before any design work began. Each row gives a fault that a concrete case exposes in the plan, its severity, and the change made to the plan. Every fix is now part of the PIPLA architecture, and none of them relaxes a row of the specification. No project bench has run for any of these findings yet. The primitive library and the hand analysis of the PGA (analysis/hand.tcl, whose tests are in tests/test_hand.tcl) are built at present, so a finding whose part does not exist yet names the pending row that holds it in the list CI prints (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At code 1 (6 dB) the second stage drives about 2 pF, which is the 1 pF load plus 0.84 pF from Cf in series with Cs+Cp plus wiring, while gm2 is cut to 0.707 gm20. A gm2 sized for 1.5 beta*omega1 at code 5 into 1 pF gives omega2 of only 0.9 to 1.5 beta*omega1 at code 1. With the right-half-plane zero near 230 MHz the phase margin is 49 to 54 degrees, and settling at the slow corner stretches to 44 to 49 ns.
     - blocker
     - gm2 is sized at code 1 with its real load and the zero, so that omega2 is at least 2 beta*omega1 at every code and corner. That needs about 180 uA per side at codes 4 and 5 and 90 uA below, and about 0.75 mA in all at code 5. The Cc series switches act as the nulling resistance and are sized near 1/gm2. The hand analysis prints the load, omega2/(beta*omega1), the phase margin and the slewing time of every code.
     - * doc/hand_analysis.md, whose budget table holds omega2/(beta*omega1) of at least 2 and a phase margin of at least 60 degrees at every code and corner with the real load and the Cc switches (the sizing of doc/pga.md meets both)
       * tests/test_hand.tcl: "beta at code 5 carries the summing-node parasitic", "equation (7) agrees with the two-pole loop gain at code 1", "a right-half-plane zero lowers the margin by its phase at the crossover", "a left-half-plane zero on the second pole leaves a one-pole settling"
       * the loop bench (benches/loop.sp) at every code, at tt, ss and ff and in 30 mismatch samples, on the schematic (rows phase_margin and phase_margin_mc of signoff/pga.toml)
       * ``pga:spec:phase_margin`` and ``pga:spec:phase_margin_mc``, pending until the layout exists
       * ``pga:spec:settling`` and ``pga:spec:settling_mc``, pending until the step bench exists
   * - 2
     - An off Cc group stays tied to a stage output by one plate while its other plate is held at the output common mode. At code 5 the off groups add 13/3 Cc0 (0.65 pF) to the output, and the phase margin drops to about 49 degrees.
     - major
     - Every switchable Cc group has a series switch at both plates, and both plates of an off group are held at the output common mode. An off group then loads neither the first-stage output nor the output.
     - * pga/netlist.tcl draws every switchable Cc group of pga_core with a switch_n07p14 at both plates and a switch_n05p1 from each plate to VCM
       * the loop bench at codes 3 to 5 (row phase_margin, on the schematic)
       * ``unbuilt:pga:layout:cc_array``
   * - 3
     - The PGA stores no offset, so its output is G*Vin + Vos/beta. An input offset sigma of 1.4 mV for a 40 um2 pair becomes an output offset sigma of 47 mV at 30 dB. That is 12% of a 0.4 V step and about 1 dB of apparent gain error when the gain comes from a single step. A 70 dB open-loop gain and a 1% Cf ratio error would already use 0.18 dB of the 0.2 dB limit.
     - blocker
     - The gain is taken from a positive and a negative step as ``(Vout+ - Vout-)/(Vin+ - Vin-)``, in which the offset cancels. The offset is printed as a figure of its own in a stretch row without a limit. The open-loop DC gain must be at least 76 dB at every corner.
     - * doc/hand_analysis.md, whose budget table holds the open-loop DC gain to at least 76 dB at every corner, and which prints the static gain error and the output offset sigma of every code
       * tests/test_hand.tcl: "the open-loop gain follows the cascode and load resistances", "the static gain error at code 5 follows beta and A0", "the output offset sigma at code 5 follows the pair and load areas"
       * ``unbuilt:pga:spec:gain_error``
       * ``unbuilt:pga:spec:gain_error_mc``
       * ``unbuilt:pga:spec:output_offset``
       * ``unbuilt:pga:spec:output_offset_mc``
   * - 4
     - The loop and noise benches have no true operating point. The gain code lives only in latches that a transient ROM read loads, and the summing nodes and SC CMFB nodes have no DC path. ngspice puts them at VDD/2 through gmin, or an offset of 0.13 mV drives the open differential loop to a rail. The .ac and .noise results then describe a bias that the circuit never has.
     - blocker
     - The GAIN_SEL and GAIN[2:0] inputs set the code statically, and CLK is held high for the amplify phase. Bench-only noiseless DC servos tie the labelled summing and CMFB nets to their references, and the benches print those operating points. A bench gives no margin figure when an operating point lies more than 5 mV from the held amplify phase of the step bench.
     - * the loop bench: GAIN_SEL and GAIN set the code, CLK is held high, DC servos hold the summing and CMFB nets, and it prints the operating points and the decoded bits and gives no margin when they leave the guard
       * tests/test_pga.tcl: "the servo point at code 0 agrees with the held amplify phase within 5 mV" and the same at code 5
       * ``pga:spec:output_noise`` and ``pga:spec:output_noise_mc``, pending until the noise bench exists
   * - 5
     - The CMFB charge cannot be kept through power-down. PD takes the control gates to the rails, an off lvt pfet leaks 1.5 nA at 27 C and 26 nA at 85 C, and at the first power-up there is no charge at all. Converging from 0.5 V at a ratio of 0.8 per cycle takes 10 to 18 cycles, which is past 1 us. A wake bench built on the hold claim would not start from the state the circuit really has.
     - major
     - The hold claim is dropped. Every CMFB sense capacitor is preset across its references in the cycle after the ROM read, once the trimmed bias has settled. The wake bench starts from the PD-high operating point without .ic, and the wake sequence is budgeted step by step at about 500 ns.
     - * ``unbuilt:pga:spec:wake_time``
       * ``unbuilt:pga:spec:wake_time_mc``
   * - 6
     - PD is asynchronous to CLK, but the ROM read followed the CLK levels. A release 10 ns into a CLK high phase evaluates bit lines that were never precharged and reads 0xFFFF (code 7, trim 15). A release just before CLK rises gives a runt precharge and can leave the controller metastable.
     - major
     - Two flip-flops on the falling CLK edge synchronize PD, the ROM is read in the first whole low phase after that, and a parity error triggers one more read. The specification runs the wake row at PD offsets of 0.1, 49.9, 50.1 and 99.9 ns after a falling CLK edge.
     - * ``unbuilt:pga:spec:wake_time`` (every pd_offset)
   * - 7
     - Only the op-amp outputs were shorted in phase 1. The open-loop first stage, with a unit gain near 350 and 1 to 2 mV of offset, rests against a rail. At code 0 Cc then carries 0.14 to 0.24 pC into the amplify phase, which adds 4 to 7 ns of slewing and pushes settling_mc at 0 dB to 40 ns or beyond.
     - major
     - The first-stage outputs are shorted together in phase 1 as well, so that Cc is discharged at the start of every amplify phase.
     - * pga_core has the phase-1 switches S1 (switch_n1p2 across V1P and V1N) and S2 (switch_n2p4 across OUTP and OUTN)
       * ``pga:spec:settling_mc`` (code 0) and ``pga:spec:settling``, pending until the step bench exists
   * - 8
     - Two of the planted faults cannot fail their rows. The thermal output noise (4/3) nf kT/(beta Cc) does not depend on gm1, so a stuck-off unit raises the noise by about 1% rather than 9%. Dropping one Cc0/3 unit at 0 dB costs only about 1.5 degrees of phase margin. The gm2 fault scales gm2 by 0.707, not by 0.5.
     - major
     - The specified fault entries stay as they are, and the design is not weakened to catch them. The two predicted misses are listed as pending from the start with their predicted effect. A second stuck-unit entry (unit 2, which halves beta*omega1 at code 1) is added on the settling row, and the hand analysis predicts the effect of every fault.
     - * doc/hand_analysis.md, whose fault table predicts each planted PGA fault at tt, ss and ff
       * tests/test_hand.tcl: "a dropped Cc unit leaves 15 of 16 units at code 0", "unit 2 stuck off leaves one unit at code 1, so beta*omega1 halves", "unit 6 stuck off leaves five units at code 5", "the half-size gm2 mirror halves the second-stage current"
       * ``unbuilt:pga:faults:cc_unit_dropped``
       * ``unbuilt:pga:faults:gm2_mirror_half``
       * ``unbuilt:pga:faults:unit6_stuck_off``
       * ``unbuilt:pga:faults:unit2_stuck_off``
   * - 9
     - The planned CI budget did not fit. The step bench ran six wake-ups and twelve 400 ns holds (about 78 clock periods), and ngspice needs 4 to 8 ms per time point for 650 to 1,000 lvt devices. That bench alone would take 2 to 4 minutes a run and more than 100 core-minutes in total, which is beyond 60 minutes on 2 cores.
     - major
     - The step bench sets the code through GAIN[2:0] without a wake-up and holds the measured amplify phase for 100 ns (a linear error near e^-19). Every bench is timed on the extracted netlist as soon as that netlist exists. The CI budget is the serial time plus the runs times their measured time, divided by the cores, with 25% slack, and the measured times are recorded in the CI budget document.
     - * ``unbuilt:ci_budget_pga``

The review found no fault in these parts of the plan:

* the headroom of the telescopic first stage at ss, -40 C and 1.425 V
* the Cc schedule, which keeps beta*omega1 constant over the gain codes
* the decode of the feedback groups
* the common-mode charge balance of the flip-around network
* the noise budget (1.5 mVrms from the op-amp and 1.78 mVrms of kT/C at 85 C)
* the supply current at code 5
* the NOR bit lines, which discharge in under 1 ns and lose under 2 mV to leakage during evaluate
* the CMOS switch at the crossing of ss and -40 C

Second review of the plan
-------------------------

Six more cases were found later by reading the plan and the specification, and each holds for the plan as written. Rows 10 and 11 are its first two cases, and rows 12 to 15 its cases 3 to 6. Where the part does not exist yet, the case stands on signoff/pending with the rule that the part must follow when it is designed. The structure check of row 15 is built.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The loop and noise benches tie each summing node through 10 Gohm to a fixed bias, and the capacitors pass no DC, so the op-amp is open loop at DC. With a mismatch sample of 1.4 mV input offset at code 5, an open-loop gain of at least 6300 asks for 8.8 V and both outputs rail. The summing nodes then sit within about 1.4 mV of the held phase, so the 5 mV guard accepts the point, and the noise, the phase margin and its open-loop cross-check are all taken in that false state.
     - blocker
     - Return each summing-node servo to the sampled bias plus a noiseless copy of the output error, in negative feedback, and do the same for the CMFB nets. The operating-point guard also compares both output voltages with the held amplify phase.
     - * the loop bench's servos return each summing node to VICM plus beta of the code times half the differential output, and each CMFB net to its reference plus the sensed common-mode error
       * tests/test_pga.tcl: "a servo of gain 1 at code 5 misses the held amplify phase"
   * - 11
     - The PGA is awake, and the client raises PD and stops CLK before two more falling edges, as a sleeping chip may do. Raw PD turns the bias off, but the two synchronizer flip-flops still hold the awake state. The client changes PROFILE, restarts CLK and releases PD. No synchronized release is seen, so no ROM read and no CMFB preset take place, and the PGA keeps the old gain and trim with leaked CMFB charge. A PD pulse shorter than a clock period does the same.
     - major
     - Let PD high set the synchronizer and reset the wake sequencer asynchronously, and synchronize only the release. The wake bench adds a case with CLK stopped right after PD rises and a case with a PD pulse shorter than a clock period.
     - * ``unbuilt:pga:case:pd_stopped_clock``
       * ``unbuilt:pga:case:pd_short_pulse``
   * - 12
     - The trim latches are loaded only by the wake sequence, and the benches that set the code with GAIN_SEL skip it. The latches then rest wherever the operating point leaves them. A bench that finds the highest trim while the word programs a lower one passes settling that the shipped PGA misses, and the reverse hides supply current.
     - major
     - GAIN_SEL replaces only the gain code. Every bench that skips the wake-up forces the trim latches to the programmed trim, prints the latched trim, and gives no figure when it differs from the word.
     - * ``unbuilt:pga:case:trim_forced``
   * - 13
     - A PGA crossing bench that is a standby point passes with a PGA that never turns on, for example at ss, 1.425 V and -40 C, where the reference may not start and the telescopic stage has the least headroom. Sign-off runs ss only at 85 C, so nothing else sees that point.
     - major
     - The PGA's crossing bench is a short wake-up followed by steps at codes 0, 1 and 5, and the ROM's is its read bench.
     - * ``unbuilt:pga:case:crossing_bench``
   * - 14
     - A wake bench with a 0 dB word passes while the first sample of a 30 dB word is not settled. A 1% drift of the input offset while the bias settles (14 uV) is 0.014 mV at the output at 0 dB but 0.47 mV at 30 dB, against 0.4 mV for 0.1% of a 0.4 V output.
     - major
     - The wake bench reads a 30 dB word and then a 0 dB word, each with an input that gives 0.4 V at the output, and both must settle in time. The locked wake_time row names both words.
     - * ``unbuilt:pga:case:wake_both_words``
   * - 15
     - The structure check trusted each generator's sidecar and skipped the switch. A gap cut through every ring layer of the p ring of switch_n1p2 passed, as did the same cut in guard_ring_p1, and pair_p2x05f4 without its dummy rows passed once its sidecar promised none. DRC and LVS were clean in each case.
     - major
     - rules/structure.py holds every cell to a fixed table of rings and dummies by its generator type, which it takes from prims/sets.txt. A sidecar may ask for more, never less, and an unknown type fails.
     - * faults switch_pfet_ring_side_cut, guard_ring_side_cut and pair_dummy_row_promise_dropped of signoff/prims.toml
       * tests/test_structure.tcl, with small layouts inside and past each rule of the switch's two rings

Review of the amended plan
--------------------------

Three cases of the review of the amended plan bear on the loop bench, which now exists, and row 21 on the pair and mirror generators. The other cases of that review belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A servo of unity gain holds the outputs at the op-amp offset, while the amplify phase holds them at the offset over beta. At code 5 the gap has a sigma of about 45 mV, so most mismatch samples leave a 5 mV guard and give no margin, and one run cannot read another bench's results.
     - blocker
     - The summing-node servo has the code's beta as its gain. The guard holds the summing nodes and the output common mode within 5 mV and the differential output within 0.2 V. make test compares the servo point with a transient of the top cell at codes 0 and 5.
     - * tests/test_pga.tcl, with a servo gain of 1 as the case that must miss
   * - 17
     - Benches that set the code with GAIN_SEL skip the wake sequence, so latches may rest at their metastable point and switches sit half on through .ac.
     - major
     - The benches print every control bit from the operating point and give no figure when one differs from what they set.
     - * the loop bench prints op_bits and op_bits_set, the decoded thermometer code, at every code. The schematic has no latch yet, so there is nothing to set with .nodeset.
   * - 18
     - One loop-gain probe on one side of a fully differential loop reads the mean of the differential and common-mode loops, and an open-loop check of the same broken loop shares the error.
     - major
     - Inject in antiphase on both sides, break both sides alike for the open-loop check, and give each CMFB loop its own probe.
     - * the loop bench: a double-injection probe in antiphase at both op-amp outputs (pm_deg), an open-loop run broken at both outputs with a second sampling network loading the op-amp (pm_gap_deg), and a probe at each CMFB control net (rows cmfb_first_margin and cmfb_out_margin of signoff/pga.toml)
   * - 21
     - The netlists that sign-off extracts carry no sa or sb, so the kit's length-of-diffusion stress model never ran. With SA and SB measured from the GDS, the one-row pair_p2x05f4 (B at both ends) showed -3.06 mV of offset against ±0.5 mV, pair_n1x035f8 -1.04 mV, and mirror_p2x05r12 a ratio error of +2.00 % against ±1 %, at tt on the extracted netlists. The signed-off figures were -0.31 mV, +0.10 mV and +0.26 %. A mirror with ratios {1 1} or {1 3} was accepted and placed off centre.
     - major
     - A one-row pair places its slots so that each device holds one end of the row (A B B A B A A B), and one row needs at least 8 slots, so pair_p2x05f4 became two crossed rows. Every mirror slot has its own diffusion with dummy ends. A ratio list that cannot be centred is drawn at twice its slots, or refused when that exceeds 64. PIPLA's own lod bench measures SA and SB and holds the new rows; every pair is within 0.01 mV and every mirror output within 0.22 % at tt, ss and ff.
     - * rows pair_offset_lod and mirror_ratio_lod of signoff/prims.toml, and fault pair_one_row_ends
       * tests/test_lod.tcl (SA and SB against hand values, and of pair_p2x05f4 against the drawing rules) and tests/test_placement.tcl
       * ``unbuilt:prims:lod_extraction`` (tool: no sa or sb in the extraction)

Review of the changed PGA plan
------------------------------

Building the schematic changed the plan in five places: the first-stage CMFB acts on the tails, the first-stage loads take their bias from a half-unit replica, the top cell takes its master current at an extra IBIAS pin until the bias generator exists, the summing-node reset level comes from a diode-connected nfet, and the loop bench measures each CMFB loop at its control net. One fresh review, given only the specification and the changed plan, hunted faults with clocked and AC ngspice runs of the schematic of 2026-12-24. It reported five. At that time the loop bench's DC servos were 1e9 H inductors, which were dropped again for integrated 10 Gohm servos before this table was written.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At ff and code 0, with 25 fF caps in the first-stage CMFB, the clocked PGA falls into a common-mode limit cycle of four clock periods that never ends. The differential output reads 0.094, 0.324, 0.399 and 0.400 V against 0.400 V, and the output common mode swings from 0.10 to 1.32 V. One mismatch sample does the same.
     - blocker
     - The first-stage CMFB caps were raised to 100 fF. The review's clocked run at ff and code 0 then settled to 0.40016 V from the fourth cycle. Only that corner and code were run clocked.
     - * rows cmfb_first_margin and cmfb_first_low_gain of the loop bench (87.0 degrees and 4.18 at ff, code 0)
       * ``unbuilt:pga:case:cm_startup``: a clocked common-mode start-up test at every code and corner is not built
   * - 23
     - The first-stage CMFB margin was 53.8 degrees at ff and code 0, and over 30 mismatch samples at ff it fell below 55 degrees in 20 of them (43.0 degrees at worst). The mismatch rows run at tt alone.
     - major
     - The cap change of case 22 lifts the nominal figure to 87 degrees. The mismatch rows at ff are not run.
     - * row cmfb_first_margin at ff
       * ``unbuilt:pga:case:cmfb_mismatch_ff``
   * - 24
     - Both CMFB loop gains are a flat negative number from about 30 Hz to 300 kHz, and the margin read at the crossing only follows its magnitude. A magnitude of 1 is a latch.
     - major
     - The loop bench prints the magnitude at 100 kHz of each CMFB loop gain (cmfb_first_low_gain, cmfb_out_low_gain), held by PIPLA's own rows to at least 2, and the crossing margin stays a second figure.
     - * rows cmfb_first_low_gain and cmfb_out_low_gain of signoff/pga.toml
   * - 25
     - The loop bench's servos force a balanced DC point, so its guard passes while the clocked circuit cycles (case 22). The inductor servos also made resonances with unity crossings between 8 and 34 Hz, below the swept band, and the log called 100 kHz the lowest frequency.
     - major
     - The bench's operating point is not a stability result, and the clocked test of case 22 is the check. The servos are resistors again, and the log now names 100 kHz.
     - * ``unbuilt:pga:case:cm_startup``
   * - 26
     - In power-down, the ideal 9.5 uA of the IBIAS stand-in flows into the pin that PD pulls low. Hung on VDD, it fails powerdown_current (at most 1 uA), and left out it hides 9.5 uA.
     - minor
     - The standby bench must switch the IBIAS source off with PD and say so, and both rows are run again once the bias generator exists.
     - * ``unbuilt:pga:bias_standin``

Findings of the work on the schematic
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The plan's loop bench gives no margin when the output common mode is more than 5 mV from VCM, on the premise that no offset within 4 sigma moves it that far. A switched-capacitor CMFB senses with a gain of one, so the output common mode rests at VCM plus whatever offset of the second stage's control its replica leaves. Over 30 mismatch samples at tt the output common mode has a sigma of about 11 mV at codes 0 and 5, and 17 of the 30 samples fall outside 5 mV. With the mismatch of the stand-in bias left out it is still 4.0 mV at code 0 (11 of 30 outside), from the second stage and the always-on first-stage unit in equal parts, so no bias generator alone brings every sample inside. The samples outside give no phase or CMFB margin.
     - major
     - Fixed by case 30. The output common mode is not held to VCM by the circuit, so the guard now gives no margin only beyond 50 mV, and the output common-mode error is a row of its own.
     - * rows output_cm_error and output_cm_error_mc, and phase_margin_mc and both CMFB _mc rows with a figure in every sample (case 30)
       * analysis/cm_spread.tcl and tests/test_cm_spread.tcl

Findings of the mismatch and crossing runs
------------------------------------------

Cases 28 to 33 were measured on the schematic of ef22757 with mismatch, at the crossings and with a new seed, and case 34 was found by reading the plan. The plan was amended for each case before the work below was done.

.. list-table::
   :header-rows: 1
   :widths: 3 37 8 34 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A draw with a new seed (9137) of the bias bench gave a trim-8 current of 6.79 to 15.63 uA at tt (sigma 20% of the mean), and one sample lay beyond the range in which the hand analysis meets the specification (trim8_high_margin -0.030). At ss and -40 C, 30 samples gave 2.88 to 11.0 uA (24%), and one gave 3.69 uA even at trim 15. The weakly inverted pair (4 and 32 um2) gives 2.9 mV of offset and the 8 um2 pfet mirror up to 5.45 mV, against n UT ln 8 of about 75 mV, and the current goes as the square of that voltage. The trim is mask-programmed, the same word on every die, so it cannot take up this spread.
     - major
     - The reference was resized from the kit's mismatch coefficients: a weakly inverted pair of 96 and 1536 um2 at a current ratio of 1:2, a strongly inverted pfet mirror of long fingers, a cascode on the wide side, and a buffer that copies the triode's strongly inverted diode, not the pair, into the trim mirror. The branches carry about 14 uA, and bias, references and logic take 146 uA by the hand analysis. In 30 samples the trim-8 current spreads by 4.34% at tt and 5.80% at ff, and every sample stays inside the hand range (`signoff sim signoff/pga.toml bias --corner tt|ff --schematic --samples 30` on commit 1fdeac4). The hand terms of analysis/bias_spread.tcl give 5.13% and 6.27%.
     - * rows bias_spread, bias_spread_ff, bias_trim8_low_mc and bias_trim8_high_mc of signoff/pga.toml
       * tests/bias_spread_vs_hand.tcl, the bench's spread at tt within a factor of 1.5 of the hand terms, and tests/test_bias_spread.tcl
   * - 29
     - At ss and -40 C, sample 23 of the same draw falls from 4.356 uA at trim 7 to 4.321 uA at trim 8, because the trim slots run at about 0.19 uA a finger in weak inversion, where their threshold mismatch weighs most.
     - minor
     - The trim mirror is mirror_p042x4r161248, fingers of 0.42/4 in strong inversion. In 30 samples every step rises by at least 0.313 uA at tt, 0.275 uA at ff and 0.279 uA at ss and -40 C (same runs, and `signoff sim signoff/crossings/pga.toml bias --corner ss_cold --schematic --samples 30`).
     - * row bias_trim_step_mc at tt and ff
   * - 30
     - The loop bench's 5 mV guard on the output common mode gave no figure in 20 of 30 samples at tt. With the guard at 50 mV, 6 samples gave output common modes of -4.1 to +33.9 mV and margins of 65.1 to 81.1 degrees. Both SC CMFB circuits sense with a gain of one, so the output rests at VCM plus the second stage's offset against its replica, which the circuit really has.
     - blocker
     - The guard gives no margin when a summing node is more than 5 mV from its servo target, the output common mode more than 50 mV from VCM, or the differential output more than 0.2 V. The output common-mode error is printed at every code (output_cm_error_mv) and held to 50 mV either way by PIPLA's own rows, which keeps 0.14 V of the 0.19 V of headroom at the top of the swing at ss. In 30 samples at tt it runs from -35.8 to +34.6 mV (sigma 14.4 mV), and every sample gives a margin (`signoff sim signoff/pga.toml loop --corner tt --schematic --samples 30` on the working tree that became commit e85c128).
     - * rows output_cm_error and output_cm_error_mc of signoff/pga.toml
       * tests/test_loop_guard.tcl: cases just past 50 mV on both sides, past 5 mV on each summing node, past 0.2 V either way, wrong decoded bits, a garbled value and a railed loop, each run through the bench's own guard lines in ngspice
   * - 31
     - The hand analysis gave 53.8 degrees at code 5 at ss_low_rc, where the loop bench gives 74.9, and 56.2 against 69.96 at ff. It took the second pole from equation (4) of the source paper and a third pole at the switch resistance times the first-stage node, which assumes that Cc is much larger than that node. At code 5 Cc (150 fF) is smaller than the node (246 fF), and the switch resistance moves the second pole too. analysis/bias_range.txt then gave ss_low_rc no range.
     - major
     - The hand analysis solves both stage nodes with the Cc branch and its switch resistance, splits off the dominant pole and takes the second and third poles from the rest. It now gives 75.37 degrees at code 5 at tt against 75.38 on the loop bench, and 73.60 against 74.88 at ss_low_rc, which now has a range (0.514 to 1.440). The switch resistance of the hand model reads low, because the device sweeps have no body effect, and leaving out the phase lag of the sampling switches and CMFB caps roughly cancels it. That is written down in doc/hand_analysis.md (Second and third poles).
     - * tests/loop_vs_hand.tcl: the margin at code 5 at tt within 3 degrees of the loop bench, less than the shift that a factor of 2 in the third pole gives (-7.45 and +4.09 degrees), with cases just past the band in both orders
       * tests/test_hand.tcl: a hand-worked pole on the flat device table and a case that a factor of 2 breaks
       * analysis/bias_range.txt
   * - 32
     - The cc_unit_dropped patch lowers the margin at ff from 64.17 to 62.57 degrees at code 0 and from 61.64 to 60.02 at code 1, and a copy with the whole group of four units left out gives 58.66 and 56.38, all above 55 (`signoff sim signoff/pga.toml loop --corner ff --schematic --samples 0` on copies of ef22757). The fault cannot fail phase_margin with this design.
     - minor
     - None in the design, which is not weakened to catch it. The fault entry stays, listed as a fault that the design does not fail, with these figures.
     - * ``pga:faults:cc_unit_dropped``
   * - 33
     - In the same ss and -40 C draw, 28 of 30 samples started later than 200 ns after the release of PD (174 to 333 ns). Nine times the gate area at the former 1.5 uA a branch would slow the start-up about ninefold, and the second sample set at ss (85 C) sits where the spread is least, since the spread of weakly inverted devices grows as the temperature falls.
     - major
     - The branch currents grew with the area to about 14 uA, and the second sample set of the bias rows is at ff (-40 C). The resized reference started in 152 ns at tt, 198 ns at ss and 146 to 194 ns in 30 samples at tt, but in 209 ns at ff and in 274 to 310 ns in every sample at ss and -40 C. A pull-down and a capacitor at the source of RNB, a wider detector nfet and a wider native device then brought it to 132 ns at tt, 183 ns at ss and 142 ns at ff, and to 121 to 165 ns in 30 samples at tt and 126 to 174 ns at ff (commit 611d424). Not fixed at the ss_cold crossing, which still takes 252 to 306 ns, because the start-up stalls where RG meets RA.
     - * pga::bias (start-up)
       * rows bias_startup_release and bias_startup_release_mc
       * ``unbuilt:pga:case:bias_ss_cold``, with its figures
   * - 34
     - The summing-node servo of the loop bench returned each node to VICM plus beta times half the differential output, which drops beta times the output common-mode error. With the 50 mV allowance of case 30 the input pair could sit up to 47 mV from the real amplify phase at code 0, and the 5 mV summing-node guard could not see it.
     - minor
     - Each side's target is VICM plus beta times that side's output less VCM. The servo test of tests/test_pga.tcl, which compares the servo point with a transient of the top cell at codes 0 and 5, gave gaps of 3.1 and 3.2 mV at code 0 and 1.0 and 0.7 mV at code 5 with the new target, against 2.8 and 2.9 mV at code 0 and the same at code 5 before (`tclsh tests/run.tcl` on the working tree that became commit e85c128, and the CI run of ef22757). Both stay inside that test's 5 mV.
     - * pga::loop_bench (servo sources BSP and BSN)
       * tests/test_pga.tcl

   * - 35
     - With the control, the phase generator, the ROM stand-in and the decoder in the top cell, the standby bench drew 1.04 uA at tt and 1.59 uA at ss in power-down, over the 1 uA of powerdown_current. A split of the supply by instance at ss put 1.12 uA in the control. An off pfet_01v8_lvt of 1 um at L = 0.35 um leaks 2.9 nA at tt and 27 C, and every gate has one.
     - major
     - Every gate's pfets are 0.5 um long (0.31 nA a um at tt), nfets stay at 0.35 um (2 to 4 pA). The top cell then draws 0.10, 0.27 and 0.011 uA at tt, ss and ff (`signoff sim signoff/pga.toml standby --corner C --schematic --samples 0` on the working tree that became commit 0debfd3). The plan's gates of L = 0.35 um change here; the phase generator's delay pairs went from 7, 4 and 4 to 5, 3 and 3 to keep its gaps near their former length.
     - * row powerdown_current on the standby bench of the joined top cell
       * rows control_gap_rise and control_gap_fall, and tests/phases_vs_hand.tcl
   * - 36
     - With the longer pfets, a minimum inverter drove PDB into the set or reset input of every flip-flop of the control, about 35 gate inputs, and at ss some output took longer than the 5 ns after the rise of PD that control_presets_held allows (presets_held 0 in four of seven cases, `signoff sim signoff/pga.toml control --corner ss --schematic --samples 0` on 2026-12-25, on the working tree between commits e81928c and 0debfd3).
     - major
     - PDB comes from a fourfold inverter; control_presets_held is met at tt, ss and ff (same command at each corner, working tree that became commit 0debfd3, and the CI run of ddd0882).
     - * row control_presets_held and control_presets_held_mc
   * - 37
     - In a KLU trial on the control bench at ff with the gates of 0.35 um pfets, the release 99.9 ns after a falling CLK edge gave RUN 350 ns after the release instead of 400 ns, rising at a rising CLK edge while the CMFB preset was still high, with both solvers. The bench printed wake_sequence_ok = 0, which no row held.
     - major
     - New own rows control_wake_sequence and control_wake_sequence_mc hold wake_sequence_ok at each release offset. With the gates of 0.5 um pfets every corner gives a whole sequence. The cause, likely the sequencer's flip-flops being released from reset at a clock edge, was not traced, so the same race may return with other gate sizes or after extraction.
     - * rows control_wake_sequence and control_wake_sequence_mc
   * - 38
     - The CMFB preset of the plan (every sense cap across its references for one clock period before RUN) leaves the output common mode 691 mV from its settled value at the end of the first amplify phase at tt, against 747 mV without the preset switches (`tclsh analysis/preset.tcl`, with and without `-patch tests/faults/cmfb_preset_left_out.patch`, on commit 0debfd3). The preset hangs the stage nets, which sit at the rails after power-down, on the replica references VREP, VBP2 and VBN, diode nodes of 10 to 19 uA.
     - blocker
     - Not fixed. Holding the preset from PD until RUN, with a boost of VICM, gave -737.5 mV, because the references were then slowed from the start (doc/pga.md, CMFB preset). The references need drive during the wake, or the SC loops need several clock periods before the first sample that counts.
     - * ``unbuilt:pga:case:cmfb_preset``
       * analysis/preset.tcl and tests/test_preset.tcl
   * - 39
     - After the release of PD, VICM charges both sampling arrays' top plates, about 6.8 pF, from 0 V through the phase-1e switches with its 19 uA branch. At tt it reaches 0.81 V of its 0.90 V when the first sampling phase ends, 455 ns after the release (same run).
     - major
     - Not fixed. A wake boost of four more VICM branches into four more copies of its diode brought it to 0.897 V 230 ns after the release, 24 mV over its level while the boost ran, in a scratch copy of the top cell's netlist of 2026-12-25 run with the deck of analysis/preset.tcl cut to 800 ns; it was not kept, because it did not help the preset of case 38.
     - * ``unbuilt:pga:case:vicm_wake``
   * - 40
     - The servo test of tests/test_pga.tcl compares two decks with the same seed. Once its transient held the phase generator before the bias while the loop bench does not, every device after it drew another mismatch sample, and the gaps at code 0 came out 12.8 and 17.7 mV. With the sample of seed 1 as it now falls, the code-5 outputs part by only 4.8 mV, so a servo of gain 1 came within 5 mV too.
     - major
     - The transient places the phase generator last, so both decks hold the other instances in the loop bench's order and draw the same sample. Both decks add the bench-only offset of 2 mV in series with the op-amp's positive input that the plan asks for, so that the right servo and one of gain 1 part by tens of mV at code 5, and the transient starts both CMFB nets at the loop bench's guesses of the resized bias's points (0.61 and 0.84 V), with which the run of 3 us settles within its 0.5 mV a cycle. With seed 1 the gaps are 2.88 and 2.83 mV at code 0 and 0.46 and 1.95 mV at code 5, and a servo of gain 1 misses by 34.8 and 37.5 mV (`tclsh tests/run.tcl tests/test_pga.tcl` on the working tree that became the commit adding this sentence).
     - * tests/test_pga.tcl

   * - 41
     - Rows 41 to 47 come from a review of the change to the top cell, the CMFB preset, the loop bench and the gates, which started from the specification and the changed plan alone and ran its cases on commit 0debfd3. The preset misses at every corner it tried: in a deck of the analog cells and the decoder, whose first phase agrees with the whole top cell at tt within 1.6 mV, the first amplify phase at code 0 was -692, -683 and -694 mV from settled at tt, ss and ff, with VREP 18 to 29 mV high and VBP2 21 to 38 mV low as the preset ended, and the bench's VCM sagged to 0.652 V through its 500 ohm. A preset moved to 900 to 1000 ns after the release still gave -690 mV. VICM was 0.58 V as the preset began and 0.74 V as it ended at tt (0.90 V settled), so the plan's "once the trimmed bias has settled" does not hold for it.
     - blocker
     - Not fixed; the figures join case 38 and case 39.
     - * ``unbuilt:pga:case:cmfb_preset`` and ``unbuilt:pga:case:vicm_wake``
   * - 42
     - On the whole top cell at ss, with the real control, ROM stand-in read and phase generator, the first amplify phase within 0.1% of its final value came 1152.9 ns after the release for the 30 dB word (PD released 50.1 ns after a falling CLK edge) and 1003.7 ns for the 0 dB word (released 0.7 ns before an edge), over the 1000 ns of wake_time. Three tt mismatch seeds of the smaller deck gave 651 to 901 ns.
     - blocker
     - Not fixed; it follows from case 41.
     - * ``pga:spec:wake_time`` and ``pga:spec:wake_time_mc``, with these figures
   * - 43
     - A release 0.3 ns (ff) or 0.5 ns (ss) before a falling CLK edge is caught by that edge: RUN rises 301.6 and 303.4 ns after the release, one period before the edge count of the bench (400.3 to 400.7 ns), and the CMFB preset starts about 202 ns after the release, before the bias reference has settled at ff (208.6 ns) or at ss and -40 C. The bench's four offsets miss the case, and its whole-sequence check never compares RUN with the edge count.
     - major
     - Not fixed. Catching the release one edge early is a correct synchronizer outcome; the wake plan must then leave the bias its time whichever edge takes the release.
     - * ``unbuilt:pga:case:release_caught``
   * - 44
     - powerdown_current is judged at tt (27 C), ss (85 C) and ff (-40 C) only. The joined top cell draws 2.57 uA at tt and 85 C, 1.47 uA at ff and 27 C and 18.0 uA at ff and 85 C, 11.7 uA of it in the control: a pfet of 1.0/0.5 leaks 56.5 nA at ff and 85 C (346 nA at 0.35 um).
     - major
     - Not fixed. Fewer gates in power-down, power gating of the ROM read path, or longer pfets are the candidates.
     - * ``unbuilt:pga:case:standby_hot``
   * - 45
     - The loop bench's trim check cannot see TRIM1 and TRIM2 swapped at the bias instance: every stand-in word's trim has equal bits 0 to 2, and a copy with the swap met every loop row with op_trim 8. No sign-off bench checks the top cell's CODE, TRIM, CMFB_PRESET or phase wiring, since the loop bench leaves the control and the phase generator out.
     - major
     - tests/test_top.tcl reads the top cell's netlist as xschem writes it and checks every planned link between the control, the ROM stand-in, the phase generator, the decoder and the analog cells, with cases of swapped TRIM and CODE bits.
     - * tests/test_top.tcl
   * - 46
     - The decoder drove the switch gates of each feedback group from a minimum inverter. At ff, PF5, the gate of both x16 output switches, fell 1.52 ns after phase 2, leaving 0.69 ns of the 2.21 ns gap before phase 1 rose (0.70 ns of 4.58 ns at ss). control_gap_fall is measured at the phase generator's outputs only.
     - major
     - The decoder's switch drivers of feedback groups 3 to 5 (switches of 4 to 16 units) are fourfold gates. In the review's deck at code 0 with 20 ps steps, PF5 then falls 0.59 ns after phase 2 at ff, which leaves 1.69 ns of the 2.29 ns gap, and 1.44 ns after it at ss, which leaves 3.32 ns of 4.77 ns (runs of 2026-12-25 on the working tree that became the commit with the fourfold drivers).
     - * the phase figures of a scratch deck, recorded here; no row measures the gap at the switch gates yet
   * - 47
     - tests/cases/preset_run.out, called made up, held the figures of the real tt preset run with the failing first-phase figure replaced by -1.2 mV, and the pending list gave no figure for the wake rows.
     - minor
     - The case now holds round made-up values and says so, and the wake rows carry the review figures.
     - * tests/test_preset.tcl, signoff/pending
   * - 48
     - At ss, 1.425 V and -40 C the Cc switches' resistance rose about five times over tt, and the loop margin fell to 18 to 36 degrees.
     - blocker
     - First-stage plate: pfet alone; output plate: wider CMOS switch.
     - * ``crossing_phase_margin`` of signoff/crossings/pga.toml

A later change to the architecture gets the same review before design work on it starts. If you change the architecture, add the faults that its review finds to this table as new rows.
