*------------------------------------------------------------------------------
* stage15.sp  1.5-bit flip-around cell
*------------------------------------------------------------------------------
* Samples on both Cs and Cf in PHS, then flips Cf to the output in PHA.
* d = RH + RL - 1: Cs goes to VRP (d = +1), VRN (d = -1), or is shorted to the
* other side (d = 0), so the residue is 2 vin - d Vref.

.subckt stage15 INP INN OUTP OUTN T6 T10 RL RH
+ PHS PHSB PHSE PHSEB PHA PHAB
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS

*==============================================================================
* Comparators at -Vref/4 and +Vref/4, latched as PHSE falls
*==============================================================================
* They latch on the early edge, while the flip-around cell that drives them
* still holds its output in its loop. Once its flip switch opens, that output
* floats and the open-loop amplifier moves it by tens of mV within a ns. The
* local inverter puts the latch just after this cell's own top plates open.
XCK PHSE CKL VDD VSS inv wn=1 wp=2
XKRP INP VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92   $ 100 fF reservoirs hold the kicked common mode to a few mV
XKRN INN VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCMPL INP INN T6 T10 CKL RL RLB VDD VSS strongarm wi=1 li=0.35   $ small pair: offset well inside the Vref/4 redundancy
XCMPH INP INN T10 T6 CKL RH RHB VDD VSS strongarm wi=1 li=0.35

*==============================================================================
* Capacitor array and switches
*==============================================================================
XARR INP INN TOPP TOPN CSP CSN OUTP OUTN RL RH PHS PHSB PHSE PHSEB PHA PHAB
+ VRP VRN VCM VDD VSS stage15_array

*==============================================================================
* Amplifier
*==============================================================================
XOTA TOPN TOPP OUTP OUTN CMC VBN VBP VCN VCP VSN VSP VDD VSS ota_fc scale=0.25
XCMFB OUTP OUTN VCM VBCM CMC PHS PHSB PHA PHAB VDD VSS CMRP CMRN cmfb_sc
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
XBRST RSTN RSTNB RST VDD VSS inbuf
XPR1 RST PHS PREB VDD VSS nand2
XPR2 PREB PRE VDD VSS inv
XPRE CMC VBCM PRE VSS nsw wn=0.42   $ CMC and VBCM sit near 0.7 V
.ends stage15

*------------------------------------------------------------------------------
* Capacitor array, switches and their drivers
*------------------------------------------------------------------------------
* The loop benches close the amplifier's hold-phase loop through this block.
* CSP and CSN are ports so that a bench can hold their DC level.
.subckt stage15_array INP INN TOPP TOPN CSP CSN OUTP OUTN RL RH
+ PHS PHSB PHSE PHSEB PHA PHAB VRP VRN VCM VDD VSS

*==============================================================================
* Capacitors (25 fF units, W = L = 3.39 um)
*==============================================================================
XCS0P TOPP CSP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS1P TOPP CSP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCF0P TOPP CFP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCF1P TOPP CFP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS0N TOPN CSN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS1N TOPN CSN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCF0N TOPN CFN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCF1N TOPN CFN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

*--- estimated parasitics -----------------------------------------------------
CPTOPP TOPP VSS 4f
CPTOPN TOPN VSS 4f
CPCSP  CSP  VSS 4f
CPCSN  CSN  VSS 4f
CPCFP  CFP  VSS 4f
CPCFN  CFN  VSS 4f
CPOUTP OUTP VSS 10f
CPOUTN OUTN VSS 10f

*==============================================================================
* Switches
*==============================================================================
XSCSP INP CSP PHS PHSB VDD VSS tgate wn=0.5 wp=1
XSCSN INN CSN PHS PHSB VDD VSS tgate wn=0.5 wp=1
XSCFP INP CFP PHS PHSB VDD VSS tgate wn=0.5 wp=1
XSCFN INN CFN PHS PHSB VDD VSS tgate wn=0.5 wp=1
XFLP CFP OUTP PHA PHAB VDD VSS tgate wn=12 wp=24   $ in the loop: R x C of 0.64 ns or less at ss from 0.6 to 1.2 V (vcm_gates)
XFLN CFN OUTN PHA PHAB VDD VSS tgate wn=12 wp=24
XTPP TOPP VCM PHSE PHSEB VDD VSS tgate wn=2 wp=4   $ RC of 15 ns or less at ss, 1.71 V, 0 C (vcm_gates bench)
XTPN TOPN VCM PHSE PHSEB VDD VSS tgate wn=2 wp=4
XRSP OUTP VCM PHS PHSB VDD VSS tgate wn=2 wp=4
XRSN OUTN VCM PHS PHSB VDD VSS tgate wn=2 wp=4

*--- decision decode ----------------------------------------------------------
XG1 RH RL NAND VDD VSS nand2
XG2 NAND AND VDD VSS inv
XG3 RH RL NOR VDD VSS nor2
XG4 NOR OR VDD VSS inv
XG5 PHA AND UPPB VDD VSS nand2
XG6 UPPB UPN VDD VSS inv
XG7 PHAB OR DNP VDD VSS nor2
XG8 DNP DNNB VDD VSS inv
XG9 NAND OR MIDX VDD VSS nand2
XG10 PHAB MIDX MID VDD VSS nor2
XG11 MID MIDB VDD VSS inv

XUP CSP VRP UPPB VDD psw wp=2   $ in the loop: R x C of 0.64 ns or less at ss (vcm_gates)
XDP CSP VRN DNP VSS nsw wn=0.5
XUN CSN VRN UPN VSS nsw wn=0.5
XDN CSN VRP DNNB VDD psw wp=2
XMID CSP CSN MID MIDB VDD VSS tgate wn=6 wp=12   $ in the loop: R x C of 0.64 ns or less at ss (vcm_gates)

.ends stage15_array
