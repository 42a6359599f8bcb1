indmux_ls level shifter: delay, edges, static current and power-up

.include ../cells/indmux_ls.spice

* supplies, avdd first
* the driver has its own dvdd source so its leakage stays out of the static figures
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1.5u 0 2u {vdd_d})
vdrive dvdd_drive 0 pwl(0 0 1.5u 0 2u {vdd_d})
vavss avss 0 0

* stimulus through a kit buffer
vstim stim 0 pwl(0 0 4u 0 4.001u {vdd_d} 7u {vdd_d} 7.001u 0)
xdrive in stim dvdd_drive avss sg13g2_buf_1

xdut in out out_n dvdd avdd avss indmux_ls
cout out 0 200f
coutn out_n 0 200f

.save v(in) v(out) v(out_n) v(avdd) v(dvdd) i(vavdd) i(vdvdd)

.control
set num_threads=1
tran 0.5n 10u 0 5n

meas tran supply_a find v(avdd) at=9.9u
meas tran supply_d find v(dvdd) at=9.9u
let mid_a = supply_a/2
let mid_d = supply_d/2
let low_a = 0.1*supply_a
let high_a = 0.9*supply_a

* power-up, in low
* the early figures are taken with avdd up and dvdd still off
meas tran powerup_early_v find v(out) at=1.4u
meas tran powerup_early_n_v find v(out_n) at=1.4u
meas tran avdd_early avg i(vavdd) from=1.2u to=1.45u
let powerup_avdd_ua = -avdd_early*1e6
meas tran powerup_out_v find v(out) at=3.9u
let powerup_low = powerup_out_v lt 0.05*supply_a

* delays
meas tran delay_rise trig v(in) val=$&mid_d td=3u rise=1 targ v(out) val=$&mid_a td=3u rise=1
meas tran delay_fall trig v(in) val=$&mid_d td=3u fall=1 targ v(out) val=$&mid_a td=3u fall=1
meas tran delay_n_fall trig v(in) val=$&mid_d td=3u rise=1 targ v(out_n) val=$&mid_a td=3u fall=1
meas tran delay_n_rise trig v(in) val=$&mid_d td=3u fall=1 targ v(out_n) val=$&mid_a td=3u rise=1

* edges, 10 to 90 percent
meas tran edge_rise trig v(out) val=$&low_a td=3u rise=1 targ v(out) val=$&high_a td=3u rise=1
meas tran edge_fall trig v(out) val=$&high_a td=3u fall=1 targ v(out) val=$&low_a td=3u fall=1
meas tran edge_n_rise trig v(out_n) val=$&low_a td=3u rise=1 targ v(out_n) val=$&high_a td=3u rise=1
meas tran edge_n_fall trig v(out_n) val=$&high_a td=3u fall=1 targ v(out_n) val=$&low_a td=3u fall=1

* static current, a quiet microsecond in each state
meas tran avdd_high avg i(vavdd) from=5.5u to=6.5u
meas tran dvdd_high avg i(vdvdd) from=5.5u to=6.5u
meas tran avdd_low avg i(vavdd) from=8.5u to=9.5u
meas tran dvdd_low avg i(vdvdd) from=8.5u to=9.5u

* rails reached in both states
meas tran out_top max v(out) from=5u to=7u
meas tran out_bottom min v(out) from=8u to=10u
meas tran out_n_top max v(out_n) from=8u to=10u
meas tran out_n_bottom min v(out_n) from=5u to=7u
let flips = (out_top gt 0.95*supply_a) * (out_bottom lt 0.05*supply_a) * (out_n_top gt 0.95*supply_a) * (out_n_bottom lt 0.05*supply_a)

let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let delay_n_rise_ns = delay_n_rise*1e9
let delay_n_fall_ns = delay_n_fall*1e9
let edge_rise_ns = edge_rise*1e9
let edge_fall_ns = edge_fall*1e9
let edge_n_rise_ns = edge_n_rise*1e9
let edge_n_fall_ns = edge_n_fall*1e9
let static_high_avdd_na = -avdd_high*1e9
let static_high_dvdd_na = -dvdd_high*1e9
let static_low_avdd_na = -avdd_low*1e9
let static_low_dvdd_na = -dvdd_low*1e9
let static_high_na = static_high_avdd_na + static_high_dvdd_na
let static_low_na = static_low_avdd_na + static_low_dvdd_na
print delay_rise_ns delay_fall_ns delay_n_rise_ns delay_n_fall_ns
print edge_rise_ns edge_fall_ns edge_n_rise_ns edge_n_fall_ns
print static_high_na static_low_na static_high_avdd_na static_high_dvdd_na static_low_avdd_na static_low_dvdd_na
print flips powerup_low powerup_early_v powerup_early_n_v powerup_avdd_ua
.endc
.end
