*------------------------------------------------------------------------------
* flash3.sp  3-bit back-end flash, thresholds half a step up
*------------------------------------------------------------------------------
.subckt flash3 INP INN T1 T3 T5 T7 T9 T11 T13 T15 R0 R1 R2 R3 R4 R5 R6 PHE VDD VSS
* Comparator k (1 to 7) trips at (2k-7) Vref/8. The half-step offset puts every
* calibration point in the middle of a flash code.
* The comparators latch as PHE (the early edge of the last cell's amplifying
* phase) falls, before the cell's flip switch opens and leaves its output
* floating. Seven tails kick the input common mode, which the 250 fF
* reservoirs hold to about 20 mV.
XCK PHE CLK VDD VSS inv wn=2 wp=4
XKRP INP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XKRN INN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCMP1 INP INN T3 T13 CLK R0 QB1 VDD VSS strongarm wi=1 li=0.35
XCMP2 INP INN T5 T11 CLK R1 QB2 VDD VSS strongarm wi=1 li=0.35
XCMP3 INP INN T7 T9 CLK R2 QB3 VDD VSS strongarm wi=1 li=0.35
XCMP4 INP INN T9 T7 CLK R3 QB4 VDD VSS strongarm wi=1 li=0.35
XCMP5 INP INN T11 T5 CLK R4 QB5 VDD VSS strongarm wi=1 li=0.35
XCMP6 INP INN T13 T3 CLK R5 QB6 VDD VSS strongarm wi=1 li=0.35
XCMP7 INP INN T15 T1 CLK R6 QB7 VDD VSS strongarm wi=1 li=0.35
.ends flash3
