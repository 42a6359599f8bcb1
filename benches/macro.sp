macro: whole macro with the sequencer as kit transistors, from rst_n release into INTEGRATE
.include ../cells/indmux.spice
.include photodiode.spice
* Without a shunt on every node the operating point ends at nan. KLU and a 1 kOhm clock source,
* because the run otherwise stops with "timestep too small" on the clock buffer at some edges.
.options rshunt=1e12 klu

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

* pins through kit buffers
vclock clock_source 0 pulse(0 {vdd_d} 0.5u 2n 2n 0.498u 1u)
rclock clock_source clock_in 1k
xclock clk clock_in dvdd 0 sg13g2_buf_1
vreset reset_in 0 pwl(0 0 2.2u 0 2.202u {vdd_d})
xreset rst_n reset_in dvdd 0 sg13g2_buf_1
vlow low_in 0 0
xlow low low_in dvdd 0 sg13g2_buf_1
xbusy busy_n busy dvdd 0 sg13g2_inv_1

iphoto in0 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out clk rst_n low low low low low low busy dvdd avdd 0 indmux
cload out 0 10p

* expected: OFF until the edge at 2.5 us, WAKE with every shutter off to 10.5 us, INTEGRATE
* from 34.5 us
.control
set num_threads=1
save v(busy) v(dvdd) v(out) v(xdut.xafe.rst0_h) v(xdut.xafe.sh0_h) v(xdut.xafe.sh1_h) v(xdut.xafe.row0_h)

* step capped at 10 ns, because longer steps into a clock edge stop with "timestep too small"
tran 2n 40u 0 10n
rusage time

let half_dvdd = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran busy_fall_s when v(busy)=$&half_dvdd fall=1
foreach at 2u 6u 12u 39u
  meas tran busy_$at find v(busy) at=$at
  meas tran rst0_h_$at find v(xdut.xafe.rst0_h) at=$at
  meas tran sh0_h_$at find v(xdut.xafe.sh0_h) at=$at
  meas tran sh1_h_$at find v(xdut.xafe.sh1_h) at=$at
  meas tran row0_h_$at find v(xdut.xafe.row0_h) at=$at
end
.endc
.end
