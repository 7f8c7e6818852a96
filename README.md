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

## 2. Results

Every figure below comes from the schematic (transistor-level SPICE subcircuits with estimated wire
and bottom-plate loads). Nothing is drawn or extracted yet, and the real-number model is not built
yet. The run named is `signoff run signoff/waspcal.toml` in `make test` on a fresh clone of commit
e1f7e0f with an empty HOME ("CI run"), at the corners tt (1.80 V, 27 C), ss (1.71 V, 0 C, high res
and cap) and ff (1.89 V, 85 C, low res and cap), with the loop and settling rows also at 0 and
85 C. The table gives each row's worst figure at each corner.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ota1_gain, stage-1 OTA DC gain in its loop (dB) | 66 min | 91.7 (85 C) | 87.2 (85 C) | 93.9 (85 C) | met |
| ota1_phase_margin (deg, lowest of main and booster loops) | 60 min | 79.6 (0 C) | 80.8 (0 C) | 77.2 (0 C) | met |
| ota1_cm_phase_margin (deg) | 45 min | 79.3 | 76.5 | 83.6 | met |
| ota2_phase_margin, ota2_cm_phase_margin (deg) | 60, 45 min | 80.2, 77.3 | 81.3, 76.9 | 78.7, 81.5 | met |
| ota3_phase_margin, ota3_cm_phase_margin (deg) | 60, 45 min | 80.3, 79.6 | 81.5, 80.2 | 78.8, 82.2 | met |
| settling, stage-1 residue 180 ns after a full-scale step (% of FS) | 0.1 max | 0.0022 (85 C) | 0.0019 (85 C) | 0.0021 (85 C) | met |
| comparator_offset, sigma of 30 samples (mV) | 12 max | 8.59 | | | met |
| error_codes, stage-1 codes against the netlist's capacitors (LSB) | 1 max | 0.22 | 0.25 | 0.19 | met |
| function_typical, ramp error from the best-fit line (LSB) | 1 max | 0.50 | | | met |
| function (LSB) | 1.5 max | 0.50 | 0.53 | 0.50 | met |
| subranges visited by the ramp | 7 min | 7 | 7 | 7 | met |
| startup (cycles) | 10 max | 2 | 4 | 2 | met |
| power at 1.8 V and 27 C (mW) | 4.5 max | 1.02 | | | met |
| model_agreement, inl_after_trim, sndr, sfdr | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built as signoff benches |

Outside signoff, `bash tests/logic/run.sh` passes 60 of 60 checks of the logic in the CI run (the
reset test with no unknown output, the phase-aware control timing and the guard conversions
included), and pytest passes 306 of 306 tests of waspcal/ and the benches. Both planted faults (the
stage-1 OTA cascode slip and the racing stage-2 controls) were caught.

A second CI run, of commit 98bfa22 in a fresh clone under a temporary folder whose name has
capitals, failed: ngspice lowercases the logic image's path, so the ramp and trim decks ran without
the logic and gave no figure (SIGNOFF FAIL, 210 CPU-minutes). Commit 2d96f80 runs the image from
each run folder and fails a deck that cannot open a file (doc/failures.rst, section 2); the whole
CI has not been run again since.

The benches also print figures that no locked row judges, listed below from the CI run of e1f7e0f.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| stage-1 codes of C2 and C5, measured (LSB) | trim | +1.5, -1.5 | +1.5, -1.5 | +1.5, -1.5 |
| the same, from the netlist's capacitors (LSB) | trim | +1.28, -1.28 | +1.25, -1.25 | +1.31, -1.31 |
| stage2_max_error_lsb, stage-2 codes against their netlist values | trim | 0 | 0 | 0 |
| largest top-plate difference as the plates open, stages 1 to 6 (mV) | ramp | 1.34 | 0.94 | 1.51 |
| largest output difference as the output reset ends, stages 1 to 6 (mV) | ramp | 3.44 | 4.68 | 1.69 |

The two reset figures are the largest over stages 1 to 6, taken over the conversions only, as the
CI run printed them. Every stage-1 code comes in steps of
half an LSB, because CAL_AVG = 0 averages nothing and the back end resolves half an LSB.

Two block benches print figures that no locked row names, so `signoff run` does not run them. They
were run with `signoff sim` at every corner on commit e89c94a; neither bench holds a block changed
since (they hold gates, stage15 and flash3): backend
(cell 5 driving cell 6 and the flash at fourteen known residues) read 0 wrong points at tt, ss and ff
in 8.2 CPU-minutes for the three, and vcm_gates put every plain VCM reset at 11.0 ns or less at ss,
1.71 V and 0 C (1.3 ns or less at tt).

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
and 85 C on commit 793c467, and the residue offset from the
stage-1 OTA's offset in its DC loop (30 samples, commit 80504fa) over the hold-phase feedback
factor of 0.103.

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

## 4. Run cost

Every transient deck runs with `.options klu`, `set xtrtol=7` and a 5 ns largest step, and the
whole-converter decks with reltol 1e-3 and the default charge tolerance. The table below is a
benchmark record of the CI run, not a timed test. Each figure is the CPU time of the run's ngspice
process, read from /proc every 10 s during the run; the CI run shared the machine (8 cores) with up
to eight of its own runs and, for its first 30 minutes, with the two runs of a make trim, so each
figure includes the cost of a shared machine.

| bench | runs | CPU time of the runs in the CI run | separately timed runs (CPU) |
|---|---|---|---|
| ramp | tt, ss, ff | 71.8 min (24.0, 26.2 and 21.7) | 21.6 min at tt, eight runs sharing the machine |
| trim | tt, ss, ff | 75.2 min (25.0, 27.2 and 23.0) | 22.7 min at tt, eight runs sharing the machine |
| settle1 | 3 corners at 0 and 85 C | 34.8 min (5.5 to 6.1 a run) | 5.3 min a run at tt (commit 27d4ead, whose settle1 circuit and deck are those of the CI run), four runs sharing |
| comparator | 30 samples at tt | under 10 s a sample, below the poll's step | not timed separately on this design |
| ota1_loop, ota2_loop, ota3_loop | 9, 3 and 3 | 10 s to 12 s a run | |
| faults | cascode slip at 6 points, racing controls | 32.8 s of wall time (signoff's report) | |
| whole CI (.ci/run) | | 35.2 min wall | 192.4 min of CPU (191.0 user, 1.2 system) |

The total CPU time was measured over the whole of .ci/run (/usr/bin/time), and the separately timed
runs by /usr/bin/time around `signoff sim` (typical ramp and trim of commit d25346e, the same
design and settings as the CI run).

A whole-converter run costs 22 to 27 CPU-minutes on a shared machine, about twice the 12
CPU-minutes of the plan, so `make test` exceeds its 180 CPU-minutes (192 in the CI run); on a
2-core machine it would need a little over 96 minutes if both cores stayed busy throughout. Six
attempts to cut the run are recorded in doc/failures.rst: the solver settings, a shorter lead-in
and a shorter tail were adopted; reltol 3e-3 and 2e-3 were refused by the code-for-code check, and
so were chgtol 1e-13 and device bypass, which halved the run (11.1 and 12.0 CPU-minutes for the
typical ramp and trim, with the same trim codes and raw words and 2 of 21 ramp codes one step off)
but turned a stage-2 decision 116 mV from its threshold in make trim's ramp at ss. The item stays
open in signoff/pending.

## 5. Running it

The Python packages are installed with `python3 -m pip install numpy pytest` (CI does this in
.ci/run). Then two commands run everything on a fresh machine:

    make test           # builds the logic, runs the logic testbenches, pytest and signoff
    make typ            # the typical whole-converter ramp on transistors

`make test` builds the logic for the co-simulation, runs the Icarus logic testbenches and pytest,
runs `signoff run` on every configuration in signoff/, and prints signoff/pending. `make corners`
repeats the ramp at tt, ss and ff, and `make trim CORNER=ss` runs the trim flow of section 3.
`make mc`, `make core`, `make model`, `make inl` and `make logic` are not built yet and say so.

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
