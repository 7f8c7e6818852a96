*------------------------------------------------------------------------------
* mdac1.sp  stage-1 MDAC core with split sampling array
*------------------------------------------------------------------------------
* Per side: eight sampling units of 80 fF split into 40 fF halves (a to VRP,
* b to VRN in the amplifying phase), eight 80 fF sub-DAC units and CF = 160 fF,
* all from one 40 fF MIM cell. CT/CF = 4, feedback factor about 0.10.
* The P-side top plate drives the OTA's INN, so CF closes the loop to OUTP.
* Loop-break pairs, joined in stage1: TOPP/TOPN (top plates) to SUMP/SUMN (OTA
* inputs), OAP/OAN (OTA outputs) to OUTP/OUTN, and CMCO (CMFB output) to CMCI
* (OTA common-mode control).
* The core is drawn (layout/mdac1.tcl), so this netlist carries no wiring
* estimate. Every simulation takes the extracted netlist instead.
*
* Switch controls, all from the stage's drivers:
*   SAB  low   halves a on VRP       SB   high  halves b on VRN
*   C0xyUB low Cs0 half x, side y on VRP, C0xyD high on VRN
*   UBk  low   P-side DAC unit k on VRP, Dk high on VRN
*   Uk   high  N-side DAC unit k on VRN, DBk low on VRP

.subckt mdac1 BAP BBP B0AP B0BP BAN BBN B0AN B0BN
+ SAB SB C0APUB C0APD C0BPUB C0BPD C0ANUB C0AND C0BNUB C0BND
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 D0 D1 D2 D3 D4 D5 D6 D7
+ U0 U1 U2 U3 U4 U5 U6 U7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ PH1 PH1B PH1E PH1EB PH2E PH2EB
+ TOPP TOPN SUMP SUMN OAP OAN OUTP OUTN CMCO CMCI
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM VDD VSS

*==============================================================================
* Capacitor array (40 fF units, W = L = 4.32 um)
*==============================================================================
*--- P side ---
* feedback, four units
XCFP0 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFP1 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFP2 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFP3 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* sampling halves
XCS0AP TOPP B0AP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS0BP TOPP B0BP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS1AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS1BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS2AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS2BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS3AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS3BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS4AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS4BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS5AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS5BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS6AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS6BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS7AP TOPP BAP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS7BP TOPP BBP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* sub-DAC, two units each
XC0AP TOPP DAC0P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC0BP TOPP DAC0P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1AP TOPP DAC1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1BP TOPP DAC1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2AP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2BP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC3AP TOPP DAC3P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC3BP TOPP DAC3P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC4AP TOPP DAC4P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC4BP TOPP DAC4P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC5AP TOPP DAC5P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC5BP TOPP DAC5P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC6AP TOPP DAC6P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC6BP TOPP DAC6P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC7AP TOPP DAC7P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC7BP TOPP DAC7P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
*--- N side ---
* feedback, four units
XCFN0 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFN1 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFN2 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCFN3 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* sampling halves
XCS0AN TOPN B0AN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS0BN TOPN B0BN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS1AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS1BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS2AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS2BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS3AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS3BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS4AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS4BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS5AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS5BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS6AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS6BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS7AN TOPN BAN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCS7BN TOPN BBN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* sub-DAC, two units each
XC0AN TOPN DAC0N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC0BN TOPN DAC0N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1AN TOPN DAC1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1BN TOPN DAC1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2AN TOPN DAC2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2BN TOPN DAC2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC3AN TOPN DAC3N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC3BN TOPN DAC3N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC4AN TOPN DAC4N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC4BN TOPN DAC4N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC5AN TOPN DAC5N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC5BN TOPN DAC5N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC6AN TOPN DAC6N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC6BN TOPN DAC6N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC7AN TOPN DAC7N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC7BN TOPN DAC7N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32

*==============================================================================
* Bottom-plate switches
*==============================================================================
* Halves a and b: 280 fF per group, 200 ohm is ample for 180 ns.
XSAP BAP VRP SAB VDD psw wp=4
XSBP BBP VRN SB  VSS nsw wn=2
XSAN BAN VRP SAB VDD psw wp=4
XSBN BBN VRN SB  VSS nsw wn=2

* Cs0 halves, the calibration injectors
XS0APU B0AP VRP C0APUB VDD psw wp=1
XS0APD B0AP VRN C0APD  VSS nsw wn=0.5
XS0BPU B0BP VRP C0BPUB VDD psw wp=1
XS0BPD B0BP VRN C0BPD  VSS nsw wn=0.5
XS0ANU B0AN VRP C0ANUB VDD psw wp=1
XS0AND B0AN VRN C0AND  VSS nsw wn=0.5
XS0BNU B0BN VRP C0BNUB VDD psw wp=1
XS0BND B0BN VRN C0BND  VSS nsw wn=0.5

* Sub-DAC, one pair per 80 fF unit and side
XU0P DAC0P VRP UB0 VDD psw wp=2
XD0P DAC0P VRN D0  VSS nsw wn=1
XU1P DAC1P VRP UB1 VDD psw wp=2
XD1P DAC1P VRN D1  VSS nsw wn=1
XU2P DAC2P VRP UB2 VDD psw wp=2
XD2P DAC2P VRN D2  VSS nsw wn=1
XU3P DAC3P VRP UB3 VDD psw wp=2
XD3P DAC3P VRN D3  VSS nsw wn=1
XU4P DAC4P VRP UB4 VDD psw wp=2
XD4P DAC4P VRN D4  VSS nsw wn=1
XU5P DAC5P VRP UB5 VDD psw wp=2
XD5P DAC5P VRN D5  VSS nsw wn=1
XU6P DAC6P VRP UB6 VDD psw wp=2
XD6P DAC6P VRN D6  VSS nsw wn=1
XU7P DAC7P VRP UB7 VDD psw wp=2
XD7P DAC7P VRN D7  VSS nsw wn=1
XU0N DAC0N VRN U0  VSS nsw wn=1
XD0N DAC0N VRP DB0 VDD psw wp=2
XU1N DAC1N VRN U1  VSS nsw wn=1
XD1N DAC1N VRP DB1 VDD psw wp=2
XU2N DAC2N VRN U2  VSS nsw wn=1
XD2N DAC2N VRP DB2 VDD psw wp=2
XU3N DAC3N VRN U3  VSS nsw wn=1
XD3N DAC3N VRP DB3 VDD psw wp=2
XU4N DAC4N VRN U4  VSS nsw wn=1
XD4N DAC4N VRP DB4 VDD psw wp=2
XU5N DAC5N VRN U5  VSS nsw wn=1
XD5N DAC5N VRP DB5 VDD psw wp=2
XU6N DAC6N VRN U6  VSS nsw wn=1
XD6N DAC6N VRP DB6 VDD psw wp=2
XU7N DAC7N VRN U7  VSS nsw wn=1
XD7N DAC7N VRP DB7 VDD psw wp=2

*==============================================================================
* Top-plate and output reset
*==============================================================================
* Top plates open on PH1E, ahead of the bottom plates, so the sample is taken
* there and bottom-plate injection does not reach the array. At 1.71 V and
* 0 C a gate passing 0.9 V has only 0.81 V of drive, and the open-loop OTA
* pushes its outputs against the reset, which CF couples onto the top plates.
* The gates are sized for that corner (2/4 left 20 mV between the top plates).
* The top-plate gates are 24/48: as PH1E falls their resistance sets how far
* the held charge lags the input, which at 16/32 put the drawn core's aperture
* skew at 5.44 ns at ss against 5 ns.
XTPP TOPP VCM PH1E PH1EB VDD VSS tgate wn=24 wp=48
XTPN TOPN VCM PH1E PH1EB VDD VSS tgate wn=24 wp=48
XRSP OUTP VCM PH1 PH1B VDD VSS tgate wn=16 wp=32
XRSN OUTN VCM PH1 PH1B VDD VSS tgate wn=16 wp=32

*==============================================================================
* Amplifier
*==============================================================================
XOTA SUMN SUMP OAP OAN CMCI VBN VBP VCN VCP VSN VSP VDD VSS ota_fc scale=1
* The refresh capacitors leave the outputs as PH2E falls, before the stage-2
* comparators that latch on that edge kick the outputs' common mode; sharing
* until PH2 fell stored that kick and held the output common mode up to 20 mV
* high through every amplifying phase.
XCMFB OUTP OUTN VCM VBCM CMCO PH1 PH1B PH2E PH2EB VDD VSS CMRP CMRN cmfb_sc
.ends mdac1
