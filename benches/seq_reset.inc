* SEQUENCER IN ITS RESET STATE
* A stand-in for the gate-level netlist in benches that hold rst_n low through
* 1 kOhm and never clock the sequencer. Its flip-flops then stay in START, with
* bias_on high and hold, fast and ready low, and the outputs drive only gates, so
* ties to the rails give the channel the same levels. The standard cells make such
* a run three to eight times slower while they do nothing. The ac, psrr, startup
* and wake benches keep the gate-level netlist.
.subckt iritia_seq clk rst_n pd bias_on hold fast ready dvdd dvss
rbias_on bias_on dvdd 1
rhold hold dvss 1
rfast fast dvss 1
rready ready dvss 1
.ends iritia_seq
