=====================================
waspcal design review findings
=====================================

1. Scope
========

The plan was reviewed against the specification before design work, by reading and by short
behavioural calculations of the stage equations. A second reading of the plan added five cases
(C1 to C5), each of which was worked through the design as built. The table below holds every
finding that stood, with the change it caused and the test or run that covers it. A part that is
not built yet is named as such, and its row stays on the pending list (signoff/pending).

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
       A trim run that applies the measured codes and checks the jumps is still to come.
     - pending: the trim run with applied codes (signoff/pending).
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
