"""Channel model: parameters fitted to the transistors at one corner, then the model against them."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .modes import net_slope
from .recovery import WINDOW
from .traces import TraceError, read

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODEL = ROOT / "build/model/indmux_channel.osdi"
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# set, not fitted: the switch edges and the output drive only shape transients shorter than 1 us
FIXED = {"v_width": 0.05, "g_out": 1e-3, "g_floor": 1e-6, "v_soft": 0.025, "g_leak": 1e-12}

PHOTOCURRENT = 1e-9
RELEASE = 20e-6
SWEEP_DEPTH = 0.15
SWEEP_STEP = 0.25e-3
# the gain is the slope of a quadratic within this much of v_az, or within GAIN_SWING of OUT
# where the gain is high enough that OUT would bend within GAIN_SPAN
GAIN_SPAN = 3e-3
GAIN_SWING = 0.08
# the cubic of the gain along the depth is fitted up to the window's top and this much beyond it
DEPTH_MARGIN = 0.1


class ModelError(RuntimeError):
    """A simulation that failed, or a result that cannot be fitted."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: the model bench runs under signoff")
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set, so the kit cannot be found")
    mode = os.environ.get("SIGNOFF_MODE", "1")
    try:
        mode = int(float(mode))
    except ValueError:
        raise ModelError(f"SIGNOFF_MODE {mode!r} is not a gain mode") from None
    if mode not in (0, 1, 2):
        raise ModelError(f"SIGNOFF_MODE {mode} is not a gain mode (0, 1 or 2)")
    return {name: os.environ[name] for name in names} | {"PDK_ROOT": os.environ["PDK_ROOT"], "mode": mode}


def afe_text():
    """The front end without its includes, since the run's netlist already holds its blocks."""
    lines = (ROOT / "cells/indmux_afe.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def mode_sources(env):
    """The gain-mode pins of the front end for the run's mode (0 low, 1 the default, 2 high)."""
    mode = env["mode"]
    return (f"vmlow mlow_in 0 {{vdd_d * {int(mode == 0)}}}\nvmmid mmid_in 0 {{vdd_d * {int(mode == 1)}}}\n"
            "xmlow mlow mlow_in dvdd 0 sg13g2_buf_1\nxmmid mmid mmid_in dvdd 0 sg13g2_buf_1")


def transistor_circuit(env, in0_lines, reset_source):
    kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2"
    return f"""
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {ROOT}/benches/photodiode.spice
{afe_text()}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd_d}}
vhigh high_in 0 {{vdd_d}}
vlow low_in 0 0
{reset_source}
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

{in0_lines}
* deselected inputs lit and held at their clamp, as in the gain bench
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

{mode_sources(env)}
xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p
"""


def run(folder, name, deck):
    """Run one deck on one thread in folder; a failed run raises."""
    folder = Path(folder)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / library}" for library in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if done.returncode != 0 or failed:
        raise ModelError(f"ngspice run {name} failed in {folder}: {(failed or text.splitlines()[-3:])[:3]}")
    return text


def printed(text, names):
    """{name: value} of ngspice's 'name = value' lines; each name must appear."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split(",")[0])
            except ValueError:
                raise ModelError(f"unreadable value in: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    return found


# transistor runs

def operating_point(env, folder):
    circuit = transistor_circuit(env, "iinject 0 in0 dc 0 ac 1", "vrst rst_in 0 {vdd_d}")
    deck = f"""model fit: auto-zeroed point and reset conductance of channel 0
{circuit}
.control
op
let v_az = v(xdut.xcore.node0)
let out_az = v(out)
let drain_az = v(drain)
let v_floor = v(xdut.xcore.node1)
print v_az out_az drain_az v_floor
ac lin 1 1 1
let z_reset = real(v(xdut.xcore.node0))
print z_reset
.endc
.end
"""
    return printed(run(folder, "fit_op", deck), ["v_az", "out_az", "drain_az", "v_floor", "z_reset"])


def small_signal(env, folder, v_az):
    in0 = f"vforce force 0 dc {v_az:.9g} ac 1\nrforce force in0 1\nrhold drain hold 1e15\nchold hold 0 1"
    circuit = transistor_circuit(env, in0, "vrst rst_in 0 0")
    low, high = v_az - SWEEP_DEPTH, v_az + 5e-3
    deck = f"""model fit: gains, node capacitance and output limit of channel 0, reset open
{circuit}
.control
op
ac lin 1 10 10
let gain = mag(v(out))
let gain_drain = mag(v(drain))
print gain gain_drain
ac lin 1 100 100
let c_open = abs(imag(i(vforce))) / (2 * pi * 100)
print c_open
alter rhold = 1m
ac lin 1 100 100
let c_held = abs(imag(i(vforce))) / (2 * pi * 100)
print c_held
alter rhold = 1e15
dc vforce {low:.9g} {high:.9g} {SWEEP_STEP:.9g}
wrdata sweep.txt v(xdut.xcore.node0) v(out)
.endc
.end
"""
    return printed(run(folder, "fit_ac", deck), ["gain", "gain_drain", "c_open", "c_held"])


def transistor_transient(env, folder):
    reset = f"vrst rst_in 0 pwl(0 {{vdd_d}} {RELEASE:.6g} {{vdd_d}} {RELEASE + 2e-9:.9g} 0)"
    traces = {}
    for name, current in (("1n", PHOTOCURRENT), ("dark", 0.0)):
        in0 = f"iphoto in0 0 dc {current:.6g}\nxpd0 in0 0 photodiode"
        circuit = transistor_circuit(env, in0, reset)
        deck = f"""model check: transistors integrating {name} on channel 0
{circuit}
.options abstol=1e-15
.control
save v(out) v(rst0)
tran 0.5u 720u 0 0.5u
wrdata transistors_{name}.txt v(out) v(rst0)
.endc
.end
"""
        run(folder, f"transistors_{name}", deck)
        traces[name] = read(Path(folder) / f"transistors_{name}.txt", 2)
    return dark_subtracted(traces["1n"], traces["dark"])


def dark_subtracted(lit, dark):
    """Volts per nC at 1 nA, the dark run's rise between the window's two times taken off (bench modes)."""
    return net_slope(lit, dark) / PHOTOCURRENT * 1e-9


# fit

def limited(rise_linear, headroom, sharpness):
    """The model's rise of OUT above its auto-zeroed level, bent into the headroom."""
    rise_linear = np.asarray(rise_linear, float)
    return rise_linear / (1 + np.abs(rise_linear / headroom) ** sharpness) ** (1 / sharpness)


def unlimited(rise, headroom, sharpness):
    """The inverse of limited, for a rise below the headroom."""
    rise = np.asarray(rise, float)
    return rise / (1 - np.abs(rise / headroom) ** sharpness) ** (1 / sharpness)


def expanded(depth, gain, gain_rise, gain_rise2, depth_low, depth_high):
    """The model's rise before its bend: the cubic in the depth below v_az, held between depth_low and
    depth_high and continued straight beyond them, as model/indmux_channel.va writes it."""
    depth = np.asarray(depth, float)
    held = np.clip(depth, depth_low, depth_high)
    slope = gain * (1 + 2 * gain_rise * held + 3 * gain_rise2 * held ** 2)
    return gain * (held + gain_rise * held ** 2 + gain_rise2 * held ** 3) + slope * (depth - held)


def fit_static(node, out, v_az):
    """{out_az, gain, gain_rise, gain_rise2, depth_low, depth_high, out_max, sharpness} from the swept node
    and OUT, reset open. The gain and out_az come from a quadratic within GAIN_SPAN of v_az (or GAIN_SWING of OUT), the cubic's
    terms from the depths that the recovery window and DEPTH_MARGIN span, and the bend from the whole
    sweep. The cubic is fitted twice, the second time to the rise with the first bend taken out."""
    node, out = np.asarray(node, float), np.asarray(out, float)
    step = node - v_az
    span = GAIN_SPAN
    for _ in range(2):
        near = np.abs(step) <= span
        if near.sum() < 5:
            raise ModelError("the sweep has too few points near the auto-zeroed level")
        curve = np.polyfit(step[near], out[near], 2)
        gain, out_az = -curve[1], curve[2]
        if not gain > 0:
            break
        span = min(GAIN_SPAN, max(GAIN_SWING / gain, 2.5 * SWEEP_STEP))
    if not gain > 1:
        raise ModelError(f"fitted gain {gain:.4g} is not an amplifier's")
    top = float(out.max())
    if top - out_az < 0.5:
        raise ModelError(f"OUT rises only {top - out_az:.3g} V over the sweep, so no limit is seen")
    depth, rise = -step, out - out_az
    depth_low, depth_high = float(min(depth.min(), 0.0)), (WINDOW[1] + DEPTH_MARGIN) / gain
    span = depth <= depth_high
    if span.sum() < 10 or depth[span].max() < depth_high - 4 * SWEEP_STEP:
        raise ModelError(f"the sweep does not reach {depth_high * 1e3:.3g} mV below the auto-zeroed level")

    def cubic(target):
        # least squares of (rise - gain depth) on gain (depth^2, depth^3)
        basis = np.column_stack([gain * depth[span] ** 2, gain * depth[span] ** 3])
        terms, *_ = np.linalg.lstsq(basis, target[span] - gain * depth[span], rcond=None)
        return float(terms[0]), float(terms[1])

    def bend(terms):
        rise_linear, best = expanded(depth, gain, *terms, depth_low, depth_high), None
        for out_max in np.linspace(top - 0.05, top + 1.0, 106):
            for sharpness in np.geomspace(1.0, 40.0, 120):
                error = float(np.sum((limited(rise_linear, out_max - out_az, sharpness) - rise) ** 2))
                if best is None or error < best[0]:
                    best = (error, out_max, sharpness)
        return best[1], best[2]

    terms = cubic(rise)
    out_max, sharpness = bend(terms)
    headroom = out_max - out_az
    if np.abs(rise[span]).max() >= headroom:
        raise ModelError(f"OUT reaches its fitted limit {out_max:.4g} V within the window")
    terms = cubic(np.where(span, unlimited(np.where(span, rise, 0.0), headroom, sharpness), rise))
    out_max, sharpness = bend(terms)
    return {"out_az": out_az, "gain": gain, "gain_rise": terms[0], "gain_rise2": terms[1],
            "depth_low": depth_low, "depth_high": depth_high, "out_max": out_max, "sharpness": sharpness}


def fit(op, ac, sweep_file, vdd):
    time, (node, out) = read(sweep_file, 2)
    static = fit_static(node, out, op["v_az"])
    c_gd = (ac["c_open"] - ac["c_held"]) / ac["gain_drain"]
    if c_gd < 0:
        raise ModelError(f"holding drain raised the node capacitance ({ac['c_held']:.4g} F against {ac['c_open']:.4g} F)")
    if not op["z_reset"] > 0:
        raise ModelError(f"reset impedance {op['z_reset']:.4g} Ohm is not positive")
    return {"v_az": op["v_az"]} | static | {
        "gain_drain": ac["gain_drain"], "c_node": ac["c_held"] - c_gd, "c_gd": c_gd,
        "g_reset": 1 / op["z_reset"], "v_on": vdd / 2, "v_floor": op["v_floor"],
    } | FIXED


def card(parameters, name="channel"):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} indmux_channel {values}"


# model runs

def model_deck(parameters, title, body, control, temp):
    return f"""{title}
.include {ROOT}/benches/photodiode.spice
.temp {temp}
{card(parameters)}
vrow row 0 {parameters['v_on'] * 2:.6g}
nchannel node rst row out 0 channel
cload out 0 10p
{body}
.control
pre_osdi {OSDI_MODEL}
{control}
.endc
.end
"""


def model_gain_db(parameters, folder, temp):
    body = f"vrst rst 0 0\nvforce force 0 dc {parameters['v_az']:.9g} ac 1\nrforce force node 1"
    control = "op\nac lin 1 10 10\nlet model_gain_db = vdb(out)\nprint model_gain_db"
    deck = model_deck(parameters, "model check: gain from the node to out", body, control, temp)
    return printed(run(folder, "model_gain", deck), ["model_gain_db"])["model_gain_db"]


def model_volts_per_nc(parameters, folder, temp):
    vdd = 2 * parameters["v_on"]
    traces = {}
    for name, current in (("1n", PHOTOCURRENT), ("dark", 0.0)):
        body = (f"vrst rst 0 pwl(0 {vdd:.6g} {RELEASE:.6g} {vdd:.6g} {RELEASE + 2e-9:.9g} 0)\n"
                f"iphoto node 0 dc {current:.6g}\nxpd0 node 0 photodiode")
        control = f"tran 0.5u 720u 0 0.5u\nwrdata model_{name}.txt v(out) v(rst)"
        deck = model_deck(parameters, f"model check: the model integrating {name}", body, control, temp)
        run(folder, f"model_{name}", deck)
        traces[name] = read(Path(folder) / f"model_{name}.txt", 2)
    return dark_subtracted(traces["1n"], traces["dark"])


def report(parameters, transistor_db, model_db, transistor_vpc, model_vpc):
    c_miller = parameters["c_gd"] * (1 + parameters["gain_drain"])
    lines = [
        ("gain_error_db", abs(model_db - transistor_db), ".4f"),
        ("gain_db_model", model_db, ".4f"),
        ("gain_db_transistors", transistor_db, ".4f"),
        ("volts_per_nc_model", model_vpc, ".5g"),
        ("volts_per_nc_transistors", transistor_vpc, ".5g"),
        ("volts_per_nc_error_pct", 100 * abs(model_vpc / transistor_vpc - 1), ".3g"),
        ("v_az_v", parameters["v_az"], ".5g"),
        ("out_az_v", parameters["out_az"], ".5g"),
        ("gain", parameters["gain"], ".5g"),
        ("gain_rise_per_v", parameters["gain_rise"], ".5g"),
        ("gain_rise2_per_v2", parameters["gain_rise2"], ".5g"),
        ("gain_drain", parameters["gain_drain"], ".5g"),
        ("c_node_pf", parameters["c_node"] * 1e12, ".5g"),
        ("c_gd_ff", parameters["c_gd"] * 1e15, ".5g"),
        ("c_miller_pf", c_miller * 1e12, ".5g"),
        ("c_total_pf", (parameters["c_node"] + c_miller) * 1e12, ".5g"),
        ("out_max_v", parameters["out_max"], ".5g"),
        ("sharpness", parameters["sharpness"], ".4g"),
        ("g_reset_us", parameters["g_reset"] * 1e6, ".5g"),
        ("v_floor_v", parameters["v_floor"], ".4g"),
    ]
    return "\n".join(f"{name} = {value:{form}}" for name, value, form in lines)


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        if not OSDI_MODEL.is_file():
            raise ModelError(f"{OSDI_MODEL} is missing: build it with make model")
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        op = operating_point(env, folder)
        ac = small_signal(env, folder, op["v_az"])
        parameters = fit(op, ac, folder / "sweep.txt", vdd)
        (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
        (folder / "model.cards").write_text(card(parameters) + "\n")
        transistor_db = 20 * math.log10(ac["gain"])
        model_db = model_gain_db(parameters, folder, temp)
        transistor_vpc = transistor_transient(env, folder)
        model_vpc = model_volts_per_nc(parameters, folder, temp)
    except (ModelError, TraceError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(report(parameters, transistor_db, model_db, transistor_vpc, model_vpc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
