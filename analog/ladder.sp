*------------------------------------------------------------------------------
* ladder.sp  reference ladder with decoupled taps
*------------------------------------------------------------------------------
.subckt ladder VRP VRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* sixteen equal segments, VRN at the bottom
XR1  T1   VRN  VSS sky130_fd_pr__res_high_po w=1 l=5   $ 2.0 kohm: 18.7 uA at tt, 1 um wide to keep the head mismatch low
XR2  T2   T1   VSS sky130_fd_pr__res_high_po w=1 l=5
XR3  T3   T2   VSS sky130_fd_pr__res_high_po w=1 l=5
XR4  T4   T3   VSS sky130_fd_pr__res_high_po w=1 l=5
XR5  T5   T4   VSS sky130_fd_pr__res_high_po w=1 l=5
XR6  T6   T5   VSS sky130_fd_pr__res_high_po w=1 l=5
XR7  T7   T6   VSS sky130_fd_pr__res_high_po w=1 l=5
XR8  T8   T7   VSS sky130_fd_pr__res_high_po w=1 l=5
XR9  T9   T8   VSS sky130_fd_pr__res_high_po w=1 l=5
XR10 T10  T9   VSS sky130_fd_pr__res_high_po w=1 l=5
XR11 T11  T10  VSS sky130_fd_pr__res_high_po w=1 l=5
XR12 T12  T11  VSS sky130_fd_pr__res_high_po w=1 l=5
XR13 T13  T12  VSS sky130_fd_pr__res_high_po w=1 l=5
XR14 T14  T13  VSS sky130_fd_pr__res_high_po w=1 l=5
XR15 T15  T14  VSS sky130_fd_pr__res_high_po w=1 l=5
XR16 VRP  T15  VSS sky130_fd_pr__res_high_po w=1 l=5

* tap decoupling
XC1  T1   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5   $ 2 pF: halves the kickback of 1 pF at the 7Vref/8 taps
XC2  T2   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC3  T3   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC4  T4   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC5  T5   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC6  T6   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC7  T7   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC8  T8   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC9  T9   VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC10 T10  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC11 T11  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC12 T12  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC13 T13  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC14 T14  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC15 T15  VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.ends ladder
