.subckt iritia_core inp inn gp gn outp outn cmc cmo rt0 rt1 ct0 ct1 vbn vbp vcn vcp bias_on avdd avss

* The differential loop closes from each output through its T-network to the
* opposite OTA gate, and the common-mode loop through the CMFB. Both are brought
* out as separate pins (inp and gp, inn and gn, cmo and cmc) so the loops can be
* opened on the extracted core. The level above joins each pair.
xota gp gn outp outn cmc vbn vbp vcn vcp avdd avss iritia_ota
xcmfb outp outn cmo vbn bias_on avdd avss iritia_cmfb

* FEEDBACK
xtnetp inp outn rt0 rt1 ct0 ct1 avdd avss iritia_tnet
xtnetn inn outp rt0 rt1 ct0 ct1 avdd avss iritia_tnet
.ends iritia_core
