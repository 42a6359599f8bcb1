wake: whole macro, power-down released after the lit cathode has clamped, out into 10 pF to 1%
.include indmux_cosim.spice
.include photodiode.spice
* gear: trapezoidal stopped at a kit cell with "timestep too small" during the supply ramp.
* reltol 1e-4: at 1e-3 the lit cathode stopped the run at slow_cold as the power-down device
* took it off its junction during the avdd ramp
.options method=gear reltol=1e-4

* supplies ramp from zero, so the operating point is the trivial one and every level
* shifter starts from its power-up keeper rather than from a guessed latch state
vavdd avdd 0 pwl(0 0 1u 0 11u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vdd_d})

* pins; the clock runs from just before the release to the end of wake
vclock clock_in 0 pulse(0 {vdd_d} 0.5u 2n 2n 0.498u 1u)
vclocken clock_enable 0 pwl(0 0 147.25u 0 147.252u {vdd_d} 186.25u {vdd_d} 186.252u 0)
xclock clk clock_in clock_enable dvdd 0 sg13g2_and2_1
vreset reset_in 0 pwl(0 0 20.2u 0 20.202u {vdd_d})
xreset rst_n reset_in dvdd 0 sg13g2_buf_1
vpd pd_in 0 pwl(0 {vdd_d} 150u {vdd_d} 150.002u 0)
xpd pd pd_in dvdd 0 sg13g2_buf_1
vlow low_in 0 0
xlow low low_in dvdd 0 sg13g2_buf_1
xbusy busy_n busy dvdd 0 sg13g2_inv_1

* 10 nA on the selected input, whose cathode the power-down device holds at avss until the release
iphoto in0 0 dc 10n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out clk rst_n pd low low low low low busy dvdd avdd 0 indmux_cosim
cload out 0 10p

.control
set num_threads=1
save v(out) v(busy) v(dvdd) v(pd) v(in0) v(xdut.xafe.xcore.node0) v(xdut.xafe.pd) v(xdut.xafe.rst0_h)
+ v(xdut.xafe.sh0_h) v(xdut.xafe.row0_h) v(xdut.xafe.sh1_h) v(xdut.xafe.rst1_h) v(xdut.xafe.row1_h)
+ v(xdut.xafe.xcore.xch0_source)
tran 0.1u 186u 0 0.2u

* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
meas tran core_source_v find v(xdut.xafe.xcore.xch0_source) at=170u

* shifter levels just before the release
meas tran pd_h_v find v(xdut.xafe.pd) at=149u
meas tran rst0_h_v find v(xdut.xafe.rst0_h) at=149u
meas tran sh0_h_v find v(xdut.xafe.sh0_h) at=149u
meas tran row0_h_v find v(xdut.xafe.row0_h) at=149u
meas tran rst1_h_v find v(xdut.xafe.rst1_h) at=149u
meas tran sh1_h_v find v(xdut.xafe.sh1_h) at=149u
meas tran row1_h_v find v(xdut.xafe.row1_h) at=149u
meas tran cathode_v find v(in0) at=149u
meas tran node_v find v(xdut.xafe.xcore.node0) at=149u

* final level at the end of wake, while reset is still held
let half_dvdd = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran integrate_s when v(busy)=$&half_dvdd fall=1
let final_time = integrate_s - 0.5u
meas tran final_v find v(out) at=$&final_time
let band = abs(v(out) - final_v) - 0.01 * final_v
meas tran last_out_s when band=0 cross=last from=150u to=$&final_time
let settle_us = (last_out_s - 150u) * 1e6
let wake_us = (integrate_s - 150u) * 1e6
print settle_us wake_us

* waveforms for the datasheet
wrdata out_wake.txt v(out) v(xdut.xafe.xcore.node0) v(pd)
.endc
.end
