*------------------------------------------------------------------------------
* waspcal_analog.sp  whole analog chain of the converter
*------------------------------------------------------------------------------
* Raw bits R0 to R26 and controls K0 to K21 follow the logic's raw[26:0] and
* ctrl[21:0]. Odd stages sample in PH1, even stages in PH2.

.subckt waspcal_analog INP INN VRP VRN VCM IBIAS CLK CLKD
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 K16 K17 K18 K19 K20 K21
+ RSTN VDD VSS

*==============================================================================
* Clocks, bias, references
*==============================================================================
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKD VDD VSS clkgen
XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD VSS bias
XLAD VRP VRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS ladder

*==============================================================================
* Pipeline
*==============================================================================
XS1 INP INN O1P O1N T3 T5 T7 T9 T11 T13
+ K10 K8 K9 K0 K1 K2 K3 K4 K5 K6 K7
+ R0 R1 R2 R3 R4 R5
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage1
XS2 O1P O1N O2P O2N T3 T5 T7 T9 T11 T13
+ K21 K19 K20 K11 K12 K13 K14 K15 K16 K17 K18
+ R6 R7 R8 R9 R10 R11
+ PH1 PH1B PH2 PH2B PH2E PH2EB
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage2
XS3 O2P O2N O3P O3N T6 T10 R12 R13 PH1 PH1B PH1E PH1EB PH2 PH2B
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage15
XS4 O3P O3N O4P O4N T6 T10 R14 R15 PH2 PH2B PH2E PH2EB PH1 PH1B
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage15
XS5 O4P O4N O5P O5N T6 T10 R16 R17 PH1 PH1B PH1E PH1EB PH2 PH2B
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage15
XS6 O5P O5N O6P O6N T6 T10 R18 R19 PH2 PH2B PH2E PH2EB PH1 PH1B
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD VSS stage15
XS7 O6P O6N T1 T3 T5 T7 T9 T11 T13 T15 R20 R21 R22 R23 R24 R25 R26 PH1E VDD VSS flash3
.ends waspcal_analog
