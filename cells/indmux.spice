* indmux macro: analog front end and sequencer

.include indmux_afe.spice
.include indmux_seq.spice

.subckt indmux in0 in1 in2 in3 out clk rst_n pd sel0 sel1 start gain0 gain1 busy dvdd avdd avss
Xseq clk rst_n pd sel0 sel1 start gain0 gain1 busy bias_pd rst0 rst1 rst2 rst3 sh0 sh1 sh2 sh3 row0
+ row1 row2 row3 mode_low mode_mid dvdd avss indmux_seq
Xafe in0 in1 in2 in3 out drain rst0 rst1 rst2 rst3 sh0 sh1 sh2 sh3 row0 row1 row2 row3 bias_pd
+ mode_low mode_mid dvdd avdd avss indmux_afe
.ends indmux
