waspcal logic co-simulation smoke test
*------------------------------------------------------------------------------
* cosim_smoke.sp  d_cosim wrapper check on fixed vectors
*------------------------------------------------------------------------------
.options klu num_threads=1

*------------------------------------------------------------------------------
* Supply and levels
*------------------------------------------------------------------------------
VPWR vpwr 0 {vdd}
VLO  lo   0 0

*------------------------------------------------------------------------------
* Clock, reset and calibration request, 50 ohm sources
*------------------------------------------------------------------------------
VCLK clk_src 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 1100n 0 1101n {vdd})
RRST rst_src rst_n 50
VCAL cal_src 0 PWL(0 0 4100n 0 4101n {vdd})
RCAL cal_src cal 50

*------------------------------------------------------------------------------
* Analog to digital
*------------------------------------------------------------------------------
ain [clk rst_n cal lo vpwr] [d_clk d_rstn d_cal d_lo d_hi] in_bridge
.model in_bridge adc_bridge (in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1n fall_delay=1n)

*------------------------------------------------------------------------------
* Logic
*------------------------------------------------------------------------------
* Inputs, most significant first: clk, rst_n, cal, cal_avg = 0, then TRIM
* with stage-1 err(3) = +64, err(4) = +16, stage-2 err(4) = -8, err(5) = +127,
* then a raw word with D1 = +1, D2 = +1, every cell at 0 and F = 3. Only
* stage-1 err(4) and stage-2 err(4) apply, so DOUT = (5376 + 16 - 8) / 8 = 673.
alogic [
+ d_clk d_rstn d_cal d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_hi d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_hi d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_hi d_hi d_hi d_hi d_hi d_lo d_lo d_lo
+ d_lo d_hi d_hi d_hi d_hi d_hi d_hi d_hi
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
+ d_lo d_lo d_lo d_lo d_hi d_hi d_hi
+ d_lo d_hi
+ d_lo d_hi
+ d_lo d_hi
+ d_lo d_hi
+ d_lo d_lo d_hi d_hi d_hi d_hi
+ d_lo d_lo d_hi d_hi d_hi d_hi
+ ] [
+ q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0
+ q_dvalid q_busy q_scan q_scanv
+ q_ctrl21 q_ctrl20 q_ctrl19 q_ctrl18 q_ctrl17 q_ctrl16 q_ctrl15 q_ctrl14 q_ctrl13 q_ctrl12 q_ctrl11
+ q_ctrl10 q_ctrl9 q_ctrl8 q_ctrl7 q_ctrl6 q_ctrl5 q_ctrl4 q_ctrl3 q_ctrl2 q_ctrl1 q_ctrl0
+ ] waspcal_logic
.model waspcal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/waspcal_cosim.vvp"] queue_size=512

*------------------------------------------------------------------------------
* Digital to analog
*------------------------------------------------------------------------------
aout [
+ q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0
+ q_dvalid q_busy q_scan q_scanv
+ q_ctrl21 q_ctrl20 q_ctrl19 q_ctrl18 q_ctrl17 q_ctrl16 q_ctrl15 q_ctrl14 q_ctrl13 q_ctrl12 q_ctrl11
+ q_ctrl10 q_ctrl9 q_ctrl8 q_ctrl7 q_ctrl6 q_ctrl5 q_ctrl4 q_ctrl3 q_ctrl2 q_ctrl1 q_ctrl0
+ ] [
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid busy scan scanv
+ b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11
+ b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ ] out_bridge
.model out_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

*------------------------------------------------------------------------------
* Control lines into the stages' input buffers
*------------------------------------------------------------------------------
.subckt ctrl_buffer in out vpwr vss
XMP out in vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter as the stage input buffer
XMN out in vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

R21 b21 c21 1k
R20 b20 c20 1k
R19 b19 c19 1k
R18 b18 c18 1k
R17 b17 c17 1k
R16 b16 c16 1k
R15 b15 c15 1k
R14 b14 c14 1k
R13 b13 c13 1k
R12 b12 c12 1k
R11 b11 c11 1k
R10 b10 c10 1k
R9  b9  c9  1k
R8  b8  c8  1k
R7  b7  c7  1k
R6  b6  c6  1k
R5  b5  c5  1k
R4  b4  c4  1k
R3  b3  c3  1k
R2  b2  c2  1k
R1  b1  c1  1k
R0  b0  c0  1k
XB21 c21 n21 vpwr 0 ctrl_buffer
XB20 c20 n20 vpwr 0 ctrl_buffer
XB19 c19 n19 vpwr 0 ctrl_buffer
XB18 c18 n18 vpwr 0 ctrl_buffer
XB17 c17 n17 vpwr 0 ctrl_buffer
XB16 c16 n16 vpwr 0 ctrl_buffer
XB15 c15 n15 vpwr 0 ctrl_buffer
XB14 c14 n14 vpwr 0 ctrl_buffer
XB13 c13 n13 vpwr 0 ctrl_buffer
XB12 c12 n12 vpwr 0 ctrl_buffer
XB11 c11 n11 vpwr 0 ctrl_buffer
XB10 c10 n10 vpwr 0 ctrl_buffer
XB9  c9  n9  vpwr 0 ctrl_buffer
XB8  c8  n8  vpwr 0 ctrl_buffer
XB7  c7  n7  vpwr 0 ctrl_buffer
XB6  c6  n6  vpwr 0 ctrl_buffer
XB5  c5  n5  vpwr 0 ctrl_buffer
XB4  c4  n4  vpwr 0 ctrl_buffer
XB3  c3  n3  vpwr 0 ctrl_buffer
XB2  c2  n2  vpwr 0 ctrl_buffer
XB1  c1  n1  vpwr 0 ctrl_buffer
XB0  c0  n0  vpwr 0 ctrl_buffer

*------------------------------------------------------------------------------
* Run and checks
*------------------------------------------------------------------------------
.control
save clk dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid busy scan scanv
+ c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vpwr
set xtrtol=7
tran 1n 72u 0 5n

* Words from the bridged outputs
let half = 0.5 * v(vpwr)
let code  = 512*(v(dout9) gt half) + 256*(v(dout8) gt half) + 128*(v(dout7) gt half)
+         + 64*(v(dout6) gt half) + 32*(v(dout5) gt half) + 16*(v(dout4) gt half)
+         + 8*(v(dout3) gt half) + 4*(v(dout2) gt half) + 2*(v(dout1) gt half) + (v(dout0) gt half)
let flags = 8*(v(dvalid) gt half) + 4*(v(busy) gt half) + 2*(v(scan) gt half) + (v(scanv) gt half)
let stage2 = 1024*(v(c21) gt half) + 512*(v(c20) gt half) + 256*(v(c19) gt half)
+          + 128*(v(c18) gt half) + 64*(v(c17) gt half) + 32*(v(c16) gt half) + 16*(v(c15) gt half)
+          + 8*(v(c14) gt half) + 4*(v(c13) gt half) + 2*(v(c12) gt half) + (v(c11) gt half)
let stage1 = 1024*(v(c10) gt half) + 512*(v(c9) gt half) + 256*(v(c8) gt half)
+          + 128*(v(c7) gt half) + 64*(v(c6) gt half) + 32*(v(c5) gt half) + 16*(v(c4) gt half)
+          + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let scanbit = v(scan) gt half

* Expected words: time, code, flags (dvalid busy scan_out scan_valid), stage-2 and stage-1 controls
compose at_ns     values  900  4000 5500 6300 9900 13300 16100 16500 19300 70800
compose want_code values    0   673  673  673  673   673   673   673   673   673
compose want_flag values    0     8    4    4    4     4    11     9    11     8
compose want_ctl2 values   15    15 1295 1550   15    15    15    15    15    15
compose want_ctl1 values   15    15   15   15 1295  1423    15    15    15    15

let checks = 0
let failures = 0
let k = 0
while k < length(at_ns)
  let got_code = -1
  let got_flag = -1
  let got_ctl2 = -1
  let got_ctl1 = -1
  let t = at_ns[k] * 1e-9
  meas tran got_code find code   at=$&t
  meas tran got_flag find flags  at=$&t
  meas tran got_ctl2 find stage2 at=$&t
  meas tran got_ctl1 find stage1 at=$&t
  let wrong = (abs(got_code - want_code[k]) gt 0.5) + (abs(got_flag - want_flag[k]) gt 0.5)
  let wrong = wrong + (abs(got_ctl2 - want_ctl2[k]) gt 0.5) + (abs(got_ctl1 - want_ctl1[k]) gt 0.5)
  if wrong > 0
    let t_ns = at_ns[k]
    echo "mismatch at $&t_ns ns: code $&got_code flags $&got_flag stage2 $&got_ctl2 stage1 $&got_ctl1"
    let failures = failures + 1
  end
  let checks = checks + 1
  let k = k + 1
end

* CRC byte: frame bits 128 to 135, one per 400 ns from the first bit at 16.1 us
let crc = 0
let j = 0
while j < 8
  let got_bit = -1
  let t = 16.1e-6 + (128 + j) * 400e-9
  meas tran got_bit find scanbit at=$&t
  let crc = 2 * crc + got_bit
  let j = j + 1
end
if abs(crc - 195) gt 0.5
  echo "mismatch in the CRC byte: $&crc"
  let failures = failures + 1
end
let checks = checks + 1

* Calibration length from the CAL request to the fall of CAL_BUSY
let half_level = half[0]
let busy_fall = -1
meas tran busy_fall when v(busy)=$&half_level fall=1
let cal_cycles = (busy_fall - 4.1e-6) / 400e-9
if busy_fall < 0
  let cal_cycles = 999
end

echo "checks = $&checks"
echo "failures = $&failures"
echo "cal_cycles = $&cal_cycles"
rusage everything
.endc
.end
