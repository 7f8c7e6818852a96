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
                    raw bits (27) v   ^ cal controls (22)                                  |
            waspcal_digital: alignment, correction, cal sequencer, scan  <----------------+
                    v DOUT[9:0] DVALID  SCAN_OUT SCAN_VALID  CAL_BUSY

## 2. Results

Every figure below comes from the schematic (transistor-level SPICE subcircuits with estimated
wire and bottom-plate loads). Nothing is drawn or extracted yet, and the real-number model is not
built yet. The run named is `signoff run signoff/waspcal.toml` on a fresh clone, the last one made
before this page was written ("CI run"), at the corners tt (1.80 V, 27 C), ss (1.71 V, 0 C, high res
and cap) and ff (1.89 V, 85 C, low res and cap), with the loop and settling rows also at 0 and 85 C.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ota1_gain, stage-1 OTA DC gain in its loop (dB) | 66 min | 91.7 (85 C) | 87.2 (85 C) | 93.9 (85 C) | met |
| ota1_phase_margin (deg, lowest of main and booster loops) | 60 min | 79.6 | 80.8 | 77.2 (0 C) | met |
| ota1_cm_phase_margin (deg) | 45 min | 77.5 (0 C) | 75.9 (85 C) | 82.9 | met |
| ota2_phase_margin, ota2_cm_phase_margin (deg) | 60, 45 min | 80.2, 77.3 | 81.3, 76.9 | 78.7, 81.5 | met |
| ota3_phase_margin, ota3_cm_phase_margin (deg) | 60, 45 min | 80.3, 79.6 | 81.5, 80.2 | 78.8, 82.2 | met |
| settling, stage-1 residue 180 ns after a full-scale step (% of FS) | 0.1 max | 0.0055 (85 C) | 0.1115 (0 C) | 0.0051 (85 C) | unmet at ss and 0 C, pending |
| comparator_offset, sigma of 30 samples (mV) | 12 max | 8.0 | | | met |
| function_typical, ramp error from the best-fit line (LSB) | 1 max | 1.13 | | | unmet, pending |
| function (LSB) | 1.5 max | 1.13 | 31.8 | 1.15 | unmet at ss, pending |
| subranges visited by the ramp | 7 min | 7 | 7 | 7 | met |
| startup (cycles) | 10 max | 6 | 6 | 6 | met |
| power at 1.8 V and 27 C (mW) | 4.5 max | 1.02 | | | met |
| error_codes, stage-1 codes against the netlist's capacitors (LSB) | 1 max | 6.0 | 17.3 | 3.0 | unmet, pending |
| model_agreement, inl_after_trim, sndr, sfdr | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built as signoff benches |

Outside signoff, `bash tests/logic/run.sh` passes 50 of 50 checks of the logic (including the reset
test with no unknown output), and pytest passes 54 of 54 tests of waspcal/.

The run times were recorded as follows. The first typical ramp (35 conversions, reltol 1e-4, 0.5 ns
largest step) ran at about 200 s of CPU per simulated microsecond and was stopped, because it would
have taken about an hour. The first complete typical ramp, with three conversions a subrange, reltol
1e-3 and a 2 ns largest step, took 46.6 minutes of CPU while two other simulations ran. In the CI run,
eight simulations ran at once on 8 cores, and each took the wall time below.

| bench | run | wall time |
|---|---|---|
| ramp | tt, ss, ff | 47, 60 and 40 min |
| trim | tt, ss, ff | 47, 65 and 44 min |
| settle1 | each corner and temperature | 7 to 8 min |
| ota1_loop, ota2_loop, ota3_loop | each | 8 to 10 s |
| comparator | each of 30 samples | 2 to 4 s |
| whole CI (.ci/run) | | about 68 min (the spec check alone 4033 s) |

A whole-converter run costs about 50 minutes of CPU, so CI needs six or more cores to stay within two
hours.

## 3. Running it

The Python packages are installed with `python3 -m pip install numpy pytest` (CI does this in
.ci/run). Then two commands run everything on a fresh machine:

    make test           # builds the logic, runs the logic testbenches, pytest and signoff
    make typ            # the typical whole-converter ramp on transistors

`make test` builds the logic for the co-simulation, runs the Icarus logic testbenches and pytest,
runs `signoff run` on every configuration in signoff/, and prints signoff/pending. `make corners`
repeats the ramp at tt, ss and ff. `make trim CORNER=ss` calibrates the skewed core of the trim
bench, writes the codes to a trim file with its CRC, reads it back and converts the ramp without and
with the codes, printing the jumps at each stage-1 threshold. It fails if the jumps of the two skewed
capacitors remain after trim. `make mc`, `make core`, `make model`, `make inl` and `make logic` are
not built yet and say so.

## 4. Tools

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
