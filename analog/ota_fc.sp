*------------------------------------------------------------------------------
* ota_fc.sp  gain-boosted folded-cascode fully differential OTA
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Main amplifier
*------------------------------------------------------------------------------
* Every current device is m copies of one bias unit, with m proportional to
* scale, so its ratio to the bias block holds at every scale.
.subckt ota_fc_main INP INN OUTP OUTN CMC GNP GNN GPP GPN SNP SNN SPP SPN
+ VBN VBP VDD VSS scale=1

* input pair and tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={16*scale} m={16*scale}   $ 80 uA, 16 bias units
XM1 SPN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={8*scale} m={8*scale}   $ gm/Id near 19, sets the loop bandwidth
XM2 SPP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={8*scale} m={8*scale}   $ gm/Id near 19

* folding sources
XMP1 SPP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6.67 L=1 nf=1 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 mult={16*scale} m={16*scale}   $ 80 uA, Vdsat near 0.15 V
XMP2 SPN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6.67 L=1 nf=1 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 mult={16*scale} m={16*scale}   $ 80 uA

* PMOS cascodes
XMPC1 OUTP GPP SPP VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult={8*scale} m={8*scale}   $ lvt: low Vsg leaves the booster room
XMPC2 OUTN GPN SPN VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult={8*scale} m={8*scale}   $ lvt: low Vsg

* NMOS cascodes
XMNC1 OUTP GNP SNP VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={8*scale} m={8*scale}   $ 40 uA, short for a fast source node
XMNC2 OUTN GNN SNN VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={8*scale} m={8*scale}   $ 40 uA

* sinks on the common-mode control
XMS1 SNP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={8*scale} m={8*scale}   $ 40 uA at CMC = VBCM
XMS2 SNN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={8*scale} m={8*scale}   $ 40 uA at CMC = VBCM
.ends ota_fc_main

*------------------------------------------------------------------------------
* Booster for an NMOS cascode
*------------------------------------------------------------------------------
* Folded cascode with a PMOS pair, since its input sits near 0.2 V. The tail
* is kept below the sinks at every corner so the output branch never starves.
.subckt ota_fc_boostn IN REF OUT VBN VBP VCN VDD VSS scale=1
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult={4*scale} m={4*scale}   $ long: near 0.7 uA a copy
XM1 F1 IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={4*scale} m={4*scale}   $ weak inversion
XM2 F2 REF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult={4*scale} m={4*scale}   $ weak inversion
XMS1 F1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={4*scale} m={4*scale}   $ near 1 uA a copy
XMS2 F2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={4*scale} m={4*scale}   $ near 1 uA a copy
XMC1 OUT VCN F1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={4*scale} m={4*scale}   $ minimum width
XMC2 D2 VCN F2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={4*scale} m={4*scale}   $ minimum width
XML1 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={4*scale} m={4*scale}   $ short: mirror pole far above unity
XML2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={4*scale} m={4*scale}   $ short
XMCC VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=2.5 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult={4*scale} m={4*scale}   $ compensation, unity near 35 MHz
.ends ota_fc_boostn

*------------------------------------------------------------------------------
* Booster for a PMOS cascode
*------------------------------------------------------------------------------
* The same folded cascode turned over, with an NMOS pair for an input near
* VDD - 0.25 V.
.subckt ota_fc_boostp IN REF OUT VBN VBP VCP VDD VSS scale=1
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={4*scale} m={4*scale}   $ long: near 0.7 uA a copy
XM1 F1 IN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 mult={4*scale} m={4*scale}   $ weak inversion
XM2 F2 REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 mult={4*scale} m={4*scale}   $ weak inversion
XMS1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult={4*scale} m={4*scale}   $ near 1.1 uA a copy
XMS2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult={4*scale} m={4*scale}   $ near 1.1 uA a copy
XMC1 OUT VCP F1 VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult={4*scale} m={4*scale}   $ bias cascode density
XMC2 D2 VCP F2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult={4*scale} m={4*scale}   $ bias cascode density
XML1 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={4*scale} m={4*scale}   $ W=1 L=1: 1% of the OTA offset variance, 12% at 0.42/0.5
XML2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={4*scale} m={4*scale}   $ W=1 L=1: booster margin 73 deg at ff, 77 at 0.42/0.5
XMCC VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=2.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 mult={4*scale} m={4*scale}   $ compensation, unity near 35 MHz
.ends ota_fc_boostp

*------------------------------------------------------------------------------
* OTA
*------------------------------------------------------------------------------
.subckt ota_fc INP INN OUTP OUTN CMC VBN VBP VCN VCP VSN VSP VDD VSS scale=1
XMAIN INP INN OUTP OUTN CMC GNP GNN GPP GPN SNP SNN SPP SPN VBN VBP VDD VSS ota_fc_main scale={scale}

* one booster per cascode
XBNP SNP VSN GNP VBN VBP VCN VDD VSS ota_fc_boostn scale={scale}
XBNN SNN VSN GNN VBN VBP VCN VDD VSS ota_fc_boostn scale={scale}
XBPP SPP VSP GPP VBN VBP VCP VDD VSS ota_fc_boostp scale={scale}
XBPN SPN VSP GPN VBN VBP VCP VDD VSS ota_fc_boostp scale={scale}
.ends ota_fc
