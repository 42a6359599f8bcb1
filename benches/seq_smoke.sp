indmux_seq smoke test, tt, dvdd 1.2 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/indmux_seq.spice

.option method=gear reltol=1e-4
.temp 25

vdvdd dvdd 0 1.2

* sources, each through a kit buffer
vclk clk_src 0 pulse(0 1.2 2u 1n 1n 499n 1u)
vrst_n rst_n_src 0 pwl(0 0 1.5u 0 1.501u 1.2)
vpd pd_src 0 pwl(0 1.2 3.2u 1.2 3.201u 0)
vlow low_src 0 0

xbuf_clk clk clk_src dvdd 0 sg13g2_buf_1
xbuf_rst_n rst_n rst_n_src dvdd 0 sg13g2_buf_1
xbuf_pd pd pd_src dvdd 0 sg13g2_buf_1
xbuf_sel0 sel0 low_src dvdd 0 sg13g2_buf_1
xbuf_sel1 sel1 low_src dvdd 0 sg13g2_buf_1
xbuf_start start low_src dvdd 0 sg13g2_buf_1
xbuf_gain0 gain0 low_src dvdd 0 sg13g2_buf_1
xbuf_gain1 gain1 low_src dvdd 0 sg13g2_buf_1

xseq clk rst_n pd sel0 sel1 start gain0 gain1 busy bias_pd rst0 rst1 rst2 rst3 sh0 sh1 sh2 sh3
+ row0 row1 row2 row3 mode_low mode_mid dvdd 0 indmux_seq

* expected levels (1 = dvdd)
*   time  state      bias_pd rst0 sh0 sh1 row0 busy
*   3u    OFF        1       1    0   0   1    1
*   8u    WAKE       0       1    0   0   1    1
*   20u   WAKE       0       1    1   1   1    1
*   40u   INTEGRATE  0       0    1   1   1    0
.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

* cap the step at 10 ns, because long steps into a clock edge stall on the buffer nodes
* ("timestep too small" on xbuf_clk)
tran 2n 42u 0 10n
rusage time totalcputime tranpoints traniter

foreach at 3u 8u 20u 40u
  meas tran bias_pd_$at find v(bias_pd) at=$at
  meas tran rst0_$at find v(rst0) at=$at
  meas tran sh0_$at find v(sh0) at=$at
  meas tran sh1_$at find v(sh1) at=$at
  meas tran row0_$at find v(row0) at=$at
  meas tran busy_$at find v(busy) at=$at
end
.endc

.end
