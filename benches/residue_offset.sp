residue_offset: stage-1 OTA input offset and the residue offset it makes
*------------------------------------------------------------------------------
* residue_offset.sp  stage-1 OTA offset referred to the residue
*------------------------------------------------------------------------------

VDD  VDD   0 {vdd}
IB   VDD   IBIAS 20u
RIB  VDD   IBIAS 1Meg
VCMS VCMS  0 0.9
RCM  VCMS  VCM 20

XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD 0 bias
XOTA INP INN OUTP OUTN CMC VBN VBP VCN VCP VSN VSP VDD 0 ota_fc scale=1

* DC unity feedback, so the differential output is the input offset; the
* common-mode source holds CMC where the refresh capacitors settle it
VFP OUTP INN 0
VFN OUTN INP 0
BCM CMC 0 V=0.5*(v(OUTP)+v(OUTN))-v(VCM)+v(VBCM)

.control
op
let offset = (v(outp) - v(outn))*1000
let cm = (v(outp) + v(outn))/2

* The hold-phase feedback factor is CF over every capacitance on the top
* plate: CF 159.8 fF (4 units), sampling halves and sub-DAC 1278.7 fF
* (32 units), top-plate wiring 60 fF and its join to the OTA inputs 2 fF, and
* the input pair's gates about 100 fF, so the residue carries 10.02 times the
* OTA offset.
let residue = offset*10.02
echo "ota_offset_mv = $&offset"
echo "residue_offset_mv = $&residue"
echo "output_cm_v = $&cm"
.endc
.end
