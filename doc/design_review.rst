=====================================
waspcal design review findings
=====================================

1. Scope
========

The plan was reviewed against the specification before design work, by reading and by short
behavioural calculations of the stage equations. A second reading of the plan added five cases
(C1 to C5), each of which was worked through the design as built. The table below holds every
finding that stood, with the change it caused and the test or run that covers it. The first cut
on transistors was then reviewed (R9 to R23, from its netlists, its logic and the cost of its
runs), and the plan as changed by those findings once more (P1 to P5). The design at its limits,
before the stage-1 core is drawn, was read a third time (R24 to R33, from its netlists, its
benches and its logic, with short block runs). A part that is not built yet is named as such, and
its row stays on the pending list (signoff/pending).

2. Findings
===========

Each finding is listed with its failing case, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A calibration conversion leaves exactly 0 V at the flash. With a threshold there, finite gain
       puts the baseline and the measurement on opposite sides, so each stage-2 code reads 0.5 LSB
       off and each stage-1 code 2.5 LSB off.
     - blocker
     - The flash thresholds sit half a flash step (Vref/8) above the centred places (flash3),
       and the logic removes the half raw LSB.
     - error_codes row (trim bench) at every corner; tests/test_capcodes.py; the calibration
       cases of the Icarus logic bench.
   * - R2
     - Stage-2 finite gain enters every stage-1 code as 128 (1/(A1 b1) + 1/(A2 b2)) LSB,
       1.24 LSB at 66 dB.
     - major
     - Stage-1 and stage-2 OTAs use gain-boosted cascodes, designed to 80 dB in their loops.
     - ota1_loop and ota2_loop print dc_gain_db; error_codes row.
   * - R3
     - Shifting 128 bits out on transistors and reconverting does not fit the run budget.
     - major
     - The trim bench reads the sixteen codes from the logic's registers when CAL_BUSY falls.
       The scan frame is checked bit by bit in Icarus, and the reconversion belongs to make trim.
     - trim bench run time (README); scan cases of tests/logic.
   * - R4
     - Sixteen bare bytes accept any pattern, so one flipped fuse bit or a one-bit slip passes.
     - major
     - The scan frame and the trim file carry a CRC-8 (polynomial 0x07). The reader refuses a CRC
       mismatch, a wrong length and any code beyond 8 LSB.
     - tests/test_trimfile.py (flipped bit, slip, missing, short and garbled records).
   * - R5
     - The planned runs exceed CI time on a small machine, with an unmeasured cost per cycle.
     - major
     - The first typical ramp was timed, and the ramp was cut to three conversions a subrange.
       Long benches set minutes, and no planted fault aims at a whole-converter row.
     - run times recorded in README.md.
   * - R6
     - The MIM width offset moves a 40 fF half more than an 80 fF unit at the high cap corner,
       so CT/CF becomes 4.049 and stage 2 over-ranges.
     - major
     - Every capacitor of a stage is built from its one unit cell (40, 20 and 25 fF).
     - ramp bench at ss with points 4 LSB inside both ends of full scale.
   * - R7
     - Plus full scale gives raw code 2047, which wraps to 0, and trim sums can pass either end.
     - minor
     - The logic saturates the corrected code at 0 and 1023.
     - end-of-scale cases of the Icarus logic bench; ramp end points.
   * - R8
     - The residue reaches plus or minus Vref in ordinary conversion, which leaves 0.51 V across
       the PMOS output branch at ss.
     - minor
     - ota1_loop reports the lowest gain over outputs of 0 and plus or minus 0.6 V, and settle1
       steps to a full-scale residue.
     - ota1_gain and settling rows at ss.
   * - C1
     - A reversed comparator-to-capacitor order passes every untrimmed row and the register read
       of the codes, yet doubles the capacitor errors once the codes are applied.
     - major
     - Comparator k drives Ck in stage1 and stage2, in the order the logic assumes (raw bit k-1).
       make trim applies the measured codes and checks every boundary's jump.
     - make trim at ss: its first run (commit 52d4adc) failed its own check at C1 and C2 on a
       check that could not resolve its limit; its run of commit e1f7e0f, with three ramp points
       on each side of every threshold, passed (README.md, section 3).
   * - C2
     - A scan line stuck low gives 136 zero bits, whose CRC with a zero start is 0, so an untrimmed
       part would be accepted.
     - major
     - The CRC starts at 0xFF in the logic and in the reader.
     - tests/test_trimfile.py (136 zero bits refused); scan cases of tests/logic.
   * - C3
     - Skewing one 40 fF unit moves C1 by 0.5%, 0.64 LSB, so all-zero codes would meet the 1 LSB row.
     - major
     - The trim bench skews both 40 fF units, on both sides, of C2 (+1%) and C5 (-1%), so the
       expected codes are near plus and minus 1.28 LSB.
     - benches/trim.py; tests/test_capcodes.py.
   * - C4
     - The bit order between SCAN_OUT and TRIM was open, and a mismatch keeps a valid CRC.
     - major
     - Each code is sent MSB first and the first scanned bit is TRIM[127] (stage-1 C0).
     - tests/test_trimfile.py (order and MSB first); scan cases of tests/logic. The model's INL
       run that builds TRIM from SCAN_OUT is still to come (pending).
   * - C5
     - A booster loop close to oscillation leaves the main loop's margin and the settling intact.
     - major
     - Every booster loop is broken in the three OTA benches, and phase_margin_deg is the lowest
       of the main and booster margins.
     - ota1_phase_margin, ota2_phase_margin and ota3_phase_margin rows.
   * - R9
     - The logic loads a stage's forced code and injection on a clock edge, and they reach the
       switches while the stage still amplifies and the next stage still samples (about 3.3 ns
       after the edge at tt), so the calibration measures a moving residue.
     - blocker
     - Each stage's forced code and injection selects pass a latch right after their input
       buffers (gates.sp, inlatch), transparent only in the stage's sampling phase, and the
       sequencer ends each stage's sequence with one discarded guard conversion.
     - error_codes row (trim bench) at every corner; the phase-aware stand-in of tests/logic and
       the planted logic fault (logic_racing_controls). The race itself was confirmed on the first
       cut from the waves of a trim run at tt (doc/failures.rst).
   * - R10
     - The stage-2 VCM gates (n1/p2) measure 91 kohm at ss, 1.71 V and 0 C, so the top plates
       are still 28.7 mV apart when PH2E opens and the ramp misses by 31.8 LSB at ss.
     - major
     - Every plain reset gate of stage 2 and the 1.5-bit cell is sized for an RC of 15 ns or less
       at ss (stage-2 top plates n8/p16, outputs n4/p8; cell top plates and outputs n2/p4).
     - vcm_gates bench (each gate's RC on its load at every corner); top_diff_mv and out_diff_mv
       figures of the ramp bench; function row at ss; error_codes row.
   * - R11
     - settle1 steps while the output common mode is still settling, and reads its settled value
       in the next cycle.
     - major
     - settle1 holds RSTN low for two cycles so that the common-mode preset acts, and steps two
       cycles after its release, in the cycle of the converter's first conversion. The residue
       is read 180 ns after PH2 rises at the stages and at the end of a 1.5 us PH2 of the same
       cycle. The bench prints the output common-mode error at the step and its change over the
       last cycle (1.34 mV at most).
     - settling row, met at tt, ss and ff at 0 and 85 C (0.0327% at worst, ss and 85 C, with the
       895 fF stage-2 reservoirs, commit 793c467).
   * - R12
     - ota2_loop and ota3_loop omit the flip and short switches that sit in their loops.
     - major
     - The array, switches and drivers of stage 2 and of the 1.5-bit cell are subcircuits that
       the stages and the loop benches share. Each loop closes through them in the hold phase,
       with the next cell sampling as load, at outputs of 0 and plus or minus 0.6 V with the
       code or decision that reaches each. Stage-2 short n24/p48; cell flip n12/p24, Cs short
       n6/p12, reference switches p2.
     - ota2 and ota3 phase-margin rows at tt, ss and ff (81.4 and 81.5 deg at ss on commit
       896dfd3; the cell's main loop read 66.2 deg at ss with the old switches); the loop-switch
       figures of vcm_gates.
   * - R13
     - Nothing presets CMC, so the output common mode starts 612 mV high and halves each cycle.
     - minor
     - While the logic is in reset, each stage ties CMC to VBCM in its output-reset phase
       (stage1, stage2, stage15), so the sense capacitors start at VCM - VBCM.
     - startup row of the ramp bench, recorded before and after in README.md.
   * - R14
     - Aperture skew and comparator kickback take 28 and 32 mV of the 75 mV stage-1 redundancy.
     - major
     - The stage-2 comparators latch as PH2E falls, after stage 2's top plates open and before
       stage 1 leaves its loop, with a W=2 L=1 pair and 895 fF reservoirs on the stage-1 outputs.
       At ss the decision bench reads a skew of 4.57 ns (18.3 mV at 4 V/us) from the array's
       sampling instant to the stage-1 comparators' latch, and a kick of 12.7 mV differential on
       the stage-1 output. The README sets every term against the budget of each stage.
     - aperture_skew and kickback rows (decision bench, ss); comparator2_offset row; the model's
       sndr row, once built.
   * - R15
     - The bootstrap discharge cascode sees up to VIN + VDD, and the switch briefly ties IN to
       VSS at turn-off.
     - major
     - The bottom plate reaches IN through a transmission gate that opens before the bottom
       plate is grounded, and each step of the switch waits in logic on the one before. The gate
       is precharged from VDD and discharges into the bottom plate, so no device sees VIN + VDD.
       The worst terminal voltage is 1.948 V at ff (2.125 V before) and the charge drawn from IN
       at turn-off 49 fC (186 fC before).
     - bootstrap_stress row (bootstrap_track, 1.98 V at every corner, 0 and 85 C); the input
       current and charge at turn-off are printed; clock_gap row (clkgen_gap).
   * - R16
     - The logic bench reads every control at one instant and requires the racing edges, and its
       stuck-low CRC case checks the bench's own CRC function.
     - major
     - The stand-in takes each control through the stage's latch in its sampling phase and fails
       any control that changes within 5 ns of the latch's closing edge. The stuck-low case
       drives the design's own scan.
     - tests/logic (make test); planted logic fault.
   * - R17
     - make trim checks two of six applied boundaries and never checks the jumps before trim.
     - major
     - make trim fails unless the jumps at C2 and C5 exceed the limit before trim and every
       boundary's jump is within it after.
     - make trim, with its printed jumps in README.md; its runs at ss of commits e1f7e0f and
       d61965d passed (on d61965d C2 and C5 at -1.22 and +1.37 LSB before trim, every boundary at
       +0.38 LSB or less after).
   * - R18
     - A stage-2 fault reads as a uniform stage-1 error.
     - minor
     - The trim bench writes all sixteen codes beside their netlist values (trim.csv) and prints
       stage2_max_error_lsb.
     - trim bench figures.
   * - R19
     - value[12:3] truncation puts every transition 0.25 LSB early.
     - minor
     - No exact removal exists: with the thresholds half a step up, the flash's step edges fall
       2 units of 1/8 LSB either side of every ideal transition, so any offset on the value only
       picks which edge becomes the transition. The offset (every transition 0.25 LSB low) is
       stated in README.md instead.
     - a code-transition case of the Icarus logic bench, which sweeps eight transitions in
       1/32 LSB steps and holds each at 0.25 LSB low.
   * - R20
     - A whole-converter run costs about 50 CPU-minutes against 12 planned.
     - major
     - KLU, xtrtol 7 and a 5 ns largest step in every transient deck, the common-mode preset for
       a shorter lead-in, a shorter ramp tail, and chgtol 3e-14 with edge control after a
       code-for-code check against reltol 1e-4 (reltol 3e-3 and 2e-3 and chgtol 1e-13 were
       refused, and device bypass, taken first, was withdrawn under R24). A run costs 11.4 to
       13.6 CPU-minutes, and make test 117.5 CPU-minutes (CI run of 0d87226, alone on the
       machine).
     - each bench's CPU time and the whole CI's total in README.md; the per-run budget is open in
       signoff/pending (run-cost).
   * - R21
     - The typical ramp misses by 1.13 LSB, at the two subranges next to the outer ones.
     - major
     - Traced to R23: the flash did not convert, so the converter resolved 2 LSB.
     - function_typical row.
   * - R22
     - The 1% skew reaches the stage-1 residue but not the code.
     - blocker
     - The co-simulation log records each cal conversion (calconv lines), the trim bench writes
       them to calconv.csv, and the loss was traced to R23 and R9.
     - error_codes row, with expected codes near plus and minus 1.28 LSB.
   * - R23
     - The flash field read 0000111 at every ramp point, and the last cell left decisions at 0
       with its input 43 mV past the threshold.
     - blocker
     - The comparators of the 1.5-bit cells and the flash latch on the early edge, while the
       flip-around cell that drives them is still in its loop, with a small input pair and
       reservoir capacitors against the tails' common-mode kick (stage15, flash3, strongarm).
     - backend bench (cell 5, cell 6 and the flash at fourteen known residues, every corner);
       function_typical and error_codes rows.
   * - P1
     - A latch on the switch drives would hold them through the phase edges that make the
       injection and the forced code act.
     - blocker
     - The latch holds the logic bits right after the input buffers, ahead of dacsel, the Cs0
       gates and the Ccal gate; the phase gates after it still move the switches.
     - error_codes row; phase-aware stand-in of tests/logic.
   * - P2
     - The decision-error budget took 5 ns of skew and 15 mV of kickback against 6.9 ns and
       32 mV measured.
     - major
     - Each term is measured at ss and held by a row of the project's configuration (skew 5 ns,
       kickback 15 mV, stage-2 comparator offset 12 mV sigma, residue offset 15 mV at three
       sigma). The residue offset reads 76.9 mV at three sigma (CI run of 293e130) and stays
       open in signoff/pending; R26 books a quarter of it in stage 1's budget, since it moves
       stage 2's whole input. The stage-2 comparator's 15.5 mV sigma at ff came from a bench that
       clocked its latch too slowly (R30).
     - aperture_skew, kickback, residue_offset and comparator2_offset rows; decision budget table
       in README.md.
   * - P3
     - One RC rule for every VCM gate admits loop switches that fail the margins.
     - major
     - Plain resets are sized to 15 ns and every switch inside a hold-phase loop to 0.64 ns at
       ss (vcm_gates: 0.635 ns at most, the stage-2 sub-DAC switch). The stage-1 top plate is
       held by the skew budget (4.57 ns at ss, aperture_skew row).
     - vcm_gates at every corner; ota2 and ota3 phase-margin rows; aperture_skew row.
   * - P4
     - The three solver settings alone give 3.7 times at best, short of 12 CPU-minutes a run.
     - major
     - Fewer cycles from the common-mode preset, and a looser reltol only after a code-for-code
       check.
     - each bench's CPU time in README.md.
   * - P5
     - A terminal-to-terminal rule on the bootstrap cannot be met gate to body.
     - major
     - The 1.98 V limit holds gate to source, gate to drain and drain to source of every device
       of three switches (a full-scale sine, and 0.6 V and 1.2 V inputs with their plates reset
       across the range) over the whole run. Gate to body is left out.
     - bootstrap_stress row.
   * - R24
     - The comparator clocks come through RC delays and make no breakpoint, so at reltol 1e-3 one
       time step could carry a latch through reset, integration and regeneration: backend read 2
       of 14 points wrong at ss and 5 at ff, 1.89 V, 85 C with high res and cap, and a longer save
       list moved the figure. On the whole converter, the trim run at ff read 0.81 LSB where
       reltol 1e-4 without device bypass read 0.19.
     - major
     - backend and decision run at reltol 1e-4. The whole-converter decks run without device
       bypass, with chgtol 3e-14 and with edge control: breakpoints every 0.1 ns inside a window
       around each latch clock's rising edges, found from two short clkgen runs in the same bench,
       with a check in every run that each latch edge falls inside its window.
     - backend and backend_saves at tt, ss, ff and the four crossed corners (0 wrong points, the
       same figures with both save lists); make timestep, which compares the trim run at ff and
       the ramp at tt, ss and ff (and make trim's boundary ramp at ss) with reltol 1e-4 word for
       word (doc/failures.rst, section 6; README.md, section 4).
   * - R25
     - mdac1 has no loop-break pair at its OTA inputs. Its top plates float in the hold phase, so a
       deck of mdac1 alone finds no valid operating point and cannot hold the outputs at 0 and
       plus or minus 0.6 V for the hold_loop row.
     - blocker
     - mdac1 brings out its top plates (TOPP, TOPN) and its OTA inputs (SUMP, SUMN) as a
       loop-break pair, joined in stage1, where the drawn core labels each top plate within
       3 um of its OTA input. hold_loop holds mdac1 alone in its hold-phase loop, broken there,
       at the switches' hold-phase gate levels and loaded by stage 2's array, comparators and
       reservoirs.
     - hold_loop_gain of signoff/mdac1.toml on the extracted core at tt, ss and ff at 0 and 85 C
       (README.md, section 2.4).
   * - R26
     - The stage-1 residue offset (77 mV at three sigma at ss) was booked against stage 2's
       redundancy, which it does not use, and the booster mirrors (NMOS 0.42/0.5) gave an
       avoidable share of the OTA offset.
     - major
     - The plan books a quarter of the residue offset in stage 1's decision budget and states the
       converter offset apart. The mirrors of the PMOS-cascode boosters grew to W=1 L=1 (their
       share of the OTA offset variance fell from 12% to 1% at ss, the booster margin from 77 to
       73 degrees at ff). Offset storage on the top plates is not taken, because it changes the
       stage-1 architecture.
     - residue_offset row before and after the mirrors (README.md, section 2.1), open in
       signoff/pending; the converter offset over mismatch seeds comes with the model.
   * - R27
     - The trim bench takes its expected codes from the MIM sizes alone, so a coupling from a
       unit's bottom-plate route to a top plate that differs from unit to unit is a capacitor
       error that the reference does not hold.
     - major
     - Every unit of the drawn array carries the same strap and no bottom-plate route runs under
       TOPP or TOPN. The expected codes come from the extracted capacitance between each unit's
       plates, coupling included.
     - error_codes on the extracted core at tt, ss and ff: benches/trim.py skews C2 and C5 in a
       copy of the extracted netlist and takes each expected code from the capacitance between
       the unit's plates, MIM and extracted coupling together (waspcal/capcodes.py), and
       tests/test_capcodes.py holds a coupling added to one unit to its share of CF. The drawn
       units carry 1.324 to 1.349 fF of plate-to-plate coupling each (layout/mdac1.tcl, README.md
       section 2.4).
   * - R28
     - Each calibration code is one conversion's difference at half-LSB resolution. With 0.2 LSB
       rms of noise and CAL_AVG = 0, 27% of seeds miss 1 LSB of INL after trim in a Python
       estimate (none at CAL_AVG = 4).
     - major
     - CAL_AVG = 4 is the production setting. The model puts its noise into every calibration
       conversion and judges INL after trim at CAL_AVG = 4, with the CAL_AVG = 0 figure beside it.
     - Not built yet: inl_after_trim row of the model (signoff/pending, model).
   * - R29
     - At ff the stage-1 codes carried more than 0.31 LSB that neither quantization nor finite gain
       explains (C5 -0.5 LSB against -1.31, C4, C6 and C7 +0.5 against 0).
     - major
     - Traced to R24: device bypass. Without it, and with edge control, the trim run at ff reads
       C2 +1.5 and C5 -1.5 LSB and 0 for every other capacitor, the half-LSB quantization of the
       skewed codes, word for word the run at reltol 1e-4.
     - error_codes at ff and make timestep's trim run at ff; model_agreement at ff comes with the
       model (signoff/pending, model).
   * - R30
     - comparator2 clocked its latch with a 1 ns edge through 50 ohm, so the minimum-size reset
       PMOS on DP and DN still conducted as the tail turned on (15.5 mV sigma at ff).
     - major
     - comparator2 clocks the latch through stage 2's own clock inverter with its six tails and
       their reservoirs. It then read 12.1 and 12.5 mV at tt and ss, so the latch NMOS of
       strongarm.sp grew to W=4 L=0.5; the reset devices stay at minimum size.
     - comparator2 at 30 samples at tt, ss and ff (README.md, section 2), comparator and
       decision (kickback) rerun with the new latch.
   * - R31
     - make mc seed 5 held cell 5's output common mode 55 mV below VCM in every amplifying phase,
       10 to 13 sigma of the bias replicas' mismatch.
     - major
     - The cause is to be found from a transient of that seed with the cell's booster and CMFB
       nodes saved. The CMFB of stage 2 and the cells shares on the early phase, as in stage 1,
       and each bias replica becomes four separate instances.
     - Not built yet: ota3_loop under 30 mismatch samples and make mc (signoff/pending,
       mc-cell-common-mode).
   * - R32
     - cal_sync and cal_seen reset to 0, so a CAL held high through reset reads as a rising edge,
       and every flop takes RST_N directly, so a release near a CLKD edge can split the tag
       pipeline.
     - minor
     - A two-flop reset synchronizer on CLKD (asynchronous assertion, synchronous release), and
       cal_sync and cal_seen reset to 1.
     - Not built yet: cases of the logic bench with CAL high through reset and a release 1 ns
       before an edge (signoff/pending, logic-reset-sync).
   * - R33
     - The stock flow's default read_verilog -sv stops on the logic's SystemVerilog.
     - minor
     - The flow configuration sets SYNTH_HDL_FRONTEND = slang.
     - Not built yet: the flow bench's synthesis log (signoff/pending, flow).
