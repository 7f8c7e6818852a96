*------------------------------------------------------------------------------
* gates.sp  static CMOS gates for switch drivers
*------------------------------------------------------------------------------
* Minimum length throughout. Junctions assume one contacted diffusion of
* 0.29 um on each side of the gate.

*--- inverter -----------------------------------------------------------------
.subckt inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inv

*--- two-input NAND -----------------------------------------------------------
.subckt nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMN1 Y A X VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 X B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nand2

*--- two-input NOR ------------------------------------------------------------
.subckt nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 Y B X VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nor2

*--- Y = !((A1 & A2) | B) -----------------------------------------------------
.subckt aoi21 A1 A2 B Y VDD VSS wn=0.84 wp=1.68
XMN1 Y A1 X VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 X A2 VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 P A1 VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 P A2 VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 Y B P VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends aoi21

*--- Y = !((A1 | A2) & B) -----------------------------------------------------
.subckt oai21 A1 A2 B Y VDD VSS wn=0.84 wp=1.68
XMN1 X A1 VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 X A2 VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 Y B X VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 P A1 VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 Y A2 P VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends oai21

*--- Y = !((A1 & A2) | (B1 & B2)), the 2:1 select ------------------------------
.subckt aoi22 A1 A2 B1 B2 Y VDD VSS wn=0.84 wp=1.68
XMN1 Y A1 X1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 X1 A2 VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 Y B1 X2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN4 X2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 P A1 VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 P A2 VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 Y B1 P VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP4 Y B2 P VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends aoi22

*--- transmission gate --------------------------------------------------------
.subckt tgate A B EN ENB VDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate

*--- NMOS and PMOS switches ---------------------------------------------------
.subckt nsw A B EN VSS wn=1
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends nsw

.subckt psw A B ENB VDD wp=2
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends psw

*--- buffer for a logic input arriving through 1 kohm ---------------------------
.subckt inbuf A Y YB VDD VSS
X1 A YB VDD VSS inv wn=0.42 wp=0.84
X2 YB Y VDD VSS inv wn=0.84 wp=1.68
.ends inbuf

*--- input buffer and latch for a cal control ------------------------------------
* Transparent while EN is high. The latch holds the control through the stage's
* amplifying phase, so a control that the logic changes at a clock edge cannot
* reach the switches while the next stage is still sampling.
.subckt inlatch A EN ENB Y YB VDD VSS
X1 A AB VDD VSS inv
X2 AB D VDD VSS inv wn=0.84 wp=1.68
XT D X EN ENB VDD VSS tgate wn=0.42 wp=0.84
XI1 X YB VDD VSS inv
XI2 YB Y VDD VSS inv wn=0.84 wp=1.68
XF Y X ENB EN VDD VSS tgate wn=0.42 wp=0.84   $ weak keeper, closed while EN is low
.ends inlatch

*--- sub-DAC select, capacitor at rest on the upper reference (C0 to C3) --------
* SEL = CAL ? F : D. UPB low connects the P-side plate to VRP, DN high to VRN.
* PHR is the stage's sampling (rest) phase, PHA its amplifying phase.
.subckt dacsel_hi D F CAL CALB PHR PHA PHAB UPB DN VDD VSS
X1 CAL F CALB D SELB VDD VSS aoi22
X2 SELB SEL VDD VSS inv
X3 PHA SEL PHR UPB VDD VSS aoi21
X4 PHAB SEL DN VDD VSS nor2
.ends dacsel_hi

*--- sub-DAC select, capacitor at rest on the lower reference (C4 to C7) --------
.subckt dacsel_lo D F CAL CALB PHRB PHA PHAB UPB DN VDD VSS
X1 CAL F CALB D SELB VDD VSS aoi22
X2 SELB SEL VDD VSS inv
X3 PHA SEL UPB VDD VSS nand2
X4 PHAB SEL PHRB DN VDD VSS oai21
.ends dacsel_lo
