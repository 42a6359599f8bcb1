modes: volts per charge of channel 0 at 1 nA in each gain mode, each less its dark run
.include ../cells/indmux_afe.spice
.include photodiode.spice
.options abstol=1e-15

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

vhigh high_in 0 {vdd_d}
vlow low_in 0 0
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
* mode pins, set by alter below
vmlow mlow_in 0 0
vmmid mmid_in 0 0
xmlow mlow mlow_in dvdd 0 sg13g2_buf_1
xmmid mmid mmid_in dvdd 0 sg13g2_buf_1

vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

iphoto in0 0 dc 0
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

.csparam vdd_d={vdd_d}

* each window ends within 700 us in the low-gain mode at every corner; the dark runs span the same time
.control
set num_threads=1
save v(out) v(rst0)
foreach mode 0 1 2
  if $mode = 0
    alter vmlow dc = $&vdd_d
    alter vmmid dc = 0
  end
  if $mode = 1
    alter vmlow dc = 0
    alter vmmid dc = $&vdd_d
  end
  if $mode = 2
    alter vmlow dc = 0
    alter vmmid dc = 0
  end
  alter iphoto dc = 0
  tran 0.5u 720u 0 0.5u
  wrdata out_dark_m{$mode}.txt v(out) v(rst0)
  destroy all
  alter iphoto dc = 1n
  tran 0.5u 720u 0 0.5u
  wrdata out_1n_m{$mode}.txt v(out) v(rst0)
  destroy all
end
.endc
.end
