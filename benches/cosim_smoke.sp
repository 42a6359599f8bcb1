indmux_seq_cosim smoke test, tt, dvdd 1.2 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include indmux_seq_cosim.spice

.param vdd_d=1.2
.temp 25

vdvdd dvdd 0 {vdd_d}

* sources, each through a kit buffer
vclk clk_src 0 pulse(0 {vdd_d} 0.5u 2n 2n 0.498u 1u)
vrst_n rst_n_src 0 pwl(0 0 2.2u 0 2.202u {vdd_d})
vpd pd_src 0 pwl(0 {vdd_d} 4.2u {vdd_d} 4.202u 0)
vstart start_src 0 pwl(0 0 45u 0 45.002u {vdd_d} 46u {vdd_d} 46.002u 0)
vlow low_src 0 0

xbuf_clk clk clk_src dvdd 0 sg13g2_buf_1
xbuf_rst_n rst_n rst_n_src dvdd 0 sg13g2_buf_1
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_1
xbuf_sel0 sel0 low_src dvdd 0 sg13g2_buf_1
xbuf_sel1 sel1 low_src dvdd 0 sg13g2_buf_1
xbuf_start start start_src dvdd 0 sg13g2_buf_1
xbuf_gain0 gain0 low_src dvdd 0 sg13g2_buf_1
xbuf_gain1 gain1 low_src dvdd 0 sg13g2_buf_1

xseq clk rst_n pd sel0 sel1 start gain0 gain1 busy bias_pd rst0 rst1 rst2 rst3 sh0 sh1 sh2 sh3
+ row0 row1 row2 row3 mode_low mode_mid dvdd 0 indmux_seq_cosim

* expected levels (1 = dvdd), clock edges at 0.5 us + n us; start reaches the state
* register through its synchroniser at the edge at 47.5 us
*   time  state      bias_pd rst0 sh0 sh1 row0 busy
*   3u    OFF        1       1    0   0   1    1
*   8u    WAKE       0       1    0   0   1    1
*   20u   WAKE       0       1    1   1   1    1
*   40u   INTEGRATE  0       0    1   1   1    0
*   47u   INTEGRATE  0       0    1   1   1    0
*   48u   RESET      0       1    0   1   1    1
*   55u   RESET      0       1    1   1   1    1
*   70u   INTEGRATE  0       0    1   1   1    0
.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 0.1u 80u 0 1u
rusage time totalcputime tranpoints traniter

foreach at 3u 8u 20u 40u 47u 48u 55u 70u
  meas tran bias_pd_$at find v(bias_pd) at=$at
  meas tran rst0_$at find v(rst0) at=$at
  meas tran sh0_$at find v(sh0) at=$at
  meas tran sh1_$at find v(sh1) at=$at
  meas tran row0_$at find v(row0) at=$at
  meas tran busy_$at find v(busy) at=$at
end
.endc

.end
