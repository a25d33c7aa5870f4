.subckt iritia_rx avdd avss dvdd dvss vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready

* LOOP JOINS
* inp and gp, inn and gn, cmo and cmc, and each sink with its input are one net here
xchannel avdd avss vpd inp inn inp inn inp inn outp outn cmc cmc iref rt0 rt1 ct0 ct1 bias_on hold fast iritia_channel

* WAKE-UP SEQUENCER
xseq clk rst_n pd bias_on hold fast ready dvdd dvss iritia_seq
.ends iritia_rx
