# waspcal

waspcal is a 10-bit, 2.5 MS/s pipelined ADC hard macro in SKY130 for the monitor channel of a
burst-mode optical receiver. It uses 1.8 V core devices and cap_mim_m3_1 capacitors, runs from 1.71
to 1.89 V over 0 to 85 C, and converts a 1.2 Vpp differential input about 0.9 V. Its INL is held
within 1 LSB by a foreground calibration by capacitor reuse, after Zhang, Hu, Lang and Dong, "A 16
Bit 125 MS/s Pipelined Analog-to-Digital Converter with a Digital Foreground Calibration Based on
Capacitor Reuse", Electronics 13 (2024), Sections 3.1 and 3.2. At production test the macro measures
the error of every sub-DAC capacitor of stages 1 and 2, scans the codes out with a CRC-8, and later
applies them from its trim pins.

## 1. Block diagram

The chain is SHA-less. Stage 1 is a modified 2.5-bit MDAC with a split sampling array separate from
its sub-DAC, stage 2 a 2.5-bit MDAC with one assistant capacitor, then four 1.5-bit cells and a 3-bit
flash whose thresholds sit half a step up (11 raw bits).

    INP/INN -> [bootstrap] -> STAGE 1 -> STAGE 2 -> 1.5b -> 1.5b -> 1.5b -> 1.5b -> FLASH3
                              2.5b       2.5b+Ccal  cell    cell    cell    cell    3b
                               | 6 cmp      | 6 cmp   |2      |2      |2      |2     |7
    CLK -> [clkgen] PH1 PH1E PH2 PH2E, CLKD ---------------------------------------------+
    IBIAS -> [bias] -> OTA biases       VRP VRN -> [ladder] -> comparator taps           |
    RST_N -> common-mode preset         raw bits (27) v   ^ cal controls (22)              |
            waspcal_digital: alignment, correction, cal sequencer, scan  <----------------+
                    v DOUT[9:0] DVALID  SCAN_OUT SCAN_VALID  CAL_BUSY

Each stage latches its forced code and injection selects while it samples and holds them while it
amplifies, so a control from the logic never reaches the switches while the next stage samples.
The comparators of stage 2, the 1.5-bit cells and the flash latch on the early edge of their
sampling phase, while the stage that drives them is still in its loop, and the stage-1 common-mode
refresh leaves its outputs on that edge, before the stage-2 comparators kick them. While RST_N is low, every
stage ties its CMFB control to its bias level in the output-reset phase, so the output common mode
starts at VCM.

The stage-1 core (mdac1) is drawn (section 2.4), and every bench that reaches it simulates its
extracted netlist. It brings its top plates (TOPP, TOPN) and its OTA inputs (SUMP, SUMN) out as a
loop-break pair, which stage 1 joins, so that the drawn core's hold-phase loop is broken at its own
ports.

The stage-1 input switches are bootstrapped. Each step of a switch waits in logic on the one
before, so the bottom plate never meets IN and VSS at once and no device sees more than 1.98 V
between any two of its gate, source and drain. The switches inside each hold-phase loop of stage 2
and the cells are sized for an on-resistance times plate capacitance of 0.64 ns at ss, and the
stage-2 comparators carry 895 fF reservoirs on the stage-1 outputs against their kick.

## 2. Results

Every figure below comes from transistor-level SPICE. The stage-1 core (mdac1) is drawn and every
bench that reaches it (ota1_loop, settle1, decision, ramp, trim and hold_loop) simulates its
extracted netlist (capacitance only); every other block is a schematic with estimated wire and
bottom-plate loads. signoff labels a row "met on the schematic" whenever a schematic block takes
part, so it labels every row of this table so, the drawn core's rows included. The real-number
model is not built yet. The run named is `make test` on a fresh clone of commit 4bc3337 with an
empty HOME ("CI run"; later commits changed the docs, signoff/pending and one comment of
benches/hold_core.inc only), at the corners tt (1.80 V, 27 C), ss (1.71 V, 0 C, high res and cap)
and ff (1.89 V, 85 C, low res and cap), with the loop and settling rows also at 0 and 85 C. The
table gives each row's worst figure at each corner. The last six rows are the project's own, with
limits from the plan's budgets. Section 2.4 sets each row that the drawn core moved beside its
schematic figure.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ota1_gain, stage-1 OTA DC gain in its loop, drawn core (dB) | 66 min | 92.9 (85 C) | 89.0 (85 C) | 94.7 (85 C) | met |
| ota1_phase_margin (deg, lowest of main and booster loops) | 60 min | 75.9 (0 C) | 78.9 (0 C) | 72.9 (0 C) | met |
| ota1_cm_phase_margin (deg) | 45 min | 83.7 | 77.9 | 86.3 | met |
| ota2_phase_margin, ota2_cm_phase_margin (deg) | 60, 45 min | 76.6, 85.8 | 79.1, 84.0 | 75.0, 84.2 | met |
| ota3_phase_margin, ota3_cm_phase_margin (deg) | 60, 45 min | 76.5, 88.2 | 79.0, 90.1 | 74.9, 86.4 | met |
| settling, stage-1 residue 180 ns after a full-scale step, drawn core (% of FS) | 0.1 max | 0.024 (85 C) | 0.077 (85 C) | 0.0033 (85 C) | met |
| comparator_offset, stage-1 comparator, sigma of 30 samples (mV) | 12 max | 7.98 | (7.79) | (9.67) | met |
| error_codes, stage-1 codes against the extracted plate capacitances, C2 +1% and C5 -1% (LSB) | 1 max | 0.18 | 0.29 | 0.18 | met |
| function_typical, ramp error from the best-fit line (LSB) | 1 max | 0.54 | | | met |
| function (LSB) | 1.5 max | 0.54 | 0.51 | 0.48 | met |
| subranges visited by the ramp | 7 min | 7 | 7 | 7 | met |
| startup (cycles) | 10 max | 2 | 2 | 2 | met |
| power at 1.8 V and 27 C (mW) | 4.5 max | 1.02 | | | met |
| model_agreement, inl_after_trim, sndr, sfdr | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built as signoff benches |
| bootstrap_stress, largest terminal voltage of a bootstrap device (V) | 1.98 max | 1.86 (0 C) | 1.85 (0 C) | 1.95 (85 C) | met |
| clock_gap, smallest non-overlap gap (ns) | 3 min | 4.72 (0 C) | 6.27 (0 C) | 3.53 (0 C) | met |
| aperture_skew, stage-1 array sample to comparator latch (ns) | 5 max | | 4.00 | | met |
| kickback, stage-1 output step as stage 2 latches (mV) | 15 max | | 11.9 | | met |
| residue_offset, stage-1 OTA offset on the residue, three sigma (mV) | 15 max | | 76.9 | | missed, pending |
| comparator2_offset, stage-2 comparator, sigma of 30 samples (mV) | 12 max | (10.22) | 10.79 | (9.19) | met |

Outside signoff, `bash tests/logic/run.sh` passes 60 of 60 checks of the logic in the CI run (the
reset test with no unknown output, the phase-aware control timing and the guard conversions
included), and pytest passes 339 of 339 tests of waspcal/ and the benches. All three planted faults
were caught: the racing stage-2 controls by the logic bench, and the two faults of the drawn core by
signoff/mdac1.toml (section 2.4). The CI run ended with exit 0, SIGNOFF PASS for mdac1 and SIGNOFF
OPEN for waspcal (20 of 29 items of spec passed), every failed item standing on signoff/pending.

The locked comparator rows run their 30 samples at one corner each (the stage-1 comparator at tt,
the stage-2 comparator at ss, at input common modes of 0.89 and 0.91 V). The figures in brackets are
the same 30 samples at the other corners, run with `signoff sim signoff/waspcal.toml comparator2
comparator --corner tt,ss,ff --samples 30` on commit 23cf633, whose comparators and benches are
those of the CI run: the stage-1 comparator read 7.98, 7.79 and 9.67 mV and the stage-2 comparator
10.22 and 9.80 (tt), 10.79 and 10.20 (ss) and 9.19 and 8.92 mV (ff) at the two common modes. The
stage-2 comparator's bench now clocks the latch through stage 2's own clock inverter with the five
other comparators on the same clock; with a 1 ns edge through 50 ohm it read 15.5 mV at ff
(doc/failures.rst, section 6). In the same runs the stage-1 comparator kicked its ladder taps by 0.41 to 0.48 mV at ss
and the stage-2 comparator decided within 1.91 to 2.26 ns at ss, 1 mV from its trip point.

The comparators of the 1.5-bit cells and the flash (wi=1, li=0.35) are not held to the 12 mV row.
The cells have plus or minus Vref/4 of redundancy, and a flash step is half an LSB at the input.

The stage-1 codes of the trim bench on the drawn core (C2 1% large and C5 1% small) read +1.5 and
-1.0 LSB for C2 and C5 at tt and ff, +1.0 and -1.0 LSB at ss, and 0 for every other capacitor of
stages 1 and 2. In the CI run of 3aae32c, with device bypass, C5 read -0.5 and C4, C6 and C7
+0.5 LSB at ff; bypass was the cause, and the decks no longer use it (section 4).

The benches also print figures that no locked row judges, listed below from the CI run.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| stage-1 codes of C2 and C5, measured, C2 1% large and C5 1% small (LSB) | trim | +1.5, -1.0 | +1.0, -1.0 | +1.5, -1.0 |
| the same, from the extracted plate capacitances, C2 1% large and C5 1% small (LSB) | trim | +1.32, -1.17 | +1.29, -1.16 | +1.35, -1.18 |
| stage2_max_error_lsb, stage-2 codes against their netlist values | trim | 0 | 0 | 0 |
| largest top-plate difference as the plates open, stages 1 to 6 (mV) | ramp | 0.31 | 0.13 | 0.39 |
| largest output difference as the output reset ends, stages 1 to 6 (mV) | ramp | 2.04 | 3.50 | 1.27 |

The two reset figures are the largest over stages 1 to 6, taken over the conversions only, as the
CI run printed them. Every stage-1 code comes in steps of half an LSB, because CAL_AVG = 0 averages
nothing and the back end resolves half an LSB.

Two block benches print figures that no locked row names, so `signoff run` does not run them.
backend (cell 5 driving cell 6 and the flash at fourteen known residues, at reltol 1e-4) read 0
wrong points at tt, ss and ff and at the four crossed corners of section 2.3, with its own save list
and with 43 more vectors saved (backend_saves), every figure the same in both (`signoff sim` on
commit 55f67ae, whose circuits are those of the CI run). vcm_gates put every plain VCM reset at
11.0 ns or less and every switch inside a hold-phase loop at 0.635 ns or less at ss, 1.71 V and
0 C (commit 896dfd3, whose switches are those of the CI run).

The corrected code's transitions sit exactly 0.25 LSB below their ideal places. With the flash
thresholds half a step up, the flash's step edges fall a quarter LSB either side of every ideal
transition, so no offset on the value can move one onto its place (the Icarus logic bench holds
each of eight transitions there).

### 2.1 Decision budget

The redundancy of stages 1 and 2 is plus or minus 75 mV at each stage's input. The plan spends 68 mV
of it on stage 1 and 44 mV on stage 2 at ss, and states the converter's offset apart. The terms below
were measured at ss: the comparator offsets from 30 mismatch samples (`signoff sim` on commit
23cf633, the stage-2 comparator at its outermost threshold at input common modes of 0.89 and
0.91 V), the skew, the kick on the stage-1 output and the residue offset from the CI run (drawn
core), the kick on the ladder taps from the stage-1 comparator bench of the same `signoff sim` run,
and the settling from settle1 at ss and 85 C in the CI run (0.077% of the 1.2 V full scale, drawn
core).

| term at ss (mV) | stage 1 plan | stage 1 measured | stage 2 plan | stage 2 measured |
|---|---|---|---|---|
| comparator offset, three sigma | 24 | 23.4 (7.79 sigma) | 24 | 32.4 (10.79 sigma) |
| aperture skew at 4 V/us | 20 (5 ns) | 16.0 (4.00 ns) | | |
| kickback | 5 (on the ladder taps) | 0.5 (on the ladder taps) | 15 (on the stage-1 output) | 11.9 |
| a quarter of the stage-1 residue offset at three sigma | 19 | 19.2 (76.9 / 4) | | |
| settling of the stage-1 residue | | | 5 | 0.9 |
| sum | 68 | 59.1 | 44 | 45.2 |
| left of the 75 mV redundancy | 7 | 15.9 | 31 | 29.8 |

The skew runs from the array's sampling instant (the top plates opening on PH1E, less the array's
1.88 ns lag behind the source) to the comparators' latch (PH1B rising, less the input pins' lag).
Nearly all of that lag is the voltage that the input ramp drives onto the top plates through the
top-plate gates while PH1E falls, so those gates are 24/48; at 16/32 the drawn core lagged by
3.32 ns and the skew read 5.44 ns (doc/failures.rst, section 7). The
stage-1 comparators read the input pins, which a 50 ohm source drives, so their kick is read on the
ladder taps that they share. The residue offset (the stage-1 OTA offset over the hold-phase feedback
factor) moves the whole stage-2 input, so it takes nothing from stage 2's redundancy. It moves the
stage-1 residue against the stage-1 thresholds, and a quarter of it, referred to the stage-1 input,
stands in stage 1's line. At the end subranges there is no redundancy to take it, so it narrows the
input range at one end instead: that is the converter offset, which the plan states apart and the
model will give over its mismatch seeds (signoff/pending, model and mc-offset). The row itself
stays missed at 76.9 mV against 15 (signoff/pending). The mirrors of the stage-1 OTA's PMOS-cascode
boosters grew from 0.42/0.5 to W=1 L=1, which took their share of the OTA's offset variance at ss
from 11.8% to 1.1%, the OTA offset from 2.48 to 2.36 mV sigma and residue_offset from 79.6 to
76.9 mV (30 samples each, the first on the same core with the old mirrors, the second in the CI
run), at the same feedback factor of about 0.100. Offset storage on the top plates in the sampling
phase would reach 15 mV, but it changes the stage-1 architecture and is not taken.

Stage 1 is within its 68 mV. Stage 2 reads 45.2 mV against the plan's 44 mV, because its
comparator's offset (10.79 mV sigma at ss) meets the specification's 12 mV but not the plan's
design figure of 8 mV; 29.8 mV of its redundancy is left (signoff/pending, decision-budget-stage2).
The stage-2 comparator's outermost threshold moves by about 1.4 mV for each mV of input common mode,
and the stage-1 output sits at 0.898 V when they latch.

### 2.2 Corners and mismatch

`make corners` and `make mc` repeat the ramp outside CI. Both were run on commit 6bd8b0d, an earlier
design with device bypass in the decks, each run sharing the machine with eight others; they have not
been repeated on the design of section 2 (the CI run repeats the corners).

| run | max error (LSB) | subranges | start-up (cycles) | power (mW) |
|---|---|---|---|---|
| make corners, tt | 0.61 | 7 | 2 | 1.02 |
| make corners, ss | 0.54 | 7 | 4 | 0.94 |
| make corners, ff | 0.60 | 7 | 2 | 1.16 |
| make mc, tt, seed 1 | 7.65 | 7 | 3 | |
| make mc, tt, seed 2 | 3.27 | 7 | 3 | |
| make mc, tt, seed 3 | 0.64 | 7 | 2 | |
| make mc, tt, seed 4 | 0.56 | 7 | 3 | |
| make mc, tt, seed 5 | no figure | | | |

Seeds 1 and 2 miss the function row's 1.5 LSB, and seed 5 gave no figure. At seeds 1 and 2 every
code below the top sits 11.9 to 13.3 LSB and 6.0 to 7.6 LSB above the ideal transfer, so the
ramp's top point clips at 1023 and falls off the best-fit line. That offset is the stage-1 residue
offset of section 2.1 referred to the input (5 LSB sigma). At seed 5
the output common mode of cell 5 sits 55 mV below VCM in every amplifying phase, outside the
bench's 20 mV start-up window, so the bench stopped. Both are open in signoff/pending. The three
corner runs took 62.5 CPU-minutes and the five seeds 109.7.

### 2.3 Crossed corners

`make crossed` runs each block's shortest bench once at four corners that cross the locked ones:
ss_hot (ss, 1.71 V, 85 C, high res and cap), ff_low (ff, 1.71 V, 85 C, low res and cap), ss_lowrc
(ss, 1.71 V, 0 C, low res and cap) and ff_highrc (ff, 1.89 V, 85 C, high res and cap). Rows that
list temperatures run at 0 and 85 C at each, and rows with mismatch samples ran 5 samples. The
benches of the blocks that changed with the stage-1 core, the booster mirrors and the latch
(ota1_loop, ota2_loop, ota3_loop, settle1, comparator, comparator2 and residue_offset) ran on commit
e2cbad3, whose circuits are those of the CI run, with `signoff sim benches/crossed.toml ...
--corner ss_hot,ff_low,ss_lowrc,ff_highrc --samples 5` (266.6 CPU-minutes, 39.8 minutes of wall
time on 7 cores). bootstrap_track and clkgen_gap ran on commit 793c467 and vcm_gates on 3aae32c,
whose switches and clock generator are those of the CI run; backend ran on 55f67ae.

| figure | limit | ss_hot | ff_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| ota1 gain, lowest (dB) | 66 min | 89.0 | 87.9 | 89.0 | 94.7 |
| ota1, ota2, ota3 phase margin, lowest (deg) | 60 min | 79.0, 79.6, 79.5 | 73.5, 75.5, 75.4 | 79.0, 79.1, 79.0 | 72.9, 75.0, 74.9 |
| ota1, ota2, ota3 common-mode margin (deg) | 45 min | 79.7, 86.9, 89.8 | 84.8, 84.7, 86.7 | 74.9, 82.4, 88.2 | 85.9, 85.2, 87.3 |
| settling, worst of 0 and 85 C (% of FS) | 0.1 max | 0.049 | 0.0034 | 0.0024 | 0.025 |
| stage-1 comparator offset, 5 samples (mV sigma) | 12 max | 8.1 | 10.1 | 7.8 | 11.1 |
| stage-2 comparator offset, 5 samples, worse of 0.89 and 0.91 V (mV sigma) | 12 max | 7.2 | 7.3 | 8.2 | 6.7 |
| residue offset, 5 samples (mV, larger of mean plus and minus three sigma) | 15 max | 48.5 | 38.5 | 50.5 | 38.8 |
| bootstrap stress (V) | 1.98 max | 1.85 | 1.77 | 1.84 | 1.95 |
| clock gap (ns) | 3 min | 6.27 | 3.77 | 4.18 | 5.61 |
| largest plain VCM reset, loop switch R x C (ns) | 15, 0.64 max | 2.29, 0.63 | 0.82, 0.28 | 9.27, 0.47 | 0.54, 0.34 |
| backend wrong points of 14, reltol 1e-3 (3aae32c) | 0 | 0 | 0 | 0 | 5 |
| backend and backend_saves wrong points of 14, reltol 1e-4 (55f67ae) | 0 | 0 | 0 | 0 | 0 |

None of these crossed-corner runs has been repeated on the drawn core. Every block worked at every crossed corner. At reltol 1e-3 backend read 5 of 14 points wrong at
ff_highrc, where one time step crossed a latch edge whole; at reltol 1e-4, which it now runs at,
it reads 0 at every crossed corner with either save list (`signoff sim benches/crossed.toml
backend backend_saves --corner ss_hot,ff_low,ss_lowrc,ff_highrc`). The residue offset misses its
row there as at the locked corners. Five samples give a sigma only to about a third; the stage-2
comparator's 30-sample figures at the locked corners are those of section 2.

### 2.4 Drawn stage-1 core

The stage-1 core (mdac1) is drawn in Magic by layout/mdac1.tcl and measures 147.0 um by 137.8 um
(20,257 um2, from `signoff run signoff/mdac1.toml`), within the plan's 150 um by 150 um. The
capacitor array lies at the bottom with its bottom-plate switches in a row under it and every switch
control on the lower edge. The VCM gates and the CMFB sit to its right beside the top-plate buses,
and the OTA lies above the array, turned so that its inputs face the buses: TOPP and TOPN are
labelled within 3 um of SUMP and SUMN, which stage 1 joins to them. No bottom-plate route runs under
a top-plate net, and a VSS metal4 shield covers the channels between the columns.

Each side holds its 36 units of 40 fF in a 6 by 6 block, placed point-symmetric about the block's
centre in 18 pairs, so that a linear gradient cancels in every ratio that the calibration measures.
The N side is the mirror image of the P side, and a ring of 40 dummy units surrounds both. The
table below gives the P side's plan, top row first (the N side mirrors it column for column).
Cs a and Cs b are the halves a and b of Cs1 to Cs7, and each sub-DAC capacitor Ck is two units.

| row | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| 6 | C5 | C7 | C2 | C4 | Cs a | C0 |
| 5 | CF | Cs a | Cs0a | Cs b | C3 | CF |
| 4 | Cs b | C1 | Cs b | C6 | Cs b | Cs a |
| 3 | Cs a | Cs a | C6 | Cs b | C1 | Cs b |
| 2 | CF | C3 | Cs b | Cs0b | Cs a | CF |
| 1 | C0 | Cs a | C4 | C2 | C7 | C5 |

The OTA places its input pair as ABBAABBA over BAABBAAB, its folding sources, cascodes and sinks in
common-centroid or interdigitated rows, and its four boosters as two mirrored pairs about the
OTA's axis. The extracted netlist (`signoff extract signoff/mdac1.toml mdac1` on commit 4bc3337)
holds 496 devices and 1,246 wiring capacitors. Each unit's plates carry 1.324 to 1.349 fF of
coupling beside the kit's area value, which the trim bench's expected codes include (R27), and
this spread alone gives nominal codes of +0.02 to +0.08 LSB. Beside its units' own plate coupling
(48 fF), each top plate carries 80 fF of wiring capacitance, 57 fF of it to VSS, where the schematic
estimated 60 fF.

The table below sets each figure of the rows that reach the core on the drawn core beside the same
figure on the schematic core with its estimated wiring. The drawn figures come from the CI run of
4bc3337 (signoff/mdac1.toml for hold_loop_gain), the schematic ones from the CI run of 293e130 and,
for hold_loop, from `signoff sim` on commit e2cbad3. Each gives the worst value at the corner over
0 and 85 C where the row runs at both.

| figure | limit | tt schematic | tt drawn | ss schematic | ss drawn | ff schematic | ff drawn |
|---|---|---|---|---|---|---|---|
| hold_loop_gain, the core's own loop gain (dB) | 66 min | 92.91 | 92.91 | 89.01 | 89.01 | 94.67 | 94.66 |
| ota1_gain (dB) | 66 min | 92.9 | 92.9 | 89.0 | 89.0 | 94.7 | 94.7 |
| ota1_phase_margin (deg) | 60 min | 76.0 | 75.9 | 79.0 | 78.9 | 72.9 | 72.9 |
| ota1_cm_phase_margin (deg) | 45 min | 83.4 | 83.7 | 77.5 | 77.9 | 85.9 | 86.3 |
| settling (% of FS) | 0.1 max | 0.011 | 0.024 | 0.049 | 0.077 | 0.0035 | 0.0033 |
| error_codes (LSB) | 1 max | 0.22 | 0.18 | 0.25 | 0.29 | 0.19 | 0.18 |
| aperture_skew (ns) | 5 max | | | 4.56 | 4.00 | | |
| kickback (mV) | 15 max | | | 12.3 | 11.9 | | |
| function (LSB) | 1.5 max | 0.50 | 0.54 | 0.53 | 0.51 | 0.50 | 0.48 |

The drawn core settles more slowly (0.077% against 0.049% at ss and 85 C), since its top plates
carry 80 fF of wiring where the schematic estimated 60 fF and its top-plate gates grew. The
unity-gain frequency of the core's own loop at ss and 85 C fell from 5.09 to 4.84 MHz (hold_loop).
ota1_loop's main and common-mode loops are the drawn core itself, as in hold_loop; its booster
loops run on the OTA's schematic parts, because the flat extracted netlist cannot be broken inside
a booster loop, so the booster part of ota1_phase_margin (72.9 degrees at ff, 0 C) is the
schematic's. The output wiring is not symmetric: OUTP carries 78.5 fF and OUTN 70.8 fF, because
OUTP's route to the CMFB block is the longer one.

`signoff run signoff/mdac1.toml` ended SIGNOFF PASS in the CI run: no DRC error in Magic's full
rules or the kit's KLayout deck, LVS matched against analog/mdac1.sp (with gates.sp, ota_fc.sp and
cmfb_sc.sp), the extraction, hold_loop_gain at tt, ss and ff at 0 and 85 C, and both planted faults
of the drawn core caught. The first (tests/faults/mdac1_unit_on_neighbour.patch) puts one unit of
C3 on its neighbour's halves-b net in the placement plan, and LVS finds the capacitor areas
changed. The second (tests/faults/ota1_cascode_slip.patch) wires the drawn OTA's PMOS cascode gates
to VCP, and hold_loop_gain falls to 54.3 dB at ss and 0 C. doc/mdac1.png shows the drawn core,
rendered by layout/plot.py from build/layout/mdac1.gds.

## 3. Calibration and trim

Production calibrates with CAL_AVG = 4 (16 conversions a measurement). The transistor benches run
CAL_AVG = 0 because their devices are silent, so their codes come from single conversions and are
good to half an LSB.

`make trim CORNER=ss` calibrates the trim bench's core (C2 of stage 1 1% large and C5 1% small, all
four units on both sides), writes the sixteen codes to a trim file with its CRC, reads it back, and
converts a ramp on the same core without and with the codes on TRIM. It fails unless the jumps at
C2 and C5 exceed 0.64 LSB before trim and every boundary's jump is within it after. Its ramp takes
three points on each side of every stage-1 threshold, 25 mV or more from it and a sixth of an LSB
apart (36 points), and each jump is read from the corrected values at the raw resolution of half
an LSB, with one slope over all points and an offset for each subrange; on an ideal converter this
reads every jump within 0.0015 LSB (tests/test_trim_jumps.py), where three points a subrange left
up to 0.49 LSB. The calibration and the untrimmed ramp run at the same time.

Its run (`make trim CORNER=ss` at commit e1f7e0f, an earlier design with device bypass) wrote the
codes +1.5 LSB for C2 and -1.5 LSB for C5 and 0 for every other capacitor (the netlist's values are
+1.25 and -1.25 LSB at ss), read the record back through its CRC, and passed its check:

| comparator | capacitor | jump before trim (LSB) | jump after trim (LSB) |
|---|---|---|---|
| 1 | C1 | +0.23 | +0.23 |
| 2 | C2 (+1%) | -0.98 | +0.52 |
| 3 | C3 | +0.18 | +0.18 |
| 4 | C4 | +0.18 | +0.18 |
| 5 | C5 (-1%) | +1.52 | +0.02 |
| 6 | C6 | +0.23 | +0.23 |

Every boundary also carries about +0.2 LSB that no capacitor code trims (C3 and C4, with codes of 0,
read +0.18). The codes come in half-LSB steps, because CAL_AVG = 0 averages nothing, so C2's code
of +1.5 against its +1.25 leaves +0.52 LSB, within the 0.64 LSB limit. The untrimmed ramp read
1.20 LSB from its best-fit line and the trimmed one 0.88 LSB. The run took 97.7 CPU-minutes
(71.7 minutes of wall time; the calibration 27.3, the untrimmed ramp 35.4 with the CI run sharing
the machine, the trimmed ramp 33.3 alone).

On the design of the CI run of 3aae32c (`make trim CORNER=ss` at commit d61965d, whose circuits and
benches are those of 3aae32c), the calibration wrote +1.0 LSB for C2 and -1.0 LSB for C5 and 0 for
every other capacitor, and the check passed:

| comparator | capacitor | jump before trim (LSB) | jump after trim (LSB) |
|---|---|---|---|
| 1 | C1 | +0.38 | +0.38 |
| 2 | C2 (+1%) | -1.22 | -0.22 |
| 3 | C3 | +0.03 | +0.03 |
| 4 | C4 | +0.03 | +0.03 |
| 5 | C5 (-1%) | +1.37 | +0.37 |
| 6 | C6 | +0.13 | +0.13 |

The untrimmed ramp read 1.33 LSB from its best-fit line and the trimmed one 0.83 LSB. The run took
70.6 CPU-minutes (51.8 minutes of wall time, mostly alone on the machine).

make trim has not been run on the drawn core (section 2.4), nor on the schematic design before it.
make timestep ran its boundary ramp at ss (the untrimmed ramp of make trim) on that schematic
design with the decks' settings and with the reference settings (section 4), but not the
calibration or the trimmed ramp.

## 4. Run cost

Every transient deck runs with `.options klu`, `set xtrtol=7` and a 5 ns largest step. backend,
decision, the comparator benches, bootstrap_track and vcm_gates run at reltol 1e-4, so that no
latch decision is taken by the time step. The whole-converter decks (ramp and trim) run at reltol
1e-3 with chgtol 3e-14 and without device bypass, and with edge control: two short runs of clkgen
alone give each latch clock's rising edges, a PWL source places a breakpoint every 0.1 ns from
1.5 ns before to 0.25 ns after them, and every run fails unless each latch edge falls inside its
window (benches/converter.py; doc/failures.rst, section 6).

`make timestep` checks those decks against the reference settings (reltol 1e-4 without device
bypass or edge control), raw word for raw word. Its runs on commit 470ce53, whose whole-converter
decks are those of the CI run, with up to fourteen simulations sharing the 8-core machine:

| run | decks' settings (CPU) | reference settings (CPU) | compared | differing |
|---|---|---|---|---|
| trim at ff | 27.4 min | 58.4 min | 22 calibration conversions (raw word and value), 16 codes | 0 |
| ramp at tt | 26.1 min | 60.3 min | 21 codes and raw words | 0 |
| ramp at ss | 29.5 min | 62.4 min | 21 codes and raw words | 0 |
| ramp at ff | 25.8 min | 56.4 min | 21 codes and raw words | 0 |
| make trim's boundary ramp at ss | 41.6 min | 85.6 min (commit e2cbad3) | 36 codes and raw words | 0 |

The first reference run of make trim's boundary ramp stopped at the benches' 100-minute time-out
on a machine shared with up to thirteen other simulations, so make timestep now runs through
benches/timestep.toml, which triples every time-out, and that run was made again on commit e2cbad3,
whose decks are the same. Every pair agreed, so the decks' decisions are the circuit's at the cost in the table.
On the drawn core, `make timestep RUNS=trim_ff` on commit ed68fee (windows opening 0.7 ns ahead,
the top-plate gates still 16/32) compared 22 calibration conversions and 16 codes: none differed
(27.4 CPU-minutes with the decks' settings, 56.8 with the reference settings). The same run on
commit 4bc3337, the design of the CI run, compared the same 22 conversions and 16 codes: none
differed (35.1 and 66.3 CPU-minutes, sharing the machine with the CI run). The ramp has not been
compared on the drawn core.

The table below gives each bench's CPU time in the second of two CI runs of commit 0d87226, whose
circuits and benches are those of 4bc3337 (a fresh clone with a copy of the shared folder beside it
and an empty HOME, on the 8-core machine with nothing else running), read from /proc every 0.5 s for
every ngspice process of the run. The second run printed every figure of section 2 (the signoff
values, the trim bench's codes and the ramp's reset figures), and the first run's signoff values
table is the same word for word. It is a benchmark record, not a timed test.

| bench | runs | CPU time in the CI run |
|---|---|---|
| ramp | tt, ss, ff | 36.2 min (11.9, 12.9 and 11.4), and 0.4 min for the six clock runs |
| trim | tt, ss, ff | 38.9 min (12.9, 13.6 and 12.4), and 0.4 min for the six clock runs |
| comparator2 | 30 samples at two common modes at ss | 10.9 min |
| settle1 | 3 corners at 0 and 85 C | 10.0 min |
| ota1_loop | 3 corners at 0 and 85 C | 5.7 min |
| decision | ss | 5.2 min |
| ota2_loop, ota3_loop | 3 and 3 | 2.8 and 1.4 min |
| hold_loop and the two faults of the drawn core | 3 corners at 0 and 85 C, each | 0.8 and 1.3 min |
| comparator | 30 samples at tt | 0.9 min |
| bootstrap_track, clkgen_gap | 3 corners at 0 and 85 C | 0.5 and 0.4 min |
| residue_offset | 30 samples at ss | 0.1 min seen (most of its runs end between two readings) |
| the rest | logic build and bench, layout, pytest, signoff with DRC, LVS and extraction, Python, runs shorter than 0.5 s | 1.7 min |
| whole CI (.ci/run) | | 17.1 min wall, 117.5 min of CPU (116.2 user, 1.3 system) |

The total CPU time was measured over the whole of .ci/run (/usr/bin/time, and the shell's own
`times`, which read the same). The first run of 0d87226 took 17.8 minutes of wall time and 119.4
CPU-minutes (118.1 user, 1.4 system), and a run of 66e3ea1, which changed the docs and
signoff/pending only, 18.5 minutes and 126.4 CPU-minutes (125.2 user, 1.2 system), with the same
signoff values table.

`make test` costs 117.5 to 126.4 CPU-minutes against its 200, so a 2-core machine would need about
60 to 65 minutes if both cores stayed busy, within its 120. A whole-converter run costs 11.4 to 13.6
CPU-minutes against the plan's 12: the ramp at tt and ff is within it, the ramp at ss and the trim
run at every corner are not (signoff/pending, run-cost). CPU time rises with the load on the
machine: the CI run of 4bc3337, whose benches are the same, shared the machine with two
whole-converter runs of make timestep and cost 340.9 CPU-minutes (ramp 31.8 to 36.1 and trim 34.5 to
38.5 CPU-minutes a run, comparator2 32.8, ota1_loop 16.2), 2.9 times as much. The other CPU times in
this README that name a shared machine may read high for the same reason; none of them was measured
again alone. Ten attempts to cut the whole-converter run are recorded in doc/failures.rst, section
3: the solver settings, a shorter lead-in, a shorter tail, edge control without bypass and chgtol
3e-14 stand; reltol 3e-3 and 2e-3 and chgtol 1e-13 (twice) were refused by the code-for-code check,
and device bypass, adopted first, was withdrawn. Two block-bench attempts followed: KLU in ota2_loop
and ota3_loop (the same figures in 71% of the CPU time, adopted), and one comparator instance of
multiplicity 5 in place of the stage-2 comparator bench's five companions (a third of its run time,
refused because it moved every offset by 3.25 to 4.25 mV).

## 5. Running it

The Python packages are installed with `python3 -m pip install numpy pytest` (CI does this in
.ci/run). Then two commands run everything on a fresh machine:

    make test           # builds the logic, runs the logic testbenches, pytest and signoff
    make typ            # the typical whole-converter ramp on transistors

`make test` builds the logic for the co-simulation, draws the stage-1 core, runs the Icarus logic
testbenches and pytest, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make corners`
repeats the ramp at tt, ss and ff, `make mc` runs the typical ramp under five fixed mismatch seeds
(benches/mc.toml), `make crossed` runs each block's shortest bench at the four crossed corners of
benches/crossed.toml, and `make trim CORNER=ss` runs the trim flow of section 3. `make timestep`
runs the trim bench at ff, the ramp at tt, ss and ff and make trim's boundary ramp at ss twice, with the
decks' own solver settings and at reltol 1e-4 without device bypass or edge control, and fails
unless every raw word, calibration conversion and code agrees (section 4); `make timestep
RUNS=ramp_tt` runs one pair. The two configurations in benches/ include signoff/waspcal.toml and
serve these targets only. `make layout` draws the stage-1 core with Magic from layout/mdac1.tcl
into build/layout/mdac1.gds, and `make core` draws it, runs `signoff run signoff/mdac1.toml` (DRC,
LVS, extraction, hold_loop and the two layout faults), reruns settle1, ota1_loop and the trim bench
on the extracted core at tt, ss and ff, and renders doc/mdac1.png with layout/plot.py. `make model`,
`make inl` and `make logic` are not built yet and say so.

## 6. Tools

The project needs these tools, all installed on this machine:

| tool | use |
|---|---|
| signoff | the project's sign-off (`signoff run`, `signoff sim`) |
| ngspice 45 | every bench, with d_cosim for the logic |
| Icarus Verilog 13 | the logic in the co-simulation and its testbenches |
| Yosys with read_slang | synthesis check of the logic |
| Magic 8.3 | drawing the stage-1 core (layout/mdac1.tcl), and signoff's extraction and DRC |
| netgen, KLayout | signoff's LVS and DRC of the drawn core |
| Python with the klayout module ($PYTHON_EXE) | the PNG of the drawn core (layout/plot.py) |
| Python 3 with numpy and pytest | measurement, trim records, benches |
| SKY130 under $PDK_ROOT | device models |

Only SIGNOFF PASS is signed off. The last line of `signoff run` is the verdict, and SIGNOFF OPEN
means that everything that failed stands on the pending list (signoff/pending).
