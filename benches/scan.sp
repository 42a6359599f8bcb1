scan: whole macro, four channels selected in turn at four photocurrents
.include indmux_cosim.spice
.include photodiode.spice
* trapezoidal, which takes half the time points of gear here
.options method=trap reltol=1e-3

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

* clock runs throughout, integration included, as a host runs it
vclock clock_in 0 pulse(0 {vdd_d} 0.5u 2n 2n 0.498u 1u)
xclock clk clock_in dvdd 0 sg13g2_buf_1
vreset reset_in 0 pwl(0 0 2.2u 0 2.202u {vdd_d})
xreset rst_n reset_in dvdd 0 sg13g2_buf_1
* pd held three clocks past rst_n, so that the gain pins have passed their synchroniser when
* WAKE loads the mode, as the datasheet's pin timing asks
vpd pd_in 0 pwl(0 {vdd_d} 5.2u {vdd_d} 5.202u 0)
xpd pd pd_in dvdd 0 sg13g2_buf_1
vsel0 sel0_in 0 pwl(0 0 96.2u 0 96.202u {vdd_d} 226.2u {vdd_d} 226.202u 0 466.2u 0 466.202u {vdd_d})
vsel1 sel1_in 0 pwl(0 0 226.2u 0 226.202u {vdd_d})
xsel0 sel0 sel0_in dvdd 0 sg13g2_buf_1
xsel1 sel1 sel1_in dvdd 0 sg13g2_buf_1
vlow low_in 0 0
xlow low low_in dvdd 0 sg13g2_buf_1
* gain mode, 0 low, 1 the default, 2 high (signoff sim --at mode=0), as the gain pins code it,
* with the currents scaled so that each window keeps its length
.param mode = 1
.param scale = {mode == 0 ? 2 : mode == 2 ? 0.5 : 1}
vgain0 gain0_in 0 {mode == 0 ? vdd_d : 0}
vgain1 gain1_in 0 {mode == 2 ? vdd_d : 0}
xgain0 gain0 gain0_in dvdd 0 sg13g2_buf_1
xgain1 gain1 gain1_in dvdd 0 sg13g2_buf_1
xbusy busy_n busy dvdd 0 sg13g2_inv_1

iphoto0 in0 0 dc {10n * scale}
iphoto1 in1 0 dc {5n * scale}
iphoto2 in2 0 dc {2.5n * scale}
iphoto3 in3 0 dc {7.5n * scale}
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out clk rst_n pd sel0 sel1 low gain0 gain1 busy dvdd avdd 0 indmux_cosim
cload out 0 10p

.control
set num_threads=1
save v(out) v(busy) v(xdut.xafe.xcore.xch0_source)
tran 0.1u 570u 0 0.5u
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
meas tran core_source_v find v(xdut.xafe.xcore.xch0_source) at=100u
wrdata out_scan.txt v(out) v(busy)
.endc
.end
