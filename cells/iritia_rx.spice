.subckt iritia_rx avdd avss vpd inp inn outp outn iref rt0 rt1 ct0 ct1

* LOOP JOINS
* inp and gp, inn and gn, cmo and cmc, and each sink with its input are one net here
xchannel avdd avss vpd inp inn inp inn inp inn outp outn cmc cmc iref rt0 rt1 ct0 ct1 iritia_channel
.ends iritia_rx
