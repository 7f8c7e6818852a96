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

The stage-1 input switches are bootstrapped. Each step of a switch waits in logic on the one
before, so the bottom plate never meets IN and VSS at once and no device sees more than 1.98 V
between any two of its gate, source and drain. The switches inside each hold-phase loop of stage 2
and the cells are sized for an on-resistance times plate capacitance of 0.64 ns at ss, and the
stage-2 comparators carry 895 fF reservoirs on the stage-1 outputs against their kick.

## 2. Results

Every figure below comes from the schematic (transistor-level SPICE subcircuits with estimated wire
and bottom-plate loads). Nothing is drawn or extracted yet, and the real-number model is not built
yet. The run named is `signoff run signoff/waspcal.toml` in `make test` on a fresh clone of commit
3aae32c with an empty HOME ("CI run"), at the corners tt (1.80 V, 27 C), ss (1.71 V, 0 C, high res
and cap) and ff (1.89 V, 85 C, low res and cap), with the loop and settling rows also at 0 and
85 C. The table gives each row's worst figure at each corner. The last six rows are the
project's own, with limits from the plan's budgets.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ota1_gain, stage-1 OTA DC gain in its loop (dB) | 66 min | 91.7 (85 C) | 87.2 (85 C) | 93.9 (85 C) | met |
| ota1_phase_margin (deg, lowest of main and booster loops) | 60 min | 79.7 (0 C) | 81.0 (0 C) | 77.3 (0 C) | met |
| ota1_cm_phase_margin (deg) | 45 min | 83.4 | 77.5 | 85.9 | met |
| ota2_phase_margin, ota2_cm_phase_margin (deg) | 60, 45 min | 80.2, 85.8 | 81.4, 84.0 | 78.7, 84.2 | met |
| ota3_phase_margin, ota3_cm_phase_margin (deg) | 60, 45 min | 80.2, 88.2 | 81.5, 90.1 | 78.7, 86.4 | met |
| settling, stage-1 residue 180 ns after a full-scale step (% of FS) | 0.1 max | 0.0077 (85 C) | 0.041 (85 C) | 0.0036 (0 C) | met |
| comparator_offset, sigma of 30 samples (mV) | 12 max | 8.59 | (8.19) | (10.5) | met |
| error_codes, stage-1 codes against the netlist's capacitors (LSB) | 1 max | 0.28 | 0.25 | 0.81 | met |
| function_typical, ramp error from the best-fit line (LSB) | 1 max | 0.61 | | | met |
| function (LSB) | 1.5 max | 0.61 | 0.54 | 0.60 | met |
| subranges visited by the ramp | 7 min | 7 | 7 | 7 | met |
| startup (cycles) | 10 max | 2 | 4 | 2 | met |
| power at 1.8 V and 27 C (mW) | 4.5 max | 1.02 | | | met |
| model_agreement, inl_after_trim, sndr, sfdr | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built as signoff benches |
| bootstrap_stress, largest terminal voltage of a bootstrap device (V) | 1.98 max | 1.86 (0 C) | 1.85 (0 C) | 1.95 (85 C) | met |
| clock_gap, smallest non-overlap gap (ns) | 3 min | 4.72 (0 C) | 6.27 (0 C) | 3.53 (0 C) | met |
| aperture_skew, stage-1 array sample to comparator latch (ns) | 5 max | | 4.56 | | met |
| kickback, stage-1 output step as stage 2 latches (mV) | 15 max | | 12.8 | | met |
| residue_offset, stage-1 OTA offset on the residue, three sigma (mV) | 15 max | | 77.4 | | missed, pending |
| comparator2_offset, stage-2 comparator, sigma of 30 samples (mV) | 12 max | | 10.5 | | met |

Outside signoff, `bash tests/logic/run.sh` passes 60 of 60 checks of the logic in the CI run (the
reset test with no unknown output, the phase-aware control timing and the guard conversions
included), and pytest passes 310 of 310 tests of waspcal/ and the benches. Both planted faults (the
stage-1 OTA cascode slip and the racing stage-2 controls) were caught. The CI run ended with exit 0
and SIGNOFF OPEN, every failed item standing on signoff/pending.

The locked comparator row runs its 30 samples at tt only. The figures in brackets are the same 30
samples at ss and ff, run with `signoff sim signoff/waspcal.toml comparator --corner ss --samples
30` (and ff) on the comparator deck of commit 80504fa, whose stage-1 comparator is that of the CI
run.

The common-mode preset, which ties each stage's CMFB control to its bias level while RST_N is low,
took the start-up figure from 6 cycles at every corner (the first cut's CI run, recorded on commit
5ae0c4d) to 2, 4 and 2 cycles at tt, ss and ff.

The stage-1 codes of the trim bench came out further from their netlist values than in the CI run
of e1f7e0f (0.22, 0.25 and 0.19 LSB): C5 read -1.0 at tt and ss, and at ff C5 read -0.5 and C4, C6
and C7 +0.5 LSB, where 0 was due. Between the two runs the stage-2 comparators, the bootstrap
switch and the loop switches of stage 2 and the cells changed, and device bypass was taken. The
trim run at tt on commit 19a3281, which had the new comparators and bootstrap switch, still read
0.22 LSB, and two runs at ff with either group of loop switches back at its old size read 0.69 LSB,
so no single change is the cause yet (doc/failures.rst, section 5).

The benches also print figures that no locked row judges, listed below from the CI run of 3aae32c.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| stage-1 codes of C2 and C5, measured (LSB) | trim | +1.5, -1.0 | +1.0, -1.0 | +1.5, -0.5 |
| the same, from the netlist's capacitors (LSB) | trim | +1.28, -1.28 | +1.25, -1.25 | +1.31, -1.31 |
| stage2_max_error_lsb, stage-2 codes against their netlist values | trim | 0 | 0 | 0 |
| largest top-plate difference as the plates open, stages 1 to 6 (mV) | ramp | 1.12 | 0.86 | 0.33 |
| largest output difference as the output reset ends, stages 1 to 6 (mV) | ramp | 3.32 | 6.78 | 1.32 |

The two reset figures are the largest over stages 1 to 6, taken over the conversions only, as the
CI run printed them. Every stage-1 code comes in steps of
half an LSB, because CAL_AVG = 0 averages nothing and the back end resolves half an LSB.

Two block benches print figures that no locked row names, so `signoff run` does not run them. They
were run with `signoff sim` at every corner on commit 896dfd3, which holds the loop switches of
this design: backend (cell 5 driving cell 6 and the flash at fourteen known residues) read 0, 2
and 0 wrong points at tt, ss and ff (signoff/pending, backend-timestep), and vcm_gates put every
plain VCM reset at 11.0 ns or less and every switch inside a hold-phase loop at 0.635 ns or less
at ss, 1.71 V and 0 C.

The corrected code's transitions sit exactly 0.25 LSB below their ideal places. With the flash
thresholds half a step up, the flash's step edges fall a quarter LSB either side of every ideal
transition, so no offset on the value can move one onto its place (the Icarus logic bench holds
each of eight transitions there).

### 2.1 Decision budget

The redundancy of stages 1 and 2 is plus or minus 75 mV at each stage's input, and the plan spends
60 mV of it on each stage at ss. The terms below were measured at ss with `signoff sim`: the
comparator offsets from 30 mismatch samples (the stage-1 comparator on commit 80504fa, the stage-2
comparator at its outermost threshold at input common modes of 0.89 and 0.91 V on commit 80504fa),
the skew and the kick from the decision bench on commit 19a3281, the settling from settle1 at ss
and 85 C on commit 793c467, and the residue offset from the stage-1 OTA's offset in its DC loop
(30 samples, commit 80504fa) over the hold-phase feedback factor of 0.103. The CI run of 3aae32c
read the same skew, kick and stage-2 comparator offset within 0.1 mV.

| term at ss (mV) | stage 1 budget | stage 1 measured | stage 2 budget | stage 2 measured |
|---|---|---|---|---|
| comparator offset, three sigma | 24 | 24.6 (8.19 sigma) | 24 | 31.4 (10.46 sigma) |
| aperture skew at 4 V/us | 20 (5 ns) | 18.3 (4.57 ns) | | |
| kickback | 15 | 0.5 (on the ladder taps) | 15 | 12.7 (on the stage-1 output) |
| stage-1 residue offset, three sigma | | | 15 | 72 |
| settling of the stage-1 residue | | | 5 | 0.4 |
| sum | 60 | 43.4 | 60 | 44.5 without the residue offset, 116.5 with it |

The skew runs from the array's sampling instant (the top plates opening on PH1E, less the array's
2.56 ns lag behind the source) to the comparators' latch (PH1B rising, less the input pins' lag). The
stage-1 comparators read the input pins, which a 50 ohm source drives, so their kick is read on the
ladder taps that they share. The stage-2 comparator's offset sigma is 11.0 mV at tt and 15.5 mV at
ff (open in signoff/pending), and its outermost threshold moves by about 1.4 mV for each mV of
input common mode; the stage-1 output sits at 0.898 V when they latch. The stage-1 residue offset
is far over its budget (signoff/pending). It moves the whole stage-2 input, so it takes nothing
from stage 2's redundancy; it takes its own size from the stage-1 output range instead, 18 mV at
three sigma at the stage-1 input, which with the 43.4 mV above leaves 13.6 mV of the 75 mV.

### 2.2 Corners and mismatch

`make corners` and `make mc` repeat the ramp outside CI. Both were run on commit 6bd8b0d (the design
and settings of section 2), each run sharing the machine with eight others.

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
benches of ota1_loop, comparator, comparator2, bootstrap_track, clkgen_gap and residue_offset ran on
commit 793c467, those of ota2_loop, ota3_loop, vcm_gates, backend and settle1 on commit 3aae32c,
with `signoff sim benches/crossed.toml`.

| figure | limit | ss_hot | ff_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| ota1 gain, lowest (dB) | 66 min | 87.2 | 86.9 | 87.2 | 93.9 |
| ota1, ota2, ota3 phase margin, lowest (deg) | 60 min | 81.0, 82.0, 82.0 | 77.7, 79.1, 79.0 | 81.0, 81.4, 81.4 | 77.3, 78.8, 78.8 |
| ota1, ota2, ota3 common-mode margin (deg) | 45 min | 79.6, 86.9, 89.8 | 84.8, 84.7, 86.7 | 74.9, 82.4, 88.3 | 85.8, 85.2, 87.3 |
| settling, worst of 0 and 85 C (% of FS) | 0.1 max | 0.041 | 0.0036 | 0.0026 | 0.019 |
| stage-1 comparator offset, 5 samples (mV sigma) | 12 max | 8.8 | 10.9 | 8.2 | 11.7 |
| stage-2 comparator offset, 5 samples (mV sigma) | 12 max | 11.1 | 16.1 | 10.5 | 17.9 |
| residue offset, 5 samples (mV, larger of mean plus and minus three sigma) | 15 max | 55.3 | 43.5 | 58.7 | 43.7 |
| bootstrap stress (V) | 1.98 max | 1.85 | 1.77 | 1.84 | 1.95 |
| clock gap (ns) | 3 min | 6.27 | 3.77 | 4.18 | 5.61 |
| largest plain VCM reset, loop switch R x C (ns) | 15, 0.64 max | 2.29, 0.63 | 0.82, 0.28 | 9.27, 0.47 | 0.54, 0.34 |
| backend wrong points of 14 | 0 | 0 | 0 | 0 | 5 |

Every block worked at every crossed corner except the back end at ff_highrc, where backend read 5
of 14 points wrong; its cause is not found yet (signoff/pending). The stage-2 comparator and the
residue offset miss their rows there as at the locked corners, and the stage-2 comparator's 16.1
and 17.9 mV at the two fast corners (5 samples) agree with its 15.5 mV at ff (30 samples).

## 3. Calibration and trim

`make trim CORNER=ss` calibrates the trim bench's core (C2 of stage 1 1% large and C5 1% small, all
four units on both sides), writes the sixteen codes to a trim file with its CRC, reads it back, and
converts a ramp on the same core without and with the codes on TRIM. It fails unless the jumps at
C2 and C5 exceed 0.64 LSB before trim and every boundary's jump is within it after. Its ramp takes
three points on each side of every stage-1 threshold, 25 mV or more from it and a sixth of an LSB
apart (36 points), and each jump is read from the corrected values at the raw resolution of half
an LSB, with one slope over all points and an offset for each subrange; on an ideal converter this
reads every jump within 0.0015 LSB (tests/test_trim_jumps.py), where three points a subrange left
up to 0.49 LSB. The calibration and the untrimmed ramp run at the same time.

Its run (`make trim CORNER=ss` at commit e1f7e0f, the design and settings of the CI run) wrote the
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

## 4. Run cost

Every transient deck runs with `.options klu`, `set xtrtol=7` and a 5 ns largest step, and the
whole-converter decks with reltol 1e-3, the default charge tolerance and device bypass. The table
below is a benchmark record, not a timed test. The CI run's figures are the CPU time of each ngspice
process, read from /proc every 2 s from the 18th minute of the run on (the whole-converter runs were
all still running then, the shorter benches had ended and are taken from separate runs); the CI run
shared the machine (8 cores) with up to eight of its own runs and three runs of `make crossed`.

| bench | runs | CPU time in the CI run (3aae32c) | separately timed runs (CPU) |
|---|---|---|---|
| ramp | tt, ss, ff | 56.2 min (18.9, 20.0 and 17.2) | 20.3 min at tt with bypass, 27.3 without (19a3281) |
| trim | tt, ss, ff | 58.4 min (20.1, 20.3 and 18.0) | 19.5 min at tt with bypass, 25.2 without (19a3281) |
| settle1 | 3 corners at 0 and 85 C | not read | 2.5 to 3.2 min a run (e521e21, two runs sharing) |
| ota2_loop, ota3_loop | 3 and 3 | not read | 174 to 204 s and 82 to 98 s a run (896dfd3) |
| ota1_loop | 3 corners at 0 and 85 C | not read | 10 s to 12 s a run (e1f7e0f) |
| decision | ss | not read | 5.3 min at tt and at ss (runs made while the bench was written) |
| comparator, comparator2 | 30 samples at tt; 30 samples at two common modes at ss | not read | 4.0 and 4.8 min for all samples (the decks of 80504fa) |
| residue_offset | 30 samples at ss | not read | 0.4 min |
| bootstrap_track, clkgen_gap | 3 corners at 0 and 85 C | not read | 1.2 and 1.1 min for the six runs (dd9f6c4) |
| faults | cascode slip at 6 points, racing controls | 32 s of wall time (signoff's report) | |
| whole CI (.ci/run) | | 31.9 min wall | 173.1 min of CPU (171.8 user, 1.3 system) |

The total CPU time was measured over the whole of .ci/run (/usr/bin/time), and the separately timed
runs by /usr/bin/time around `signoff sim` or from /proc.

A last CI run, of commit bc014a4 (a comment changed since 3aae32c) in a fresh clone under a
temporary folder with an empty HOME, mostly alone on the machine, read every figure of section 2
unchanged and ended with exit 0 and SIGNOFF OPEN in 24.4 minutes of wall time and 160.4
CPU-minutes (159.2 user, 1.2 system); its whole-converter runs took 18.4, 18.6 and 16.4
CPU-minutes (ramp at tt, ss and ff) and 18.8, 19.1 and 17.4 (trim), read from /proc.

`make test` now costs 160 to 173 CPU-minutes, within its 180, so on a 2-core machine it needs
about 80 to 87 minutes if both cores stay busy. A whole-converter run still costs 17 to 20 CPU-minutes on a shared
machine against the plan's 12 (signoff/pending, run-cost). Seven attempts to cut it are recorded in
doc/failures.rst: the solver settings, a shorter lead-in, a shorter tail and device bypass were
adopted; reltol 3e-3 and 2e-3 were refused by the code-for-code check, and so was chgtol 1e-13,
which turned a stage-2 decision 116 mV from its threshold in make trim's ramp at ss. Since the
last CI run the sequenced bootstrap switch added 168 transistors to the converter, and the loop
benches grew from 12 s to up to 204 s a run.

## 5. Running it

The Python packages are installed with `python3 -m pip install numpy pytest` (CI does this in
.ci/run). Then two commands run everything on a fresh machine:

    make test           # builds the logic, runs the logic testbenches, pytest and signoff
    make typ            # the typical whole-converter ramp on transistors

`make test` builds the logic for the co-simulation, runs the Icarus logic testbenches and pytest,
runs `signoff run` on every configuration in signoff/, and prints signoff/pending. `make corners`
repeats the ramp at tt, ss and ff, `make mc` runs the typical ramp under five fixed mismatch seeds
(benches/mc.toml), `make crossed` runs each block's shortest bench at the four crossed corners of
benches/crossed.toml, and `make trim CORNER=ss` runs the trim flow of section 3. The two
configurations in benches/ include signoff/waspcal.toml and serve these targets only. `make core`,
`make model`, `make inl` and `make logic` are not built yet and say so.

## 6. Tools

The project needs these tools, all installed on this machine:

| tool | use |
|---|---|
| signoff | the project's sign-off (`signoff run`, `signoff sim`) |
| ngspice 45 | every bench, with d_cosim for the logic |
| Icarus Verilog 13 | the logic in the co-simulation and its testbenches |
| Yosys with read_slang | synthesis check of the logic |
| Python 3 with numpy and pytest | measurement, trim records, benches |
| SKY130 under $PDK_ROOT | device models |

Only SIGNOFF PASS is signed off. The last line of `signoff run` is the verdict, and SIGNOFF OPEN
means that everything that failed stands on the pending list (signoff/pending).
