* indmux_seq as a d_cosim instance (Icarus), with kit buffers on its outputs

* The vvp file comes from make -f rtl/seq.mk seq-cosim.  Both bridges scale with vhigh,
* which defaults to the deck's vdd_d, so the outputs follow the dvdd corner.
* The input bridge has a single threshold at half of vhigh.  With a band between two
* thresholds, a time point inside an edge reads as x, and under gear the flip-flops latch it.
* libvvp holds one simulation per process, so a deck can place this subcircuit once and run
* one analysis.  A second instance ends ngspice with a segmentation fault.
.subckt indmux_seq_cosim clk rst_n pd sel0 sel1 start gain0 gain1 busy bias_pd rst0 rst1 rst2 rst3
+ sh0 sh1 sh2 sh3 row0 row1 row2 row3 mode_low mode_mid dvdd avss params: vhigh={vdd_d}

.model seq_in adc_bridge in_low={0.5 * vhigh} in_high={0.5 * vhigh}
.model seq_out dac_bridge out_low=0 out_high={vhigh} out_undef={0.5 * vhigh} t_rise=1n t_fall=1n
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/indmux_seq_cosim.vvp"]

* inputs
ain [clk rst_n pd sel0 sel1 start gain0 gain1]
+ [clk_d rst_n_d pd_d sel0_d sel1_d start_d gain0_d gain1_d] seq_in

* sequencer
aseq [clk_d rst_n_d pd_d sel0_d sel1_d start_d gain0_d gain1_d]
+ [busy_d bias_pd_d rst0_d rst1_d rst2_d rst3_d sh0_d sh1_d sh2_d sh3_d row0_d row1_d row2_d row3_d
+ mode_low_d mode_mid_d]
+ seq_vvp

* outputs, with the bridges referred to node 0 rather than avss
aout [busy_d bias_pd_d rst0_d rst1_d rst2_d rst3_d sh0_d sh1_d sh2_d sh3_d row0_d row1_d row2_d row3_d
+ mode_low_d mode_mid_d]
+ [busy_a bias_pd_a rst0_a rst1_a rst2_a rst3_a sh0_a sh1_a sh2_a sh3_a row0_a row1_a row2_a row3_a
+ mode_low_a mode_mid_a]
+ seq_out

Xbbusy busy busy_a dvdd avss sg13g2_buf_1
Xbbias_pd bias_pd bias_pd_a dvdd avss sg13g2_buf_1
Xbrst0 rst0 rst0_a dvdd avss sg13g2_buf_1
Xbrst1 rst1 rst1_a dvdd avss sg13g2_buf_1
Xbrst2 rst2 rst2_a dvdd avss sg13g2_buf_1
Xbrst3 rst3 rst3_a dvdd avss sg13g2_buf_1
Xbsh0 sh0 sh0_a dvdd avss sg13g2_buf_1
Xbsh1 sh1 sh1_a dvdd avss sg13g2_buf_1
Xbsh2 sh2 sh2_a dvdd avss sg13g2_buf_1
Xbsh3 sh3 sh3_a dvdd avss sg13g2_buf_1
Xbrow0 row0 row0_a dvdd avss sg13g2_buf_1
Xbrow1 row1 row1_a dvdd avss sg13g2_buf_1
Xbrow2 row2 row2_a dvdd avss sg13g2_buf_1
Xbrow3 row3 row3_a dvdd avss sg13g2_buf_1
Xbmode_low mode_low mode_low_a dvdd avss sg13g2_buf_1
Xbmode_mid mode_mid mode_mid_a dvdd avss sg13g2_buf_1
.ends indmux_seq_cosim
