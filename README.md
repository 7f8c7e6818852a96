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

RESULTS_TABLE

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
