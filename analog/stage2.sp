*------------------------------------------------------------------------------
* stage2.sp  stage 2: 2.5-bit MDAC with assistant capacitor
*------------------------------------------------------------------------------
* Samples in PH2 and amplifies in PH1. Per side: sixteen 20 fF sampling units,
* eight 40 fF sub-DAC units, CF = 80 fF and Ccal = 20 fF, all one 20 fF cell.
* In the amplifying phase the sampling plates of both sides are shorted, which
* returns the array to its own common mode with no buffer. In cal mode (CAL2)
* they stay shorted, and Ccal moves between VRP and VRN to inject Vref/8.

.subckt stage2 INP INN OUTP OUTN T3 T5 T7 T9 T11 T13
+ CAL2 INJ2P INJ2N F0 F1 F2 F3 F4 F5 F6 F7
+ R0 R1 R2 R3 R4 R5
+ PH1 PH1B PH2 PH2B PH2E PH2EB
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS

*==============================================================================
* Logic inputs
*==============================================================================
* The forced code and the injection selects are latched while the stage
* samples (PH2) and held while it amplifies. CAL is not latched, and the
* logic ends each cal sequence with a discarded guard conversion instead.
XBRST RSTN RSTNB RST VDD VSS inbuf
XBCAL CAL2  CAL  CALB  VDD VSS inbuf
XBIP  INJ2P PH2 PH2B INJP INJPB VDD VSS inlatch
XBIN  INJ2N PH2 PH2B INJN INJNB VDD VSS inlatch
XBF0  F0 PH2 PH2B FS0 FSB0 VDD VSS inlatch
XBF1  F1 PH2 PH2B FS1 FSB1 VDD VSS inlatch
XBF2  F2 PH2 PH2B FS2 FSB2 VDD VSS inlatch
XBF3  F3 PH2 PH2B FS3 FSB3 VDD VSS inlatch
XBF4  F4 PH2 PH2B FS4 FSB4 VDD VSS inlatch
XBF5  F5 PH2 PH2B FS5 FSB5 VDD VSS inlatch
XBF6  F6 PH2 PH2B FS6 FSB6 VDD VSS inlatch
XBF7  F7 PH2 PH2B FS7 FSB7 VDD VSS inlatch

*==============================================================================
* Comparators, latched as PH2E falls
*==============================================================================
* They latch on the early edge, with this stage's top plates, while stage 1
* still holds its output in its loop. Latched as PH2 fell, they raced the
* stage-1 output, which leaves its loop on that edge and moved by 90 mV within
* 0.7 ns: an input of -582 mV read above the -375 mV threshold.
* Latching inside the stage-1 amplifying phase puts their kick into stage 1's
* loop, and a longer pair lowers the offset but raises the kick. With the
* latch clocked straight from the bench, W=2 L=0.5 read 15.4 mV sigma (30
* samples, tt) and kicked 14 mV at ss, and L=2 read 7.9 mV and kicked 49 mV.
* Clocked through XCK as here, L=1 reads 10.2, 10.8 and 9.2 mV sigma at tt, ss
* and ff (30 samples, the worse of input common modes 0.89 and 0.91 V), inside
* the specification's 12 mV. The reservoirs take its kick from 26 mV to
* 12.3 mV at ss, inside the 15 mV of the decision budget, at the cost of
* stage-1 settling (0.041% at ss and 85 C against 0.1%).
* At the outermost thresholds the signal and reference devices with the higher
* gates carry most of each side's current, so the threshold follows the input
* common mode by 0.7 to 1.1 mV for each mV (ff to ss), and those two devices
* give about 80% of the offset variance. The common-mode kick of six
* comparators turning on moves the signal pair against the stiff ladder taps,
* and the reservoirs hold it to 25 mV at ss.
XCK PH2E CKL VDD VSS inv wn=2 wp=4   $ six W=4 tails: a 0.23 ns edge at ss (10 to 90%)
XKRP INP VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21   $ 895 fF: kick 12.3 mV at ss
XKRN INN VSS sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCMP1 INP INN T3 T13 CKL R0 QB1 VDD VSS strongarm wi=2 li=1   $ L=1: offset inside 12 mV, kick held by the reservoirs
XCMP2 INP INN T5 T11 CKL R1 QB2 VDD VSS strongarm wi=2 li=1
XCMP3 INP INN T7 T9 CKL R2 QB3 VDD VSS strongarm wi=2 li=1
XCMP4 INP INN T9 T7 CKL R3 QB4 VDD VSS strongarm wi=2 li=1
XCMP5 INP INN T11 T5 CKL R4 QB5 VDD VSS strongarm wi=2 li=1
XCMP6 INP INN T13 T3 CKL R5 QB6 VDD VSS strongarm wi=2 li=1

*==============================================================================
* Capacitor array and switches
*==============================================================================
XARR INP INN TOPP TOPN SBP SBN OUTP OUTN CAL CALB INJP INJN
+ FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7 R0 R1 R2 R3 R4 R5
+ PH1 PH1B PH2 PH2B PH2E PH2EB VRP VRN VCM VDD VSS stage2_array

*==============================================================================
* Amplifier
*==============================================================================
XOTA TOPN TOPP OUTP OUTN CMC VBN VBP VCN VCP VSN VSP VDD VSS ota_fc scale=0.5
XCMFB OUTP OUTN VCM VBCM CMC PH2 PH2B PH1 PH1B VDD VSS CMRP CMRN cmfb_sc
* CMFB bottom plates to substrate, estimate
CBP1 OUTP VSS 2f
CBP2 OUTN VSS 2f
CBP3 CMRP VSS 2f
CBP4 CMRN VSS 2f

*==============================================================================
* Common-mode preset
*==============================================================================
* While the logic is in reset, CMC is tied to VBCM in each output-reset phase,
* so the sense capacitors start at VCM - VBCM and the output common mode starts
* at VCM instead of settling over several cycles.
XPR1 RST PH2 PREB VDD VSS nand2
XPR2 PREB PRE VDD VSS inv
XPRE CMC VBCM PRE VSS nsw wn=0.42   $ CMC and VBCM sit near 0.7 V
.ends stage2

*------------------------------------------------------------------------------
* Capacitor array, switches and their drivers
*------------------------------------------------------------------------------
* The loop benches close the amplifier's hold-phase loop through this block.
* SBP and SBN are ports so that a bench can hold their DC level.
.subckt stage2_array INP INN TOPP TOPN SBP SBN OUTP OUTN CAL CALB INJP INJN
+ FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7 R0 R1 R2 R3 R4 R5
+ PH1 PH1B PH2 PH2B PH2E PH2EB VRP VRN VCM VDD VSS

*==============================================================================
* Capacitor array (20 fF units, W = L = 3.01 um)
*==============================================================================
*--- P side ---
XCFP0 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFP1 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFP2 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFP3 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS0P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS1P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS2P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS3P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS4P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS5P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS6P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS7P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS8P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS9P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS10P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS11P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS12P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS13P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS14P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS15P TOPP SBP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC0AP TOPP DAC0P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC0BP TOPP DAC0P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC1AP TOPP DAC1P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC1BP TOPP DAC1P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC2AP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC2BP TOPP DAC2P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC3AP TOPP DAC3P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC3BP TOPP DAC3P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC4AP TOPP DAC4P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC4BP TOPP DAC4P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC5AP TOPP DAC5P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC5BP TOPP DAC5P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC6AP TOPP DAC6P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC6BP TOPP DAC6P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC7AP TOPP DAC7P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC7BP TOPP DAC7P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCCALP TOPP CCP sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
*--- N side ---
XCFN0 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFN1 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFN2 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCFN3 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS0N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS1N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS2N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS3N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS4N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS5N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS6N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS7N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS8N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS9N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS10N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS11N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS12N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS13N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS14N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCS15N TOPN SBN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC0AN TOPN DAC0N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC0BN TOPN DAC0N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC1AN TOPN DAC1N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC1BN TOPN DAC1N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC2AN TOPN DAC2N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC2BN TOPN DAC2N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC3AN TOPN DAC3N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC3BN TOPN DAC3N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC4AN TOPN DAC4N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC4BN TOPN DAC4N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC5AN TOPN DAC5N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC5BN TOPN DAC5N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC6AN TOPN DAC6N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC6BN TOPN DAC6N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC7AN TOPN DAC7N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XC7BN TOPN DAC7N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCCALN TOPN CCN sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01

*--- estimated parasitics -----------------------------------------------------
CPTOPP TOPP VSS 10f
CPTOPN TOPN VSS 10f
CPSBP  SBP  VSS 20f
CPSBN  SBN  VSS 20f
CPCCP  CCP  VSS 2f
CPCCN  CCN  VSS 2f
CPOUTP OUTP VSS 15f
CPOUTN OUTN VSS 15f
CPD0P DAC0P VSS 3f
CPD1P DAC1P VSS 3f
CPD2P DAC2P VSS 3f
CPD3P DAC3P VSS 3f
CPD4P DAC4P VSS 3f
CPD5P DAC5P VSS 3f
CPD6P DAC6P VSS 3f
CPD7P DAC7P VSS 3f
CPD0N DAC0N VSS 3f
CPD1N DAC1N VSS 3f
CPD2N DAC2N VSS 3f
CPD3N DAC3N VSS 3f
CPD4N DAC4N VSS 3f
CPD5N DAC5N VSS 3f
CPD6N DAC6N VSS 3f
CPD7N DAC7N VSS 3f

*==============================================================================
* Sampling switches
*==============================================================================
* Input in PH2 outside cal mode, both plates shorted in PH1 and in cal mode
XSI1 PH2B CAL SAMP VDD VSS nor2
XSI2 SAMP SAMPB VDD VSS inv wn=0.84 wp=1.68
XSINP INP SBP SAMP SAMPB VDD VSS tgate wn=2 wp=4
XSINN INN SBN SAMP SAMPB VDD VSS tgate wn=2 wp=4
XSH1 PH1B CALB SHORT VDD VSS nand2
XSH2 SHORT SHORTB VDD VSS inv wn=1 wp=2   $ drives the p48 gate of XSHORT
XSHORT SBP SBN SHORT SHORTB VDD VSS tgate wn=24 wp=48   $ in the loop: R x C of 0.64 ns or less at ss (vcm_gates)

*==============================================================================
* Assistant capacitor
*==============================================================================
* Ccal of P rests on VRP and of N on VRN, and leaves for the far reference in
* PH1 (plus) or PH2 (minus).
XCC1 PH1 INJP PH2 INJN CCX VDD VSS aoi22
XCC2 CCX CCXB VDD VSS inv
XCCPU CCP VRP CCXB VDD psw wp=1
XCCPD CCP VRN CCXB VSS nsw wn=0.5
XCCNU CCN VRP CCX VDD psw wp=1
XCCND CCN VRN CCX VSS nsw wn=0.5

*==============================================================================
* Sub-DAC
*==============================================================================
XSEL0 VDD FS0 CAL CALB PH2 PH1 PH1B UB0 D0 VDD VSS dacsel_hi
XIU0 UB0 U0 VDD VSS inv
XID0 D0 DB0 VDD VSS inv
XU0P DAC0P VRP UB0 VDD psw wp=1
XD0P DAC0P VRN D0 VSS nsw wn=0.5
XU0N DAC0N VRN U0 VSS nsw wn=0.5
XD0N DAC0N VRP DB0 VDD psw wp=1
XSEL1 R0 FS1 CAL CALB PH2 PH1 PH1B UB1 D1 VDD VSS dacsel_hi
XIU1 UB1 U1 VDD VSS inv
XID1 D1 DB1 VDD VSS inv
XU1P DAC1P VRP UB1 VDD psw wp=1
XD1P DAC1P VRN D1 VSS nsw wn=0.5
XU1N DAC1N VRN U1 VSS nsw wn=0.5
XD1N DAC1N VRP DB1 VDD psw wp=1
XSEL2 R1 FS2 CAL CALB PH2 PH1 PH1B UB2 D2 VDD VSS dacsel_hi
XIU2 UB2 U2 VDD VSS inv
XID2 D2 DB2 VDD VSS inv
XU2P DAC2P VRP UB2 VDD psw wp=1
XD2P DAC2P VRN D2 VSS nsw wn=0.5
XU2N DAC2N VRN U2 VSS nsw wn=0.5
XD2N DAC2N VRP DB2 VDD psw wp=1
XSEL3 R2 FS3 CAL CALB PH2 PH1 PH1B UB3 D3 VDD VSS dacsel_hi
XIU3 UB3 U3 VDD VSS inv
XID3 D3 DB3 VDD VSS inv
XU3P DAC3P VRP UB3 VDD psw wp=1
XD3P DAC3P VRN D3 VSS nsw wn=0.5
XU3N DAC3N VRN U3 VSS nsw wn=0.5
XD3N DAC3N VRP DB3 VDD psw wp=1
XSEL4 R3 FS4 CAL CALB PH2B PH1 PH1B UB4 D4 VDD VSS dacsel_lo
XIU4 UB4 U4 VDD VSS inv
XID4 D4 DB4 VDD VSS inv
XU4P DAC4P VRP UB4 VDD psw wp=1
XD4P DAC4P VRN D4 VSS nsw wn=0.5
XU4N DAC4N VRN U4 VSS nsw wn=0.5
XD4N DAC4N VRP DB4 VDD psw wp=1
XSEL5 R4 FS5 CAL CALB PH2B PH1 PH1B UB5 D5 VDD VSS dacsel_lo
XIU5 UB5 U5 VDD VSS inv
XID5 D5 DB5 VDD VSS inv
XU5P DAC5P VRP UB5 VDD psw wp=1
XD5P DAC5P VRN D5 VSS nsw wn=0.5
XU5N DAC5N VRN U5 VSS nsw wn=0.5
XD5N DAC5N VRP DB5 VDD psw wp=1
XSEL6 R5 FS6 CAL CALB PH2B PH1 PH1B UB6 D6 VDD VSS dacsel_lo
XIU6 UB6 U6 VDD VSS inv
XID6 D6 DB6 VDD VSS inv
XU6P DAC6P VRP UB6 VDD psw wp=1
XD6P DAC6P VRN D6 VSS nsw wn=0.5
XU6N DAC6N VRN U6 VSS nsw wn=0.5
XD6N DAC6N VRP DB6 VDD psw wp=1
XSEL7 VSS FS7 CAL CALB PH2B PH1 PH1B UB7 D7 VDD VSS dacsel_lo
XIU7 UB7 U7 VDD VSS inv
XID7 D7 DB7 VDD VSS inv
XU7P DAC7P VRP UB7 VDD psw wp=1
XD7P DAC7P VRN D7 VSS nsw wn=0.5
XU7N DAC7N VRN U7 VSS nsw wn=0.5
XD7N DAC7N VRP DB7 VDD psw wp=1

*==============================================================================
* Top-plate and output reset
*==============================================================================
* VCM gates sized at ss, 1.71 V and 0 C for an RC of 15 ns or less: n1/p2
* measured 92 kohm there, n2/p4 41 kohm and n8/p16 7.0 kohm (vcm_gates bench).
XTPP TOPP VCM PH2E PH2EB VDD VSS tgate wn=8 wp=16   $ 0.8 pF top plate
XTPN TOPN VCM PH2E PH2EB VDD VSS tgate wn=8 wp=16
XRSP OUTP VCM PH2 PH2B VDD VSS tgate wn=4 wp=8   $ 0.2 pF output with cell 3 amplifying
XRSN OUTN VCM PH2 PH2B VDD VSS tgate wn=4 wp=8
.ends stage2_array
