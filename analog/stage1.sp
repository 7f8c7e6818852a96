*------------------------------------------------------------------------------
* stage1.sp  stage 1: MDAC core, comparators, switch drivers
*------------------------------------------------------------------------------
* Comparator k (1 to 6) trips at (2k-7) Vref/8 and drives sub-DAC unit Ck.
* C0 rests up and C7 down in normal mode. In cal mode (CAL1) the input switches
* stay open and the sub-DAC follows F0 to F7.

.subckt stage1 INP INN OUTP OUTN T3 T5 T7 T9 T11 T13
+ CAL1 INJ1P INJ1N F0 F1 F2 F3 F4 F5 F6 F7
+ R0 R1 R2 R3 R4 R5
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS

*==============================================================================
* Logic inputs
*==============================================================================
* The forced code and the injection selects are latched while the stage
* samples (PH1) and held while it amplifies. CAL is not latched, and the
* logic ends each cal sequence with a discarded guard conversion instead.
XBRST RSTN RSTNB RST VDD VSS inbuf
XBCAL CAL1  CAL  CALB  VDD VSS inbuf
XBIP  INJ1P PH1 PH1B INJP INJPB VDD VSS inlatch
XBIN  INJ1N PH1 PH1B INJN INJNB VDD VSS inlatch
XBF0  F0 PH1 PH1B FS0 FSB0 VDD VSS inlatch
XBF1  F1 PH1 PH1B FS1 FSB1 VDD VSS inlatch
XBF2  F2 PH1 PH1B FS2 FSB2 VDD VSS inlatch
XBF3  F3 PH1 PH1B FS3 FSB3 VDD VSS inlatch
XBF4  F4 PH1 PH1B FS4 FSB4 VDD VSS inlatch
XBF5  F5 PH1 PH1B FS5 FSB5 VDD VSS inlatch
XBF6  F6 PH1 PH1B FS6 FSB6 VDD VSS inlatch
XBF7  F7 PH1 PH1B FS7 FSB7 VDD VSS inlatch

*==============================================================================
* Comparators, latched as PH1 falls
*==============================================================================
XCMP1 INP INN T3 T13 PH1B R0 QB1 VDD VSS strongarm
XCMP2 INP INN T5 T11 PH1B R1 QB2 VDD VSS strongarm
XCMP3 INP INN T7 T9 PH1B R2 QB3 VDD VSS strongarm
XCMP4 INP INN T9 T7 PH1B R3 QB4 VDD VSS strongarm
XCMP5 INP INN T11 T5 PH1B R4 QB5 VDD VSS strongarm
XCMP6 INP INN T13 T3 PH1B R5 QB6 VDD VSS strongarm

*==============================================================================
* Input switches, open in cal mode
*==============================================================================
XPIN1 PH1B CAL PHIN VDD VSS nor2
XPIN2 PHIN PHINB VDD VSS inv wn=0.84 wp=1.68
XBAP INP BAP  PHIN PHINB VDD VSS bootstrap
XBBP INP BBP  PHIN PHINB VDD VSS bootstrap
XB0AP INP B0AP PHIN PHINB VDD VSS bootstrap
XB0BP INP B0BP PHIN PHINB VDD VSS bootstrap
XBAN INN BAN  PHIN PHINB VDD VSS bootstrap
XBBN INN BBN  PHIN PHINB VDD VSS bootstrap
XB0AN INN B0AN PHIN PHINB VDD VSS bootstrap
XB0BN INN B0BN PHIN PHINB VDD VSS bootstrap

*==============================================================================
* Sampling-half drivers
*==============================================================================
* Halves a and b: on their references in PH2, and in PH1 too in cal mode
XSA1 PH1 CAL PH2 SAB VDD VSS aoi21 wn=1.68 wp=3.36
XSA2 SAB SB VDD VSS inv wn=1.68 wp=3.36

* Cs0 injection terms: W = CAL and not INJ, X = CAL and INJ
XWN CALB INJN  WN VDD VSS nor2
XXN CALB INJNB XN VDD VSS nor2
XWP CALB INJP  WP VDD VSS nor2
XXP CALB INJPB XP VDD VSS nor2

* Cs0a of P and Cs0b of N sample the far reference for -Vref/8
XA0P1 PH1 WN PH2 C0APUB VDD VSS aoi21
XA0P2 PH1 XN A0PX VDD VSS nand2
XA0P3 A0PX C0APD VDD VSS inv
XB0N1 PH1 XN C0BNUB VDD VSS nand2
XB0N2 PH1 WN PH2 B0NX VDD VSS aoi21
XB0N3 B0NX C0BND VDD VSS inv

* Cs0b of P and Cs0a of N sample the far reference for +Vref/8
XB0P1 PH1 XP C0BPUB VDD VSS nand2
XB0P2 PH1 WP PH2 B0PX VDD VSS aoi21
XB0P3 B0PX C0BPD VDD VSS inv
XA0N1 PH1 WP PH2 C0ANUB VDD VSS aoi21
XA0N2 PH1 XP A0NX VDD VSS nand2
XA0N3 A0NX C0AND VDD VSS inv

*==============================================================================
* Sub-DAC drivers
*==============================================================================
* The N side takes the complements, so it moves opposite to the P side.
XSEL0 VDD FS0 CAL CALB PH1 PH2 PH2B UB0 D0 VDD VSS dacsel_hi
XIU0 UB0 U0 VDD VSS inv
XID0 D0 DB0 VDD VSS inv
XSEL1 R0 FS1 CAL CALB PH1 PH2 PH2B UB1 D1 VDD VSS dacsel_hi
XIU1 UB1 U1 VDD VSS inv
XID1 D1 DB1 VDD VSS inv
XSEL2 R1 FS2 CAL CALB PH1 PH2 PH2B UB2 D2 VDD VSS dacsel_hi
XIU2 UB2 U2 VDD VSS inv
XID2 D2 DB2 VDD VSS inv
XSEL3 R2 FS3 CAL CALB PH1 PH2 PH2B UB3 D3 VDD VSS dacsel_hi
XIU3 UB3 U3 VDD VSS inv
XID3 D3 DB3 VDD VSS inv
XSEL4 R3 FS4 CAL CALB PH1B PH2 PH2B UB4 D4 VDD VSS dacsel_lo
XIU4 UB4 U4 VDD VSS inv
XID4 D4 DB4 VDD VSS inv
XSEL5 R4 FS5 CAL CALB PH1B PH2 PH2B UB5 D5 VDD VSS dacsel_lo
XIU5 UB5 U5 VDD VSS inv
XID5 D5 DB5 VDD VSS inv
XSEL6 R5 FS6 CAL CALB PH1B PH2 PH2B UB6 D6 VDD VSS dacsel_lo
XIU6 UB6 U6 VDD VSS inv
XID6 D6 DB6 VDD VSS inv
XSEL7 VSS FS7 CAL CALB PH1B PH2 PH2B UB7 D7 VDD VSS dacsel_lo
XIU7 UB7 U7 VDD VSS inv
XID7 D7 DB7 VDD VSS inv

*==============================================================================
* MDAC core
*==============================================================================
XMDAC BAP BBP B0AP B0BP BAN BBN B0AN B0BN
+ SAB SB C0APUB C0APD C0BPUB C0BPD C0ANUB C0AND C0BNUB C0BND
+ UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 D0 D1 D2 D3 D4 D5 D6 D7
+ U0 U1 U2 U3 U4 U5 U6 U7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ PH1 PH1B PH1E PH1EB PH2E PH2EB
+ TOPP TOPN TOPP TOPN OUTP OUTN OUTP OUTN CMC CMC
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM VDD VSS mdac1

*==============================================================================
* Common-mode preset
*==============================================================================
* While the logic is in reset, CMC is tied to VBCM in each output-reset phase,
* so the sense capacitors start at VCM - VBCM and the output common mode starts
* at VCM instead of settling over several cycles.
XPR1 RST PH1 PREB VDD VSS nand2
XPR2 PREB PRE VDD VSS inv
XPRE CMC VBCM PRE VSS nsw wn=0.42   $ CMC and VBCM sit near 0.7 V
.ends stage1
