==============================
waspcal design failure notes
==============================

1. Notes
========

Each design failure met while the converter was built is listed below with its cause and its fix.
Figures name the run that showed them. Section 2 holds the failures found while the calibration was
made right at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or run
     - Cause
     - Fix
   * - strongarm
     - The trip point sat 49 mV from its threshold at tt. The NAND SR latch loaded the latch
       outputs directly, and its load depended on the previous state.
     - Buffer inverters ahead of a NOR SR latch.
   * - strongarm
     - After a near-tie decision Q glitched on the next edge, because the set and reset buffers
       switched near VDD/2.
     - Buffers resized to switch lower. The simultaneous set and reset pulse stays at 0.66 V or
       less, and Q no longer crosses.
   * - comparator bench
     - With trapezoidal integration, the default reltol of 1e-3 and a 10 ns step, the nominal trip
       point read 49 mV off (11 mV with gear and 2 ns).
     - The comparator bench runs at reltol 1e-4. In the converter the redundancy of every stage
       covers such decision errors, so the whole-converter runs use reltol 1e-3.
   * - clkgen
     - Phase edges of 0.95 to 1.1 ns and an early lead of 2.5 ns at ss.
     - Drivers widened to n12/p40 and the lead delay resistor shortened from 17 to 14 um.
   * - bootstrap
     - A tracking error of 0.8 to 1.2 mV, read while the gate was already discharging.
     - The error is read where PH starts to fall, and the switch was widened from 20 to 30 um.
   * - bias, ota_fc
     - The cascode-gate generators were mis-sized. VCP sat at 0.53 V, which left the PMOS cascode
       no headroom at a 1.2 V output, and the gain fell to 42 dB.
     - Diode W/L resized, so VSP is VDD - 0.27 V and VSN 0.23 V.
   * - ota_fc
     - The NMOS booster had a phase margin of only 33 degrees, with its unity gain above 200 MHz.
     - MOS compensation capacitors, 77 to 86 degrees at every corner.
   * - ota_fc
     - A booster's output branch nearly starved (0.2 uA), because its PMOS bias mirror ran 46% high.
     - Mirror lengths matched and the mirror cascoded by a wide lvt device gated from VBN.
   * - ota_fc
     - The output common mode sat at 0.77 V, because finger widths differed between the bias and
       the OTA and the sink half on CMC could not balance.
     - Every current device is a whole number of copies of one bias unit, and all the sink current
       is on CMC.
   * - cmfb_sc
     - With refresh caps of half the sense caps a common-mode error shrank only by a third each
       cycle, too slow for the 10-cycle start-up row.
     - Refresh caps equal to the sense caps, which halve the error each cycle.
   * - waspcal_digital
     - Scan bits came out unknown, because a signed int index went negative in Icarus.
     - Unsigned index arithmetic.
   * - waspcal_cosim
     - The Icarus link of d_cosim keeps each port in one 32-bit word, so a 33-bit port lost its
       MSB and a 40-bit port hung ngspice.
     - The module that d_cosim loads splits both vectors into words of 32 bits or fewer.
   * - ramp bench
     - The bench current source drove the bias node to 20 V at time zero, before the supply had
       risen, because the bias cascode had no gate voltage yet.
     - IBIAS ramps with the supply.
   * - ramp bench
     - The first typical ramp (35 conversions, reltol 1e-4, 0.5 ns largest step) ran at about
       200 s of CPU per simulated microsecond, about an hour a run.
     - Three conversions a subrange, reltol 1e-3 with gear integration and a 2 ns largest step,
       and a 0.3 us supply ramp. See README.md for the timed run.
   * - stage2, strongarm
     - The first typical ramp missed by 19 LSB at both ends of full scale. When the stage-2 top
       plates open, the stage-1 output carries little capacitance, and six comparators turning on
       pull its common mode down by about 130 mV against the stiff ladder taps. A dual-pair
       StrongARM scales its threshold by the ratio of the two pairs' overdrives, and its regular-Vt
       signal device was close to cut-off near 0.6 V, so the outer thresholds moved by more than
       the 75 mV redundancy.
     - A 250 fF reservoir on each stage-2 comparator input, within the stage-1 load budget, and lvt
       input pairs. A stage-1 and stage-2 transient then decided all five end-subrange residues
       right at tt and ff. The offset sigma rose from 4.6 to 8.0 mV at tt (row 12 mV).
   * - mdac1
     - settle1 at ss and 0 C read 0.139 V 180 ns into PH2 and 0.406 V after 1.45 us, against
       0.582 V at every other corner (22.2% of full scale). The operating point of the OTA was
       healthy. The VCM reset gates (n2/p4) pass 0.9 V with 0.81 V of drive at 1.71 V and 0 C, and
       the open-loop OTA pushed its outputs against the output gate during PH1, which CF coupled onto
       the top plates. The top plates differed by 20 mV when PH1E opened.
     - The four reset gates widened to n16/p32. The CI run then read 0.1115% at ss and 0 C, still
       above the 0.1% row, with the residue value right. Met later (section 2).
   * - ramp at tt
     - The CI run read 1.13 LSB against the 1 LSB row. The inputs 25 mV inside the plus and minus
       5Vref/8 thresholds read one LSB beyond their quantization error, with odd symmetry. A
       stage-1 and stage-2 transient at tt (reltol 1e-4) put the stage-1 residue at -0.20149 V for
       -0.35 V in and at 0.58213 V for full scale, which fits a sub-DAC step 0.17% small.
     - Not found in the first cut. Found and fixed later (section 2).
   * - ramp at ss
     - The CI run read 31.8 LSB, with errors of about 25 LSB that repeat in each subrange. The
       stage-2 and 1.5-bit cell VCM reset gates (n1/p2 and n0.5/p1) have the same weakness at 1.71 V
       and 0 C that was found in stage 1.
     - Not applied in the first cut. Applied later (section 2).
   * - trim at every corner
     - The CI run read 6.0, 17.3 and 3.0 LSB at tt, ss and ff. Codes measured against the minus
       Vref/8 baseline read 1.5 to 3 LSB low. An earlier run, before the comparator change, had the
       stage-2 residue at the end of its range and read every stage-1 code 6 LSB low.
     - Not found in the first cut. Found and fixed later (section 2).

2. Calibration and back end
===========================

The notes below were met while the calibration was made right at every corner and the
whole-converter runs were made cheaper.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or run
     - Cause
     - Fix
   * - stage15, flash3
     - The backend bench (cell 5 driving cell 6 and the flash at fourteen known residues) read 12
       of 14 points wrong at tt on the first cut. Cell 6 left every decision at 0, and the flash
       read 3 trips at 11 points. The comparators latched as the driving cell's flip switch
       opened, when its output floats and the open-loop amplifier moves it by about 25 mV within
       1 ns. Their tails also kicked the floating input's common mode down by 190 mV within
       0.1 ns of the latch, and a dual-pair StrongARM scales its threshold by the ratio of the two
       pairs' overdrives, so the input looked about half as large as it was.
     - The comparators latch on the early edge (a local inverter on PHSE, and on PH1E for the
       flash) while the driving cell is still in its loop, use a W=1 L=0.35 input pair, and have
       reservoir capacitors on their inputs (100 fF a side in the cell, 250 fF in the flash). Each
       part alone left errors in the same bench at tt: the early edge 10 of 14 points, the small
       pair 2 (flash comparators 25 mV from their thresholds), the early edge with reservoirs 2
       (cell 6 at 25 mV). All three read 0 of 14 at tt, ss and ff.
   * - stage2, stage15
     - The plain VCM resets were n1/p2 (stage 2) and n0.5/p1 (cells). The vcm_gates bench put the
       cell top plate at 18.3 ns and the stage-2 output at 14.6 ns at ss, 1.71 V and 0 C even after
       a first resize, where a tgate passing 0.9 V has only 0.81 V of drive.
     - Stage-2 top plates n8/p16, outputs n4/p8; cell top plates and outputs n2/p4. The bench
       reads 11.0, 8.6, 10.6 and 8.1 ns at ss.
   * - stage1, stage2, waspcal_digital
     - The trim bench read 6.0, 17.3 and 3.0 LSB at tt, ss and ff in the first cut's CI run. The
       logic loaded each stage's forced code and injection on a clock edge, and dacsel passed them
       to the switches while the stage still amplified and the next stage still sampled. A trim
       run of the first cut at tt with KLU, xtrtol 7 and a 5 ns step, saving the control nodes,
       read 6 LSB again and confirmed the race: in each of the eleven stage-1 cal conversions one
       to four stage-1 control bits moved between the clock edge and the fall of PH2E (3.8 to
       3.95 ns after it), and the stage-1 output that stage 2 sampled differed from its settled
       value by more than 1 mV in eight of them, and by up to 23.1 mV. In the normal cycles before and
       after, no control moved and the two values agreed within 0.01 mV. The flash, which did
       not convert (see above), also hid the 1% skew.
     - Each stage's forced code and injection selects pass a latch (inlatch) transparent only in
       its sampling phase, and the sequencer ends each stage's sequence with a discarded guard
       conversion, since CAL itself is not latched. With the back-end fix, the trim bench read
       0.22, 0.25 and 0.19 LSB at tt, ss and ff, with stage-1 codes of +1.5 and -1.5 LSB for C2
       and C5 (expected +1.28 and -1.28 at tt) and every stage-2 code at its netlist value.
   * - ramp at tt and ss
     - The first cut's CI run read 1.13 LSB at tt and 31.8 LSB at ss. At tt the flash did not
       convert: in the first cut's typical ramp with the new solver settings, the flash field of
       the raw word read 0000111 at all 21 points and every code was even, so the converter
       resolved 2 LSB. At ss the stage-2 and cell VCM gates could not reset their plates within a
       phase.
     - After the back-end and VCM-gate fixes the CI run's ramp read 0.50, 0.53 and 0.50 LSB at
       tt, ss and ff, with every point within quantization, and its flash field took five values
       (one to five comparators tripped) over the typical ramp.
   * - settle1 at ss and 0 C
     - The first cut's CI run read 0.1115% against the 0.1% row.
     - After the stage-2 VCM gates were resized (stage 2 is settle1's load) and the deck moved to
       KLU and a 5 ns largest step, settle1 read 0.0036% at ss and 0 C and 0.0057% at worst over
       every corner and temperature. No separate run split the two changes, so the share of each
       is not known.
   * - stage2
     - A study of looser charge tolerances on the typical ramp deck cut to its first seven cycles
       (ngspice, five runs sharing the machine) found one conversion, the first ramp point
       (-0.595 V), whose stage-2 decision turned with chgtol 1e-13: stage 2 read the stage-1
       output of -582 mV above its -375 mV threshold, and its own output went to -1130 mV instead
       of -531 mV. The waves of both runs, with the comparator nodes saved, showed the cause: the
       stage-2 comparators latched as PH2 fell, and on that edge stage 1 leaves its loop, so its
       output moved by 90 mV within 0.7 ns (to -551 mV, then through the threshold) while the
       comparator regenerated. With the default tolerance the latch won the race.
     - The stage-2 comparators latch as PH2E falls (a local inverter on PH2E, n2/p4 for six
       W=4 tails), with stage 2's own top plates and while stage 1 still holds its output, as the
       cells and the flash already did.
   * - stage2, mdac1
     - Latching inside the stage-1 amplifying phase put the comparators' kick into stage 1's loop:
       with the W=4 L=0.6 pair the kick on the stage-1 output read 46 mV differential and 59 mV
       common mode (seven-cycle deck at tt), and the stage-1 switched-capacitor common-mode
       feedback, whose refresh capacitors stayed on the outputs until PH2 fell, stored it: the
       output common mode sat 20 mV high through every amplifying phase (0.918 against 0.898 V),
       and the typical ramp's start-up figure failed its 20 mV window at the end of the record.
       A make trim run at ss on that design, with chgtol 1e-13 and bypass (section 3, attempt
       5), read errors of about 10 LSB at points of the upper half; no run separated the two
       causes.
     - The stage-2 input pair is W=2 L=0.5 (kick 19 mV differential and 25 mV common mode; the
       W=1 L=0.35 pair of the cells read 6 and 10 mV but would take the offset to about 22 mV
       sigma), and the stage-1 refresh capacitors leave the outputs as PH2E falls (mdac1 and
       stage1 gain the PH2E and PH2EB ports). The seven-cycle decks then read the output common
       mode at 0.898 V at tt and 0.897 V at ff, as before the change, and the stage outputs within
       0.13 mV of the old design's at every sampling instant after start-up in stages 1 and 2.
   * - ramp and trim benches
     - A CI run of commit 98bfa22 in a fresh clone under a temporary folder whose name has capitals
       gave no figure from either bench: ngspice lowercases the path in d_cosim's sim_args, so
       Icarus could not open the logic's image, each deck ran to its end with no logic, and only
       the missing logic log stopped the bench.
     - The bench copies the image into its run folder and names it there, and a deck whose log
       says that a file could not be opened fails at once. A short deck built by the bench's own
       code under /tmp/CapsCheck/Run then ran with the logic (its log written). The whole CI was
       not run again after the fix.
   * - make trim at ss
     - Its one run (README.md, section 3) trimmed C5 from 1.52 to 0.02 LSB but left C2 at +0.68
       and the untrimmed C1 boundary at 0.69 LSB, past its 0.64 LSB limit. The boundaries
       without skew read 0.18 to 0.69 LSB with codes of 0. Three ramp points a subrange at
       half-LSB resolution let an ideal converter read up to 0.49 LSB at C1 and C6, and a
       calibration with CAL_AVG = 0 gives codes in half-LSB steps (+1.5 against +1.25 LSB).
     - make trim's ramp takes three points on each side of every stage-1 threshold (36 points),
       a sixth of an LSB apart, which reads an ideal converter within 0.0015 LSB. Its run of
       commit e1f7e0f passed: C2 -0.98 to +0.52 LSB, C5 +1.52 to +0.02, the other boundaries
       +0.18 to +0.23 before and after. The codes stay in half-LSB steps (CAL_AVG = 0), which
       leaves C2 at +0.52.

3. Run cost
===========

A whole-converter run is held to 12 CPU-minutes by the plan. The attempts below were made in turn,
each on a typical ramp or trim run, and the run cost stays above it (signoff/pending, run-cost).
Attempts 1, 2, 6, 8 and 10 stand; 3, 4, 5 and 9 were refused by the code-for-code check, and 7,
adopted first, was withdrawn when the check against reltol 1e-4 found it (section 6).

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Attempt
     - What was run
     - Result
   * - 1. Solver settings
     - The first cut's typical ramp (38 cycles) with KLU, xtrtol 7 and a 5 ns largest step,
       against the same deck with SPARSE, trtol 1 and a 2 ns step. Both code lists are in
       section 4.
     - 24.6 CPU-minutes against 102.9 for the old settings on a busier machine (about 50 in the
       first cut's record), the same 1.1285 LSB, and the same 21 codes and raw words. Adopted in
       every transient deck.
   * - 2. Shorter lead-in
     - The common-mode preset brings start-up to 2 cycles at tt and ff and 4 at ss, so the ramp
       samples from cycle 4 (31 cycles in all, was 38) and the trim bench raises CAL in cycle 3
       (34 cycles, was 42).
     - The typical ramp read the same 21 codes as with a 10-cycle lead-in (0.5017 LSB) and cost
       26.7 CPU-minutes with eight runs sharing the machine. Adopted.
   * - 3. reltol 3e-3
     - The typical ramp and trim decks of attempt 2 with reltol 3e-3.
     - 13.1 and 14.5 CPU-minutes, but the ramp read 55.5 LSB (-0.2 V gave code 400 against 341,
       +0.35 V 800 against 811) and the trim bench 2.28 LSB (every stage-1 code 1 to 2 LSB low,
       the skew of C2 and C5 lost). Refused by the code-for-code check.
   * - 4. reltol 2e-3
     - The same two decks with reltol 2e-3.
     - 20.4 and 22.3 CPU-minutes. 8 of 21 ramp codes moved by one LSB (0.8188 LSB against
       0.5017), and the trim bench read 1.0 LSB (C0 and C1 -1 LSB, C5 -2 LSB). Refused.
   * - 5. Charge tolerance and device bypass
     - A profile of the typical ramp deck cut to its first seven cycles, run at once with each
       option alone and together (five runs sharing the machine): abstol 1e-10 and vntol 1e-5
       changed no time point or iteration; chgtol 1e-13 took the time points from 3,469 to 1,776
       and the transient time from 257 to 174 s; bypass cut the load time by a third; chgtol
       1e-12 (60 s) turned stage-1 decisions and was dropped. Then the typical ramp and trim runs
       of commit d25346e with chgtol 1e-13 and bypass against the defaults, code for code
       (section 4).
     - 11.1 and 12.0 CPU-minutes against 21.6 and 22.7 with the defaults, eight runs sharing the
       machine. The trim run kept all 22 raw words and all 16 codes; the ramp moved 3 of 21 raw
       words by one raw step, 2 of them across a code (section 4), and read 0.5431 LSB against
       0.5017. The ramp at ss and ff read 0.5017 and 0.5619 LSB against 0.5345 and 0.5017, in
       13.2 and 9.9 CPU-minutes. But make trim's ramp at ss (36 points beside the stage-1
       thresholds, skewed core) read its last point 9 LSB high with chgtol 1e-13, with bypass
       (commit 27d4ead) and without it: the stage-2 comparator at -75 mV tripped on a stage-1
       output of -190.8 mV, and the stage-2 output went to -763 mV instead of -163 mV. With the
       defaults the same deck read that point right (855) and every other as before. A decision
       116 mV from its threshold that turns with a charge tolerance is a finding, not noise, so
       the options were refused, and the decks keep the defaults. A deck of the last six points
       alone (four cycles of lead-in) read that point right with the same options, so the turned
       decision depends on the run's history; its cause is not found yet (signoff/pending,
       run-cost).
   * - 6. A shorter tail
     - The ramp stops 50 ns after the clock falls in the cycle where the last code line is
       written, instead of two cycles later (29.6 cycles, was 31).
     - The same codes; about 4% of the run. Adopted.
   * - 7. Device bypass alone
     - On commit 19a3281 (the sequenced bootstrap switch and the L=1 stage-2 comparators), the
       typical ramp deck with bypass against the same deck with the defaults; then the trim run
       at tt and make trim's untrimmed ramp at ss (36 points beside the stage-1 thresholds,
       skewed core), each with and without bypass, code for code (section 4).
     - 20.3 against 27.3 CPU-minutes for the typical ramp, 19.5 against 25.2 for the trim run
       and 29.2 against 37.9 for make trim's ramp at ss, with up to nine runs sharing the
       machine. The typical ramp kept all 21 codes (3 raw words moved by one flash decision,
       half an LSB, with the same code), and the trim run kept every cal conversion's raw word
       and value and all 16 codes. Make trim's ramp at ss moved 2 of 36 codes by one LSB, at
       -0.25 and +0.25 V, 25 mV past the thresholds of the skewed units, and its start-up
       figure from 4 to 2 cycles. Its stage-1 residue differed by up to 0.76 mV between the two
       runs, about what reltol 1e-3 allows on a 0.9 V node, so a point within 0.16 LSB of a
       raw step can move by one and no other; the start-up figure samples the common modes at
       one instant a cycle, where the cells' common modes cross their 20 mV window within a
       cycle of each other. Adopted for the whole-converter decks, and withdrawn by attempt 8.
   * - 8. Edge control without device bypass
     - The decks without bypass, with breakpoints every 0.1 ns around each latch edge (section
       6), against the reference settings: the ramp at tt and ss and the trim run at ff on
       commit e4a19de, then the typical ramp on the decks of 470ce53 with and without the edge
       control.
     - Every raw word, calibration conversion and code agreed with the reference on e4a19de.
       The typical ramp cost 32.0 CPU-minutes with edge control and 31.6 without it (with
       bypass and edge control, 18 to 20), and the reference runs cost about twice as much.
       Adopted: the cost of a run without bypass is that of a run whose decisions are the
       circuit's.
   * - 9. chgtol 1e-13 without bypass
     - Attempt 8 with chgtol 1e-13.
     - The ramp at ss moved one raw word (section 6). Refused.
   * - 10. chgtol 3e-14 without bypass
     - Attempt 8 with chgtol 3e-14, on the decks of 470ce53.
     - The typical ramp kept all 21 raw words and codes of the reference in 25.3 CPU-minutes
       against 32.0 with the default charge tolerance. Adopted; make timestep checks it on the
       trim run at ff and the ramp at tt, ss and ff (README.md, section 4).

Before attempt 5, reltol 1e-3 leaves a tolerance near 0.9 mV on nodes at 0.9 V, close to one LSB, and the
comparator decisions and the stage-1 residue need all of it. A profile of the typical ramp deck cut
to its first seven cycles (ngspice rusage, nine runs sharing the machine) shows where the rest goes:
196 s to expand and parse the kit's binned device subcircuits into 458,000 lines, then 3,469 time
points of which 866 were rejected, 5.4 Newton iterations a point, and 79% of the transient time in
loading the device equations. The rejected points and the iterations cluster after the clock edges,
where 31 comparators regenerate and every switch moves, and are the next place to look.

The same profile put the remaining time points after attempt 5 at about 190 a cycle: 80 of them
are the 5 ns largest step that the plan sets, and the rest fall in the 20 ns after each clock edge.

4. Solver settings, code for code
=================================

The first cut's typical ramp was run twice on the same deck: once with the old settings (SPARSE,
trtol 1 as any XSPICE device leaves it, a 2 ns largest step) and once with KLU, xtrtol 7 and a
5 ns largest step, both at reltol 1e-3 with gear integration. The old run took 102.9 CPU-minutes
and the new one 24.6, both with other simulations sharing the machine (up to eleven during the old
run, which ran longer). The 21 codes below are the same, and so is every raw word behind them, so
the new settings were adopted.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input (V)
     - Code, old settings
     - Code, new settings
     - Raw words equal
   * - -0.595
     - 4
     - 4
     - yes
   * - -0.525
     - 64
     - 64
     - yes
   * - -0.450
     - 128
     - 128
     - yes
   * - -0.350
     - 212
     - 212
     - yes
   * - -0.300
     - 256
     - 256
     - yes
   * - -0.250
     - 298
     - 298
     - yes
   * - -0.200
     - 342
     - 342
     - yes
   * - -0.150
     - 384
     - 384
     - yes
   * - -0.100
     - 426
     - 426
     - yes
   * - -0.050
     - 470
     - 470
     - yes
   * - +0.000
     - 512
     - 512
     - yes
   * - +0.050
     - 554
     - 554
     - yes
   * - +0.100
     - 598
     - 598
     - yes
   * - +0.150
     - 640
     - 640
     - yes
   * - +0.200
     - 682
     - 682
     - yes
   * - +0.250
     - 726
     - 726
     - yes
   * - +0.300
     - 768
     - 768
     - yes
   * - +0.350
     - 812
     - 812
     - yes
   * - +0.450
     - 896
     - 896
     - yes
   * - +0.525
     - 960
     - 960
     - yes
   * - +0.595
     - 1020
     - 1020
     - yes

Attempt 5 (section 3) was checked the same way. The typical ramp and trim runs of commit d25346e
were run once with the defaults (chgtol 1e-14, no
bypass) and once with chgtol 1e-13 and device bypass, all else equal, eight runs sharing the
machine. The trim run's 22 cal conversions kept every raw word and corrected value (their logged
times moved by 0.3 ns at most), and its 16 codes are the same (C2 +1.5, C5 -1.5 LSB, all others 0;
0.2204 LSB from the netlist's values in both). The ramp's codes are below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input (V)
     - Code, defaults
     - Code, chgtol and bypass
     - Raw words equal
     - Values (LSB), defaults and new
   * - -0.595
     - 3
     - 3
     - yes
     - same
   * - -0.525
     - 63
     - 63
     - yes
     - same
   * - -0.450
     - 127
     - 127
     - yes
     - same
   * - -0.350
     - 213
     - 213
     - yes
     - same
   * - -0.300
     - 255
     - 256
     - no
     - 255.5, 256.0
   * - -0.250
     - 298
     - 298
     - yes
     - same
   * - -0.200
     - 341
     - 341
     - yes
     - same
   * - -0.150
     - 384
     - 384
     - yes
     - same
   * - -0.100
     - 426
     - 426
     - yes
     - same
   * - -0.050
     - 469
     - 469
     - no
     - 469.5, 469.0
   * - +0.000
     - 512
     - 512
     - yes
     - same
   * - +0.050
     - 554
     - 555
     - no
     - 554.5, 555.0
   * - +0.100
     - 597
     - 597
     - yes
     - same
   * - +0.150
     - 640
     - 640
     - yes
     - same
   * - +0.200
     - 683
     - 683
     - yes
     - same
   * - +0.250
     - 725
     - 725
     - yes
     - same
   * - +0.300
     - 768
     - 768
     - yes
     - same
   * - +0.350
     - 811
     - 811
     - yes
     - same
   * - +0.450
     - 896
     - 896
     - yes
     - same
   * - +0.525
     - 960
     - 960
     - yes
     - same
   * - +0.595
     - 1020
     - 1020
     - yes
     - same

The three raw words that moved moved by one raw step (half an LSB) each, at points whose value
lies next to a raw step's edge: -0.300 V sits on the ideal transition from 255 to 256. The
deck-level comparison of the stage outputs puts the options' error at 0.4 mV or less on the
stage-1 output, 0.1 mV at the input or 0.085 LSB, so a point within that distance of an edge may
move by a step and no other can. The trim run, whose values sit mid-code by design, moved none.
On these two runs alone the options would have passed, but the ramp of make trim at ss then
turned a decision 116 mV from its threshold (section 3, attempt 5), and the options were refused.

Attempt 7 (section 3) was checked on commit 19a3281. The typical ramp kept its 21 codes and the
trim run at tt every raw word, value and code. Make trim's untrimmed ramp at ss, where the charge
tolerance of attempt 5 had turned a decision, read the codes below with the defaults and with
bypass, eight or nine runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input (V)
     - Code, defaults
     - Code, bypass
     - Raw words equal
   * - -0.400391
     - 171
     - 171
     - no
   * - -0.400195
     - 171
     - 171
     - no
   * - -0.400000
     - 171
     - 171
     - no
   * - -0.350000
     - 214
     - 214
     - no
   * - -0.349805
     - 214
     - 214
     - yes
   * - -0.349609
     - 214
     - 214
     - yes
   * - -0.250391
     - 299
     - 299
     - no
   * - -0.250195
     - 299
     - 299
     - yes
   * - -0.250000
     - 299
     - 300
     - no
   * - -0.200000
     - 341
     - 341
     - no
   * - -0.199805
     - 341
     - 341
     - no
   * - -0.199609
     - 341
     - 341
     - no
   * - -0.100391
     - 426
     - 426
     - no
   * - -0.100195
     - 426
     - 426
     - yes
   * - -0.100000
     - 426
     - 426
     - yes
   * - -0.050000
     - 469
     - 469
     - yes
   * - -0.049805
     - 469
     - 469
     - yes
   * - -0.049609
     - 469
     - 469
     - yes
   * - +0.049609
     - 554
     - 554
     - yes
   * - +0.049805
     - 554
     - 554
     - yes
   * - +0.050000
     - 554
     - 554
     - yes
   * - +0.100000
     - 597
     - 597
     - no
   * - +0.100195
     - 597
     - 597
     - no
   * - +0.100391
     - 598
     - 598
     - yes
   * - +0.199609
     - 682
     - 682
     - yes
   * - +0.199805
     - 682
     - 682
     - yes
   * - +0.200000
     - 682
     - 682
     - yes
   * - +0.250000
     - 727
     - 726
     - no
   * - +0.250195
     - 727
     - 727
     - no
   * - +0.250391
     - 727
     - 727
     - no
   * - +0.349609
     - 812
     - 812
     - no
   * - +0.349805
     - 812
     - 812
     - yes
   * - +0.350000
     - 812
     - 812
     - yes
   * - +0.400000
     - 855
     - 855
     - no
   * - +0.400195
     - 855
     - 855
     - no
   * - +0.400391
     - 855
     - 855
     - no

5. Block limits
===============

The notes below were met while each block was taken to its limits at the corners.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or run
     - Cause
     - Fix
   * - bootstrap
     - At every turn-on the gate's charge from the boost capacitor pulled the floating bottom
       plate 0.2 V below VSS, which put 2.08 to 2.13 V across the select pull-up at ff (2.00 V and
       more at every corner). At turn-off the discharge path drew 123 to 186 fC from IN, a brief
       connection of IN to VSS.
     - The bottom plate reaches IN through a transmission gate, each step of the switch waits in
       logic on the one before (break before make), the gate is precharged from VDD, and it
       discharges into the bottom plate. The bench reads 1.948 V at worst (ff, 85 C) and 39 to
       49 fC drawn at turn-off, the main switch's own channel charge.
   * - bootstrap sequencer
     - In a first version of the sequencer an inner PMOS node sat at 1.97 V through the off
       phase, pumped past VDD by its inputs' edges.
     - In each stack the input that switches last sits next to the output.
   * - stage2 comparators
     - The decision bench put the kick of the W=2 L=0.5 pair at 14.1 mV at ss, within its 15 mV
       budget, but its offset read 15.4 mV sigma at tt (30 samples) against the specification's
       12 mV. Longer pairs trade one for the other at a near-constant sigma times root kick:
       L=1 read 10.7 mV and 26.4 mV, L=2 7.9 mV and 49.3 mV (250 fF reservoirs, kick at ss).
     - An L=1 pair with 895 fF reservoirs (588 fF left 16.7 mV): 12.7 mV of kick at ss, and
       10.5, 11.0 and 15.5 mV sigma at ss, tt and ff. The ff figure came from a bench that
       clocked the latch too slowly (section 6). The reservoirs load stage 1, whose settle1
       figure at ss and 85 C went from 0.0019% to 0.033% in the bench of the time.
   * - stage2 comparator threshold
     - At its outermost threshold (+375 mV) the stage-2 comparator moves by about 1.4 mV a mV of
       input common mode: at ss it read +40 mV at 0.86 V and -30 mV at 0.92 V, and 22 of 60 runs
       fell outside the search window. Those common modes were the lowest and highest the stage-1
       output reached while its comparators kicked it, not its level at the latch.
     - The comparator2 bench takes the common modes at the latch, 0.898 V at ss in the decision
       bench, within 0.89 and 0.91 V, where the mean offsets are +10 and -17 mV.
   * - stage1 residue offset
     - The stage-1 OTA offset reads 2.37, 2.48 and 2.34 mV sigma at tt, ss and ff (30 samples),
       and the hold-phase feedback factor of 0.103 carries it to the residue as 72 mV at three
       sigma at ss, against the 15 mV that the plan's budget gives it.
     - The booster mirrors grew (section 6), which took the OTA offset to 2.36 mV sigma. The row
       stays open (signoff/pending). A bigger input pair cannot reach 15 mV in any area that
       stage 1 can drive. Storing the offset on the top plates in the sampling phase would, but it
       changes the stage-1 architecture.
   * - settle1 bench
     - The bench tied RSTN high, so the common-mode preset never acted. It stepped in the fifth
       cycle while the output common mode was still settling, and read the settled value in the
       next cycle, so the 0.95 mV that the residue moved between the two cycles counted as
       settling error (0.1115% at ss and 0 C in the first cut).
     - RSTN is held low for two cycles, the step comes two cycles after its release, and both
       values are read in one 1.5 us PH2 (0.0025% at worst with the 250 fF reservoirs of the
       time, commit e521e21).
   * - stage15 loop switches
     - The flip switch (n1/p2, 91.9 kohm) and the Cs short (n0.5/p1, 197 kohm) gave an R x C of
       6.0 and 6.5 ns at ss, and the reference switches (p1) 0.82 ns. With the loop closed through
       them the cell's main loop margin fell to 66.2 deg at ss.
     - n12/p24, n6/p12 and p2, giving 0.52, 0.44 and 0.60 ns and 89.9 deg.
   * - stage2 short switch
     - The short (n2/p4) gave 8.8 ns at ss, and its zero lifted the loop's crossing from 14.7 to
       24.4 MHz.
     - n24/p48 with an n1/p2 driver, 0.58 ns.
   * - backend at ss
     - With the resized loop switches (commit 896dfd3) the backend bench read 2 wrong points of
       14 at ss (0 at tt and ff, 0 at ss with the old sizes): one 0.53 ns time step jumped over
       cell 5's latch edge, so its comparator resolved the wrong way. The same deck read 0 wrong
       at reltol 1e-4, and 1 wrong with a 1 ns largest step.
     - backend and decision run at reltol 1e-4 (section 6), and the whole-converter decks take
       edge control. backend reads 0 wrong at tt, ss, ff and the four crossed corners, with its
       own save list and with 43 more vectors saved (backend_saves).
   * - make mc, seeds 1 and 2
     - The typical ramp under mismatch read 7.65 and 3.27 LSB (commit 6bd8b0d). Every code below
       the top sat 11.9 to 13.3 and 6.0 to 7.6 LSB above the ideal transfer, so the top point
       clipped at 1023 and fell off the best-fit line. The offset is the stage-1 residue offset
       referred to the input (5 LSB sigma).
     - None yet (signoff/pending, mc-offset); it follows the residue offset above.
   * - make mc, seed 5
     - The output common mode of cell 5 sat 55 mV below VCM in every amplifying phase, outside
       the ramp bench's 20 mV start-up window, so the bench gave no figure.
     - None yet (signoff/pending, mc-cell-common-mode).
   * - backend at ff, 1.89 V, 85 C, high res and cap
     - The crossed-corner run (commit 3aae32c) read 5 of 14 points wrong, where the locked ff
       corner (low res and cap) reads 0.
     - The same fault as backend at ss: steps of 225 to 293 ps crossed every latch edge of cells 5
       and 6, whose edges take 123 ps. At reltol 1e-4 the bench reads 0 wrong there (section 6).
   * - trim codes
     - In the CI run of 3aae32c the trim bench read 0.28, 0.25 and 0.81 LSB at tt, ss and ff
       (0.22, 0.25 and 0.19 in the CI run of e1f7e0f, and 0.22 at tt on 19a3281, which already
       had the stage-2 comparators and the bootstrap switch of 3aae32c). At ff C5 read -0.5 LSB
       against -1.31, and C4, C6 and C7 +0.5 against 0. Two trim runs at ff on 3aae32c, one with
       the stage-2 short and one with the cell's flip and Cs short back at their old sizes, both
       read 0.69 LSB with codes again scattered by half an LSB, so neither group of loop switches
       alone is the cause. With CAL_AVG = 0 every code is one conversion's difference at
       half-LSB resolution, so a shift of a quarter LSB in a residue moves a code by half an LSB.
     - Device bypass (section 6). Without it the trim run at ff reads C2 +1.5 and C5 -1.5 LSB and
       0 for every other capacitor (0.19 LSB), word for word the run at reltol 1e-4.


6. Decisions by the circuit, and the stage-1 core before it is drawn
=====================================================================

The notes below come from the third review of the design (doc/design_review.rst, R24 to R30) and
the runs made to settle it. The comparator clocks come out of clkgen's RC delay lines, so their
edges are no breakpoints of the simulator, and one time step can carry a latch through reset,
integration and regeneration at once. Every whole-converter figure below compares the decks'
settings with the reference settings (reltol 1e-4 without device bypass or edge control), raw word
for raw word, with `make timestep` or the runs that built it.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or run
     - Cause
     - Fix
   * - backend and decision
     - At reltol 1e-3 one time step crossed a latch edge whole: 2 of 14 points wrong at ss and 5
       at ff, 1.89 V, 85 C with high res and cap (steps of 225 to 293 ps against a 123 ps edge),
       and a longer save list moved the figure, which a sound run does not.
     - Both benches run at reltol 1e-4. On the merged design (commit 55f67ae, whose circuits
       are those of 470ce53) backend read 0 wrong points at tt, ss and ff and at ss_hot, ff_low,
       ss_lowrc and ff_highrc, with its own save list and with 43 more vectors saved
       (backend_saves), every figure the same in both.
   * - trim at ff, device bypass
     - With device bypass (commit 20ca1ae) the trim run at ff read C2 +1.5, C5 -1.0 and C6 and
       C7 +0.5 LSB, where the reference read C2 +1.5 and C5 -1.5 and 0 for every other capacitor
       (0.19 LSB), and the typical ramp moved 3 raw words, 2 codes by one LSB, though both runs
       placed breakpoints ahead of every latch edge. Short runs at ff put the stage-1 output at its
       sampling instants 0.85 mV rms and 1.43 mV at most from the same run without bypass: a
       bypassed device keeps its old currents while its terminals move by less than the
       tolerance, and the stage-1 residue needs all of its 0.9 mV. Turning bypass off a few
       nanoseconds ahead of each latch edge left the same error, since it is made in the
       settling before.
     - Device bypass is off in every whole-converter deck (run cost, section 3, attempt 8).
   * - latch edges at reltol 1e-3
     - At reltol 1e-3 the latch edges come through the delay lines earlier than at reltol 1e-4,
       and by an amount that changes from cycle to cycle: in make timestep's runs the clocks
       that PH2E drives (those of stage 2 and cells 4 and 6) came 9 to 323 ps early against the reference
       run, the others up to 273 ps, so a window set around one run's edges can miss another's.
     - Edge control (benches/converter.py). Two short runs of clkgen alone, with the decks'
       5 ns largest step and with 0.1 ns, give each latch clock's rising edges; the window of
       each runs from 0.45 ns before the earlier to 0.25 ns after the later, and a PWL source
       places a breakpoint every 0.1 ns inside every window. Every run reads its latch clocks
       back and fails unless each rise lies at least 0.1 ns inside a window. In make timestep's
       ramps at tt, ss and ff and trim run at ff, no step across a latch clock's midpoint after
       the first 0.7 us exceeds 32 ps (11 ps in the reference runs), against 225 to 293 ps in
       backend at reltol 1e-3.
   * - chgtol 1e-13 without bypass
     - With edge control and chgtol 1e-13 the ramp at tt and the trim run at ff agreed word for
       word, but the ramp at ss moved the raw word at +0.3 V (the same code, 768): the flash
       input sat 1.87 mV from its threshold in the reference run and 11.67 mV in this one.
     - Refused. The decks keep chgtol 3e-14 (section 3, attempt 10).
   * - stage-2 comparator bench
     - The bench drove CLK with a 1 ns edge through 50 ohm, where stage 2 drives its
       comparators through its own inverter at about 0.23 ns at ss, so the minimum-size reset
       PMOS on DP and DN still conducted as the tail turned on: 15.5 mV sigma at ff against the
       specification's 12 mV.
     - comparator2 clocks the latch from a 1 ns PH2E through stage 2's own clock inverter
       (W=2, W=4) with the five other comparators' tails and their 895 fF reservoirs on its
       output. It then read 12.10 and 11.63 mV (tt), 12.48 and 11.77 mV (ss) and 11.26 and
       10.96 mV (ff) at 0.89 and 0.91 V of common mode, 30 samples. The latch NMOS of
       strongarm.sp grew from W=2 L=0.3 to W=4 L=0.5 (its term from 5.2 to 2.7 mV at ss), and
       the bench reads 10.22 and 9.80 mV (tt), 10.79 and 10.20 mV (ss) and 9.19 and 8.92 mV
       (ff) on commit 23cf633. The reset devices stay at minimum size (1.4 mV at tt), since
       growing them only adds clock load. The stage-1 output's kick as stage 2 latches reads
       12.3 mV at ss (CI run of 293e130), within its 15 mV.
   * - stage-2 comparator bench, companions
     - A bench whose five companion comparators were lumped into one instance of multiplicity
       5 would save four latches a run, but it moved every offset by -3.25 to -4.25 mV: one
       instance at one threshold regenerates as one latch, where the five decide at five
       thresholds with five overdrives and kick the inputs at five instants.
     - Refused; the bench keeps six separate comparators.
   * - stage-1 OTA, booster mirrors
     - The mirrors of the PMOS-cascode boosters (NMOS 0.42/0.5 in ota_fc_boostp) gave 11.8% of
       the stage-1 OTA's offset variance at ss, at no gain in feedback factor.
     - W=1 L=1 mirrors: their share fell to 1.1%, the OTA offset from 2.479 to 2.362 mV sigma
       and residue_offset from 79.58 to 76.87 mV at ss (30 samples). The booster loop margin is
       72.9 degrees at worst, and the feedback factor stays at about 0.100.
   * - stage-1 top plates
     - mdac1 held 18 fF of wiring on each top plate and ota1_loop 50 fF, where a drawn array
       will carry 50 to 70 fF a summing node, so the schematic's figures were better than the
       drawn core's will be.
     - 60 fF a top plate in mdac1 (CPTOPP, CPTOPN) and 2 fF a summing node in stage1 (the
       loop-break pair, CPSUM); ota1_loop carries the same 62 fF, and hold_loop and settle1
       instantiate mdac1. settle1 reads 0.0003 and 0.0114% (tt), 0.0193 and 0.0487% (ss) and
       0.0035 and 0.0017% (ff) at 0 and 85 C (CI run of 293e130).

`make timestep` on commit 470ce53, whose whole-converter decks are those of the CI run of 293e130,
compared the decks' settings with the reference settings on the trim run at ff (22 calibration
conversions, each raw word and value, and 16 codes) and on the ramp at tt, ss and ff (21 codes and
raw words each): none differed (README.md, section 4). make trim's boundary ramp at ss (36 codes
and raw words, skewed core) agreed as well; its reference run first stopped at the benches'
100-minute time-out on a machine shared with up to thirteen other simulations, and was made again
through benches/timestep.toml, which triples every time-out.

7. The drawn stage-1 core
=========================

The notes below were met while mdac1 was drawn (layout/mdac1.tcl) and its extracted netlist took
the schematic's place in every bench that reaches it.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or run
     - Cause
     - Fix
   * - cmfb_sc in the drawn core
     - The CMFB carried its bottom-plate estimates (2 fF on each output and refresh plate) as
       ideal capacitors inside its subcircuit, so the drawn core's schematic held ideal elements,
       which LVS refuses.
     - cmfb_sc brings its refresh plates out as ports RAP and RAN, and stages 2 and 1.5 and the
       OTA benches hang the same 2 fF estimates on them at their own level. mdac1 takes the
       CMFB's wiring from extraction.
   * - ota1_loop, booster loops
     - Once the core came from its layout, the deck no longer instantiated ota_fc, so signoff
       supplied no copy of its file, and the booster loop's ota_fc_main and boosters were unknown
       subcircuits.
     - The deck includes analog/ota_fc.sp and analog/cmfb_sc.sp itself. Loop A is the drawn
       core (benches/hold_core.inc, shared with hold_loop), loop B the OTA's schematic parts.
   * - floorplan, OTA inputs
     - The first floorplan put the OTA above the array with its inputs on its far edge, about
       135 um of wire from the top-plate pins. Stage 1 joins TOPP to SUMP outside the core, so
       that wire would have been neither drawn nor simulated.
     - The OTA is turned a quarter counterclockwise so that its inputs face the buses, and TOPP
       and TOPN are brought up and labelled within 3 um of SUMP and SUMN.
   * - OTA placement
     - The turned OTA was first placed by the corner of its bounding box, not its origin, which
       moved it by the block's inner margin: every pin label landed half a track away, on a
       neighbouring net.
     - The block is placed by its origin, and its pins are transformed by the same rotation.
   * - TOPN bridge
     - The via4 of the metal5 bridge over the TOPP bus was painted 0.8 um square. Magic writes a
       via4 cut only where the contact is at least 1.18 um wide, so the GDS held no cut, DRC was
       clean and LVS found TOPN open.
     - The via4 contacts are painted 1.2 um square.
   * - capacitor array, plate coupling
     - In the first drawn array (commit dc78d12) each unit's extracted coupling between its plates
       ran from 1.325 fF (CF) to 1.446 fF a unit (the sub-DAC units of the top and bottom rows),
       because the top row's met4 bypass sat 0.1 um above its plates, the stripes stopped short
       of the bottom row, and the channel tracks nearest a stripe picked up its fringe. That set
       nominal codes of +0.11 to +0.38 LSB, and the trim bench at tt read them: C4 and C7 +0.5 LSB,
       C2 +1.5 and C5 -1.0 LSB against expected +0.38, +1.62 and -0.91 LSB.
     - Every column's met4 stripe runs straight over both dummy rows to its bus, and a VSS met4
       shield fills each channel 1 um from the stripes. The coupling now runs from 1.324 to
       1.349 fF a unit and the nominal codes from +0.02 to +0.08 LSB. The shield adds about 34 fF
       from each top plate to VSS (57 fF in all).
   * - trim at ss, edge windows
     - On the drawn core (commit dc78d12) stage 2's latch clock rose 0.44 ns ahead of the clock
       runs' earliest edge in one cycle (4.73 against 5.17 ns into the cycle), past the window's
       0.45 ns lead less its 0.1 ns margin, and the run's own check failed it. With a 0.7 ns lead
       the CI run of ed68fee failed the same way, one cycle 0.9 ns early (4.32 against 5.19 ns).
       Every other cycle lay within 0.1 ns of its neighbours, so the shifts come from the steps
       that the run forces on the clock generator's delay lines, not from the circuit.
     - The windows open 1.5 ns ahead of the earlier clock-run edge (EARLY in
       benches/converter.py), which only adds breakpoints; the per-run check stays, so a larger
       shift still fails the run instead of letting a step cross a latch edge.
   * - decision at ss, aperture skew
     - On the drawn core the array's lag behind the input at the sampling instant grew from
       2.43 to 3.32 ns and the aperture skew to 5.44 ns against 5 (CI run of ed68fee). The
       bottom plates lagged by 0.10 ns only: the rest was the differential voltage that the
       input ramp drives onto the top plates through the top-plate gates while PH1E falls.
       Widening those gates in a copy of the extracted netlist read 4.82 ns at 1.25 times and
       3.99 ns at 1.5 times their width.
     - The top-plate gates are 24/48 (6 um fingers) in mdac1.sp and layout/mdac1.tcl: 4.00 ns
       and a kick of 11.9 mV at ss (`signoff sim` on commit 4bc3337), settling 0.077% at ss,
       85 C.
