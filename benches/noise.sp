noise: circuit noise of a slope read over the integration window, at OUT and referred to the node and the photocurrent
.include ../cells/indmux_afe.spice
.include photodiode.spice

* an estimate from .noise: ngspice has no periodic noise analysis, so the channel is frozen in
* integration (reset open, shutter closed, channel 0 selected) and read at that operating point.
* the bench photodiode is silent, so the photocurrent's shot noise is not included.
* KLU breaks .noise, so this deck solves with Sparse.
.options sparse

* band of a slope over windows of 200 us to 3 ms
* a slope fitted over a window T passes noise mainly between about 1/(2T) and 1/T. slower noise
* moves both ends of the window alike, and faster noise averages out along it.
.param window_short=200u window_long=3m
.csparam band_low={0.5 / window_long}
.csparam band_high={1 / window_short}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

* digital controls through kit buffers
vhigh high_in 0 {vdd_d}
vlow low_in 0 0
vrst rst_in 0 {vdd_d}
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
* gain mode, 0 low, 1 the default, 2 high (signoff sim --at mode=0)
.param mode = 1
vmlow mlow_in 0 {mode == 0 ? vdd_d : 0}
vmmid mmid_in 0 {mode == 1 ? vdd_d : 0}
xmlow mlow mlow_in dvdd 0 sg13g2_buf_1
xmmid mmid mmid_in dvdd 0 sg13g2_buf_1
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

* node held at its auto-zeroed level through 1 GH, a short at DC and a resonance near 1.4 Hz
* with the node, so the node's capacitance sets its impedance across the band. a resistor large
* enough for that leaves the open-reset operating point to a transient op at slow_cold.
* rforce leaves the node free while reset finds its level.
vforce force 0 dc 0
rforce force hold 1e13 noisy=0
lhold hold in0 1G
iprobe 0 in0 dc 0 ac 1
xpd0 in0 0 photodiode
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

* poly resistor check
xrpoly poly 0 0 rhigh w=0.5u l=52u
ipoly 0 poly dc 0 ac 1
rideal ideal 0 100k
iideal 0 ideal dc 0 ac 1

.control
set num_threads=1

* auto-zeroed level
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
let level = v(xdut.xcore.node0)
set zeroed = "$&level"

* reset open and node held
alter vrst dc = 0
alter vforce dc = $zeroed
alter rforce = 1

* noise at OUT
* the last argument keeps each device's share, written for the bench's breakdown
noise v(out) iprobe dec 50 $&band_low $&band_high 1
print all > noise_totals.txt
let total = onoise_total * 1e3
set out_noise_mv = "$&total"
setplot previous
set spectra = $curplot

* gain and total capacitance of the node
* iprobe's current into in0 charges the node, the photodiode and every parasitic that the
* photocurrent charges, so C = 1 / (2 pi f |v(node)|) is the capacitance that integrates it
ac dec 50 $&band_low $&band_high
set small_signal = $curplot
let gain = mag(v(out) / v(xdut.xcore.node0))
let farads = 1 / (2 * pi * real(frequency) * mag(v(xdut.xcore.node0)))
let middle = floor(length(gain) / 2)
let gain_mid = gain[middle]
let farads_mid = farads[middle]
let ohms = mag(v(poly)[0])
set poly_ohm = "$&ohms"

* referred to the node and its charge
setplot $spectra
let node_density = onoise_spectrum / {$small_signal}.gain
let node_power = integ(node_density * node_density)
let node_v = sqrt(node_power[length(node_power) - 1])
let farads = {$small_signal}.farads_mid
let electrons = node_v * farads / 1.602177e-19

* referred to 100 pA, over the time that 100 pA takes to move OUT by 0.7 V
let window_s = 0.7 * farads / ({$small_signal}.gain_mid * 100p)
let amperes = electrons * 1.602177e-19 / window_s

* the kit rhigh must make the thermal noise of an ideal resistor of its value
alter rideal = $poly_ohm
noise v(poly) ipoly dec 1 1k 10k
let poly = onoise_total
set poly_noise = "$&poly"
noise v(ideal) iideal dec 1 1k 10k
let poly_noise_ratio = $poly_noise / onoise_total

let gain_db = db({$small_signal}.gain_mid)
let node_pf = {$small_signal}.farads_mid * 1e12
let out_noise_mv = $out_noise_mv
let node_noise_uv = {$spectra}.node_v * 1e6
let node_noise_e = {$spectra}.electrons
let window_100p_ms = {$spectra}.window_s * 1e3
let noise_100p_pa = {$spectra}.amperes * 1e12
print gain_db node_pf out_noise_mv node_noise_uv node_noise_e window_100p_ms noise_100p_pa poly_noise_ratio
if poly_noise_ratio < 0.9 | poly_noise_ratio > 1.1
  echo "noise: the kit rhigh gives $&poly_noise_ratio of the thermal noise of its resistance"
  quit 1
end
.endc
.end
