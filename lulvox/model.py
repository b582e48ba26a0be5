# ----------------------------------------------------------------------------
# model.py    Loop model parameters, runs, SNDR and agreement
# ----------------------------------------------------------------------------
"""The model bench characterises the extracted core at the corner that signoff
gives it, writes the parameters of the real-number loop model into its run
folder, runs the model in Icarus and prints the SNDR. The agreement bench
characterises the core the same way, runs the core with its next stage on
transistors and the model from the same reset, and compares both densities.
Run as ``python3 -m lulvox.model bench`` or ``agreement``; ``spectrum`` and
``sweep`` make the long records of the datasheet."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lulvox.blocks import crossings, read_sweep
from lulvox.measure import (CLOCK_EDGE_S, FULL_SCALE, PERIOD_S, MeasureError, read_table,
                            rising_bits, sample_bits)

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL   = ROOT / "model"

# ---------------------------------------------------------------- record and measurement
CLOCKS       = 131072
TONE_BIN     = 13           # 991.8 Hz, a prime count of cycles in the record
BAND_HZ      = 10e3
LEVEL_DBFS   = -6.0
DC_BINS      = 2            # bins 0 and 1 hold the Hann window's DC lobe
TONE_LOBE    = 1            # a coherent tone fills its bin and one each side
NOISE_LOW_HZ = 100.0        # lower end of the integrated noise

# ---------------------------------------------------------------- application and bench values
SOURCE_OHM   = 1e3          # the density bench's source resistance
COUPLING_F   = 10e-9        # input corner of 100 Hz with Rb parallel to Rin

# Speech levels of the noise floor, the supply cell and the silence run
FLOOR_LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0)
CELL_OHM     = 10.0         # one zinc-air cell feeding all three supplies
SILENCE_TAUS = 5            # coupling time constants in the silence window
SILENCE_SKIP = 4000         # clocks before the silence window
FILTER_S     = 1e-3         # core supply filter of the application circuit, 47 ohm and 22 uF
FORCE_OHM    = 1e3          # the characterisation decks' OUT forcing resistor
CHECK_AMPS   = 1e-6         # current through the lone rppd unit of model_ac.sp
BOLTZMANN    = 1.380649e-23

# Window of the agreement, as in the density bench
WINDOW_FIRST = 32
WINDOW_COUNT = 256

NAMES = ("vdd", "vmid", "r_vmid", "period", "rs", "cc", "rb", "rin", "vt", "gm", "gain", "rz",
         "c_int", "c_x", "c_out", "dac_high_v", "dac_high_r", "dac_low_v", "dac_low_r",
         "dac_rise_s", "dac_fall_s", "bias_v", "bias_r", "vth", "cmp_trip", "cmp_gain", "cmp_low", "cmp_high",
         "cmp_tau_s", "cmp_delay_s", "noise_v", "seed")

# Inner nets of the core as the extracted netlist names them, and as the schematic does
NODES = {
    "node_x":    ("xint_x", "xint.x"),
    "node_zero": ("xint_xnet_zero", "xint.xnet.zero"),
    "node_dac":  ("dac", "dac"),
    "node_bal":  ("bal", "bal"),
    "node_d":    ("xcmp_d", "xcmp.d"),
    "node_s1":   ("xcmp_s1", "xcmp.s1"),
}


class ModelError(MeasureError):
    """The characterisation or the model run cannot give the figure."""


# ---------------------------------------------------------------- parameter files
def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"{name:<12} {parameters[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """One "name value" line each, every name of NAMES exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a number")
        name, text = words
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {text} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        parameters[name] = value
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return parameters


# ---------------------------------------------------------------- SNDR
def sndr_db(bits, tone_bin=TONE_BIN, band_hz=BAND_HZ, period=PERIOD_S):
    """In-band SNDR of a coherent record, Hann window, DC and the tone's lobe
    left out of the noise."""
    samples = np.asarray(bits, dtype=float)
    count = len(samples)
    band_bin = int(band_hz * count * period)
    if count < 1024 or band_bin <= tone_bin + TONE_LOBE:
        raise ModelError(f"a record of {count} samples does not hold the band and the tone")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the record holds a sample that is not finite")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    tone = slice(tone_bin - TONE_LOBE, tone_bin + TONE_LOBE + 1)
    signal = float(power[tone].sum())
    band = power[DC_BINS:band_bin + 1].sum()
    noise = float(band - signal)
    if not signal > 0 or not noise > 0:
        raise ModelError("no tone or no noise in the band")
    return 10 * math.log10(signal / noise)


def bits_to_levels(bits):
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("the bitstream holds a value other than 0 and 1")
    return 2.0 * bits - 1.0


# ---------------------------------------------------------------- density with the integrator state
def step_design(bits):
    """Columns of the fit of OUT's change over each clock: a constant, Q and
    the change of Q."""
    bits = np.asarray(bits)
    level = bits[1:].astype(float)
    return np.column_stack([np.ones_like(level), level, level - bits[:-1]])


def measured_step(bits, out):
    """OUT change per count of a window. bits[k] is Q after rising edge k
    and out[k] OUT at edge k, one more than the bits. OUT at an edge also
    holds a feedthrough of the DAC level of the clock before it, so the
    change over clock k is fitted as b + step Q[k] + f (Q[k] - Q[k-1]) by
    least squares, and step is returned. Strictly alternating bits cannot
    tell step from f and fail."""
    bits, out = np.asarray(bits), np.asarray(out, dtype=float)
    if len(out) != len(bits) + 1 or len(bits) < 8 or not np.all(np.isfinite(out)):
        raise ModelError("a window needs OUT at every edge and one more")
    change = np.diff(out)[1:]
    design = step_design(bits)
    if np.linalg.matrix_rank(design) < 3:
        raise ModelError("the window's bits cannot tell the step from the feedthrough")
    (_, step, _), *_ = np.linalg.lstsq(design, change, rcond=None)
    if not step > 0:
        raise ModelError(f"OUT does not rise with a one ({step * 1e3:.3g} mV a count)")
    return float(step)


def window_step(bits, out, parameters):
    """The measured step of a window, or, where its bits strictly alternate
    and cannot tell the step from the feedthrough, the step of the DAC's two
    currents at the trip point over C. An alternating window of an even
    count ends where it starts, so the state correction hardly uses it.
    Returns the step and whether it was measured."""
    if np.linalg.matrix_rank(step_design(bits)) == 3:
        return measured_step(bits, out), True
    vt = parameters["vt"]
    current = (parameters["dac_high_v"] - vt) / parameters["dac_high_r"] - (parameters["dac_low_v"] - vt) / parameters["dac_low_r"]
    return current * parameters["period"] / parameters["c_int"], False


def density_with_state(ones, count, out_start, out_stop, step):
    """Density of a window whose integrator state moved from out_start to
    out_stop. A rise of OUT stands for ones that the input did not call for,
    so it is taken off the count."""
    if count <= 0 or not step > 0:
        raise ModelError("a window needs clocks and a positive DAC step")
    return (ones - (out_stop - out_start) / step) / count


# ---------------------------------------------------------------- ngspice runs
def spice(folder, deck):
    """Runs one deck of benches/ in folder, with the kit's .spiceinit."""
    folder = Path(folder)
    shutil.copy(BENCHES / deck, folder / deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower().replace("reference value", ""):
        raise ModelError(f"ngspice failed on {deck}, see {log}")


def prepare(folder):
    """Header, netlist, .spiceinit and the inner net names in the run folder."""
    folder = Path(folder)
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source.is_file():
            raise ModelError(f"no {name}: {source} is not a file")
        if source.resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise ModelError(f"no kit .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")

    text = (folder / "cells.spice").read_text()
    core = text[text.lower().find(".subckt lulvox_core"):]
    if not core:
        raise ModelError("cells.spice holds no lulvox_core")
    core = core[:core.lower().find(".ends")].lower()
    words = set(core.split())
    lines = [".control"]
    for variable, (extracted, schematic) in NODES.items():
        name = extracted if extracted in words else schematic
        lines.append(f"set {variable} = xdut.{name}")
    lines.append(".endc")
    (folder / "model_nodes.inc").write_text("\n".join(lines) + "\n")
    return {variable: "v(xdut." + (extracted if extracted in words else schematic) + ")"
            for variable, (extracted, schematic) in NODES.items()}


def fit_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def column_of(table, name):
    if name not in table:
        raise ModelError(f"no vector {name} in the data")
    return table[name]


# ---------------------------------------------------------------- DC points
def dc_points(folder, nodes, vdd):
    folder = Path(folder)
    free = read_sweep(folder / "model_free.data", "v-sweep")
    v_in, v_source = column_of(free, "v(in)"), column_of(free, "v(inp)")
    v_out, v_x = column_of(free, "v(int)"), column_of(free, nodes["node_x"])
    v_dac, v_vmid = column_of(free, nodes["node_dac"]), column_of(free, "v(vmid)")
    sweep = free["v-sweep"]

    # Trip point and gain where OUT equals X
    trips, _ = crossings(sweep, v_out - v_x, 0.0)
    if len(trips) == 0:
        raise ModelError("OUT never equals X over the sweep")
    slope = np.gradient(v_out, sweep, edge_order=2) / np.gradient(v_x, sweep, edge_order=2)
    gain = -float(np.interp(trips[0], sweep, slope))
    if not gain > 1:
        raise ModelError("no inverting gain where OUT equals X")
    vt = float(np.interp(trips[0], sweep, v_x))

    # Input network: the source current splits into Rin and Rb
    source_current = (v_source - v_in) / SOURCE_OHM
    design = np.column_stack([v_in - v_x, v_in - v_vmid])
    (g_in, g_bias), *_ = np.linalg.lstsq(design, source_current, rcond=None)
    if not g_in > 0 or not g_bias > 0:
        raise ModelError("the input network gives no positive Rin and Rb")
    rin, rb = 1 / g_in, 1 / g_bias

    # X: the DAC, the balance resistor from BAL and Rx to VSS take what Rin
    # brings. With the DAC held high and then low, a joint fit separates
    # their conductances.
    low = read_sweep(folder / "model_low.data", "v-sweep")
    l_in, l_x = column_of(low, "v(in)"), column_of(low, nodes["node_x"])
    l_dac, l_bal = column_of(low, nodes["node_dac"]), column_of(low, nodes["node_bal"])
    v_bal = column_of(free, nodes["node_bal"])
    into_x = -np.concatenate([(v_in - v_x), (l_in - l_x)]) / rin
    both_x, both_dac, both_bal = np.concatenate([v_x, l_x]), np.concatenate([v_dac, l_dac]), np.concatenate([v_bal, l_bal])
    design = np.column_stack([both_dac - both_x, both_bal - both_x, -both_x])
    (g_dac, g_bal, g_x), *_ = np.linalg.lstsq(design, into_x, rcond=None)
    if not (g_dac > 0 and g_bal > 0 and g_x > 0):
        raise ModelError("the network at X gives no positive Rdac, balance resistor and Rx")
    rdac = 1 / g_dac

    # DAC levels: X against the DAC current, Thevenin of each side
    high_current = g_dac * (v_dac - v_x)
    low_current = g_dac * (l_dac - l_x)
    if not (np.all(high_current > 0) and np.all(low_current < 0)):
        raise ModelError("the DAC does not drive X up when high and down when low")
    slope, dac_high_v = fit_line(high_current, v_x)
    dac_high_r = -slope
    slope, dac_low_v = fit_line(low_current, l_x)
    dac_low_r = -slope

    # Balance branch: BAL through its resistor and Rx, as one Thevenin source.
    # The sweeps pull VMID through Rb, which the replica answers by moving
    # BAL, so the fit takes the current of Rb apart. At rest Rb carries none.
    v_vmid_low = column_of(low, "v(vmid)")
    rb_current = np.concatenate([v_in - v_vmid, l_in - v_vmid_low]) / rb
    bias_current = np.concatenate([g_bal * (v_bal - v_x) - g_x * v_x, g_bal * (l_bal - l_x) - g_x * l_x])
    design = np.column_stack([np.ones_like(both_x), both_x, rb_current])
    (intercept, slope, _), *_ = np.linalg.lstsq(design, bias_current, rcond=None)
    if not slope < 0:
        raise ModelError("the balance branch shows no positive resistance")
    bias_r, bias_v = float(-1 / slope), float(-intercept / slope)

    # VMID moves with the current that Rb brings and with the current that
    # BAL sends to X, which the DAC held at one level makes far larger than
    # it is in the running loop. At rest X sits at the trip point, Rb carries
    # nothing and BAL sends what the DAC at a density of one half and Rx leave.
    bal_current = np.concatenate([g_bal * (v_bal - v_x), g_bal * (l_bal - l_x)])
    design = np.column_stack([np.ones_like(rb_current), rb_current, bal_current])
    (vmid_fit, r_vmid, r_cross), *_ = np.linalg.lstsq(design, np.concatenate([v_vmid, v_vmid_low]), rcond=None)
    rest_dac = ((dac_high_v - vt) / dac_high_r + (dac_low_v - vt) / dac_low_r) / 2
    vmid = float(vmid_fit + r_cross * (g_x * vt - rest_dac))

    # gm with OUT held at the trip point through the forcing resistor
    forced = read_sweep(folder / "model_forced.data", "v-sweep")
    f_x, f_out = column_of(forced, nodes["node_x"]), column_of(forced, "v(int)")
    force_current = (column_of(forced, "v(outs)") - f_out) / FORCE_OHM
    near = np.abs(f_x - vt) < 5e-3
    if near.sum() < 5:
        raise ModelError("too few forced points within 5 mV of the trip point")
    gm_guess, _ = fit_line(f_x[near] - vt, force_current[near])
    output_conductance = gm_guess / gain
    gm, _ = fit_line(f_x[near] - vt, force_current[near] - output_conductance * (f_out[near] - vt))
    if not gm > 0:
        raise ModelError("no positive gm at the trip point")

    # Comparator threshold: D falls as OUT rises through it. The first stage
    # S1 is taken as linear between its two rails, with its gain at the
    # threshold and at the trip point.
    threshold = read_sweep(folder / "model_threshold.data", "v-sweep")
    t_out, t_d = column_of(threshold, "v(int)"), column_of(threshold, nodes["node_d"])
    t_s1 = column_of(threshold, nodes["node_s1"])
    falls, direction = crossings(t_out, t_d, vdd / 2)
    falls = falls[direction < 0]
    if len(falls) != 1:
        raise ModelError(f"D crosses half the supply {len(falls)} times going down, once expected")
    stage_slope = -np.gradient(t_s1, t_out)

    return {
        "vin_trip": float(trips[0]), "vt": vt, "gain": gain, "gm": gm, "rin": rin, "rb": rb,
        "rdac": rdac, "dac_high_v": dac_high_v, "dac_high_r": dac_high_r, "dac_low_v": dac_low_v,
        "dac_low_r": dac_low_r, "g_bal": float(g_bal), "g_x": float(g_x), "bias_v": bias_v, "bias_r": bias_r,
        "v_bal": float(np.median(v_bal)), "vmid": vmid,
        "r_vmid": max(r_vmid, 0.0), "vth": float(falls[0]),
        "cmp_trip": float(np.interp(falls[0], t_out, t_s1)),
        "cmp_gain": float(np.interp(falls[0], t_out, stage_slope)),
        "cmp_gain_at_vt": float(np.interp(vt, t_out, stage_slope)),
        "cmp_low": float(t_s1.min()), "cmp_high": float(t_s1.max()),
    }


# ---------------------------------------------------------------- small signal and noise
def ac_points(folder, nodes, points, temperature):
    """Capacitances and Rz from the node voltages of the AC run, by least
    squares over its frequencies, with gm and the output conductance taken
    from the DC points."""
    folder = Path(folder)
    ac = read_sweep(folder / "model_ac.data", "frequency")
    omega = 2 * np.pi * ac["frequency"]
    v_in, v_x = column_of(ac, "v(in)"), column_of(ac, nodes["node_x"])
    v_zero, v_out = column_of(ac, nodes["node_zero"]), column_of(ac, "v(int)")
    v_dac, v_s1 = column_of(ac, nodes["node_dac"]), column_of(ac, nodes["node_s1"])
    v_bal = column_of(ac, nodes["node_bal"])
    if not all(np.iscomplexobj(value) for value in (v_in, v_x, v_zero, v_out, v_dac, v_s1, v_bal)):
        raise ModelError("the AC data holds no complex node voltages")

    # X: Rin, Rdac and the balance branch bring current, Cx and Rz take it
    into_x = ((v_in - v_x) / points["rin"] + (v_dac - v_x) / points["rdac"]
              + points["g_bal"] * (v_bal - v_x) - points["g_x"] * v_x)
    across = v_x - v_zero
    matrix = np.concatenate([np.column_stack([omega * v_x.imag, -across.real]),
                             np.column_stack([-omega * v_x.real, -across.imag])])
    (c_x, g_zero), *_ = np.linalg.lstsq(matrix, np.concatenate([-into_x.real, -into_x.imag]), rcond=None)

    # ZERO: the current of Rz charges C
    i_zero = g_zero * across
    c_int = float(np.mean((i_zero / (1j * omega * (v_zero - v_out))).real))

    # OUT: C's current against the inverter and the load capacitance
    rest = i_zero - points["gm"] * v_x - points["gm"] / points["gain"] * v_out
    drive = 1j * omega * v_out
    c_out = float(np.sum((np.conj(drive) * rest).real) / np.sum(np.abs(drive) ** 2))
    for name, value in (("C", c_int), ("Cx", c_x), ("Cout", c_out), ("Rz", 1 / g_zero)):
        if not value > 0:
            raise ModelError(f"the AC points give no positive {name}")

    # Comparator first stage: one pole, read at the lowest frequency, with its
    # gain at the AC operating point from the threshold sweep
    response = np.abs(v_s1[0] / v_out[0])
    stage_gain = points["cmp_gain_at_vt"]
    if not stage_gain > response:
        raise ModelError("the comparator's first stage shows no pole below the AC frequencies")
    cmp_tau = math.sqrt((stage_gain / response) ** 2 - 1) / omega[0]

    # Noise, trusted only once the lone rppd unit shows its thermal noise
    op = read_table_any(folder / "model_op.data")
    resistance = float(op["v(rchk)"][0]) / CHECK_AMPS
    check = read_sweep(folder / "model_rppd_noise.data", "frequency")
    measured = float(np.abs(check["onoise_spectrum"][-1]))
    thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
    if not 0.9 < measured / thermal < 1.3:
        raise ModelError(f"the rppd unit makes {measured:.3g} V/rtHz in .noise against {thermal:.3g} thermal")
    noise = read_sweep(folder / "model_noise.data", "frequency")
    frequency = noise["frequency"]
    density = np.abs(noise["inoise_spectrum"])
    band = (frequency >= NOISE_LOW_HZ * 0.999) & (frequency <= BAND_HZ * 1.001)
    if band.sum() < 10:
        raise ModelError("the noise run does not cover the band")
    noise_rms = math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))

    return {"c_int": c_int, "c_x": float(c_x), "c_out": c_out, "rz": float(1 / g_zero), "cmp_tau_s": cmp_tau,
            "noise_rms": noise_rms, "rppd_noise_ratio": measured / thermal}


def read_table_any(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data line")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise ModelError(f"{path}: unreadable line") from None
    if len(values) != len(lines[0]):
        raise ModelError(f"{path}: the data line does not match its header")
    return {name: np.array([value]) for name, value in zip(lines[0], values)}


# ---------------------------------------------------------------- timing
# Ramps of OUT in model_tran.sp: up from this instant, across the threshold
# near 163 ns, and down from the next, across it near 353 ns
RAMP_UP_S   = 90e-9
RAMP_DOWN_S = 280e-9
DAC_SPAN_S  = 100e-9         # Q stays low this long, so the rising DAC edge settles


def clock_edge_of(instant):
    """Last rising clock edge at or before instant."""
    return CLOCK_EDGE_S + PERIOD_S * math.floor((instant - CLOCK_EDGE_S) / PERIOD_S + 1e-6)


def q_edges(time, q, vdd):
    """Clock edges at which the DAC rose (Q fell) and fell again (Q rose) in
    the timing run. Q must rise at the first edge, fall once between the
    ramps and rise once after the down ramp, so a comparator that did not
    follow its ramp fails the run."""
    if len(time) < 2 or time[-1] < CLOCK_EDGE_S + 2 * PERIOD_S:
        raise ModelError("the timing run is too short")
    found, direction = crossings(time, q, vdd / 2)
    found, direction = found[found > CLOCK_EDGE_S - 1e-9], direction[found > CLOCK_EDGE_S - 1e-9]
    if len(found) != 3 or list(direction) != [1, -1, 1]:
        raise ModelError(f"Q crossed half the supply {len(found)} times in the timing run, "
                         "expected up at the first edge, then down and up once each")
    first, q_fall, q_rise = (clock_edge_of(instant) for instant in found)
    if abs(first - CLOCK_EDGE_S) > 1e-12:
        raise ModelError(f"Q did not rise at the first clock edge but at {first * 1e9:.0f} ns")
    if not RAMP_UP_S < q_fall < RAMP_DOWN_S:
        raise ModelError(f"Q fell at {q_fall * 1e9:.0f} ns, not between the two ramps")
    if not q_rise - q_fall >= DAC_SPAN_S - 1e-12 or q_rise + 50e-9 > time[-1]:
        raise ModelError(f"Q rose at {q_rise * 1e9:.0f} ns, too soon after its fall or too late in the run")
    return q_fall, q_rise


def timing(folder, nodes, points, vdd):
    table = read_table(Path(folder) / "model_tran.data")
    time = table["time"]
    clock, out = column_of(table, "v(clk)"), column_of(table, "v(int)")
    q, v_x, v_dac = column_of(table, "v(bs)"), column_of(table, nodes["node_x"]), column_of(table, nodes["node_dac"])
    d = column_of(table, nodes["node_d"])

    def at(instant, values):
        return float(np.interp(instant, time, values))

    def first(values, level, after, sign):
        found, direction = crossings(time, values, level)
        found = found[(direction == sign) & (found > after)]
        if len(found) == 0:
            raise ModelError(f"no crossing of {level:.3g} V after {after * 1e9:.0f} ns")
        return float(found[0])

    # DAC edges at the clock edges where Q actually changed
    rise_edge, fall_edge = q_edges(time, q, vdd)

    # DAC edges, each a step that carries the same charge into X as the real
    # edge. Both levels drive the same node into Rdac, so the two steps differ
    # only by the inverter's two halves.
    through_rdac = (v_dac - v_x) / points["rdac"]
    high = (points["dac_high_v"] - v_x) / points["dac_high_r"]
    low = (points["dac_low_v"] - v_x) / points["dac_low_r"]
    fall = step_time(time, through_rdac, high, low, fall_edge, 45e-9)
    rise = step_time(time, through_rdac, low, high, rise_edge, 45e-9)

    # Second and third stages: S1 crossing its trip level to D crossing half
    # the supply, less the clock pin's own delay, since the flip-flop samples
    # D there
    s1 = column_of(table, nodes["node_s1"])
    up_s1 = first(s1, points["cmp_trip"], RAMP_UP_S, -1)
    down_s1 = first(s1, points["cmp_trip"], RAMP_DOWN_S, 1)
    up = first(d, vdd / 2, up_s1, -1) - up_s1
    down = first(d, vdd / 2, down_s1, 1) - down_s1
    clock_pin = first(clock, vdd / 2, fall_edge - 10e-9, 1) - fall_edge
    delay = (up + down) / 2 - clock_pin
    if not (0 < fall < 20e-9 and 0 < rise < 20e-9 and 0 < delay < 30e-9):
        raise ModelError(f"timing out of range: DAC {fall:.3g} and {rise:.3g} s, comparator {delay:.3g} s")
    return {"dac_fall_s": fall, "dac_rise_s": rise, "cmp_delay_s": delay}


def step_time(time, current, before, after, edge, span, lead=5e-9):
    """Delay after edge of a step from before to after (arrays over time)
    that moves the same charge as current does from edge - lead to edge + span."""
    inside = (time >= edge - lead) & (time <= edge + span)
    if inside.sum() < 20:
        raise ModelError(f"too few points around the DAC edge at {edge * 1e9:.0f} ns")
    t, i = time[inside], current[inside]
    step = float(np.mean(after[inside]) - np.mean(before[inside]))
    if abs(step) < 1e-9:
        raise ModelError(f"no DAC step at {edge * 1e9:.0f} ns")
    return float(np.trapezoid(after[inside] - i, t)) / step - lead


# ---------------------------------------------------------------- characterisation
def held_noise_v(band_rms, period=PERIOD_S, low=NOISE_LOW_HZ, high=BAND_HZ):
    """Deviation of one Gaussian sample a clock, held for the clock, whose
    power from low to high equals band_rms squared. The held samples have a
    one-sided density of 2 v^2 T sinc^2(f T), flat to 3 ppm at 10 kHz."""
    return band_rms / math.sqrt(2 * period * (high - low))


def characterise(folder):
    """Model parameters of the core at the corner of the environment."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    nodes = prepare(folder)

    spice(folder, "model_dc.sp")
    points = dc_points(folder, nodes, vdd)
    (folder / "model_point.inc").write_text(
        f".param vin_trip={points['vin_trip']:.9g} vt_point={points['vt']:.9g} vth_point={points['vth']:.9g}\n")
    spice(folder, "model_ac.sp")
    points.update(ac_points(folder, nodes, points, temperature))
    spice(folder, "model_tran.sp")
    points.update(timing(folder, nodes, points, vdd))

    noise_v = held_noise_v(points["noise_rms"])
    parameters = {name: points[name] for name in NAMES if name in points}
    parameters.update({"vdd": vdd, "period": PERIOD_S, "rs": SOURCE_OHM, "cc": COUPLING_F,
                       "noise_v": noise_v, "seed": int(os.environ.get("SIGNOFF_SEED", "1") or 1)})
    return parameters, points


# ---------------------------------------------------------------- model runs
def compile_model(folder):
    program = Path(folder) / "lulvox_loop.vvp"
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed for the loop model")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL / "lulvox_loop.sv"),
                           str(MODEL / "lulvox_loop_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return program


def run_model(folder, parameters, clocks, level, amplitude=0.0, frequency=0.0, phase=0.0, name="loop",
              cell_ohm=0.0, filter_s=0.0):
    """Bits after each clock edge and OUT at each edge, clocks 0 to clocks-1.
    A cell_ohm above zero supplies the macro from a cell of that resistance,
    and a filter_s above zero filters the core's supply from it."""
    folder = Path(folder)
    program = compile_model(folder)
    parameter_file = folder / f"{name}.params"
    record = folder / f"{name}.record"
    write_parameters(parameter_file, parameters)
    if record.exists():
        record.unlink()
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}", f"+clocks={clocks}",
                           f"+record={record}", f"+level={level:.12g}", f"+amplitude={amplitude:.12g}",
                           f"+frequency={frequency:.12g}", f"+phase={phase:.12g}", f"+cell={cell_ohm:.12g}", f"+filter={filter_s:.12g}"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not record.is_file():
        raise ModelError(f"the model run failed, see {folder / (name + '.log')}")
    return read_record(record, clocks)


def read_record(path, clocks):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ModelError(f"{path}: unreadable record") from None
    if data.shape != (clocks, 2) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {clocks} lines of a bit and OUT")
    bits = data[:, 0]
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{path}: a bit is neither 0 nor 1")
    return bits.astype(int), data[:, 1]


def coupling_tau(parameters):
    """Time constant of the coupling capacitor with the source, Rin to the
    virtual ground and Rb to VMID."""
    load = 1 / (1 / parameters["rin"] + 1 / (parameters["rb"] + parameters["r_vmid"]))
    return parameters["cc"] * (parameters["rs"] + load)


def sine_drive(parameters, level_dbfs, frequency):
    """Source amplitude and starting phase for a sine of level_dbfs after the
    coupling network. The phase starts the coupling capacitor on its steady
    state, so that no decaying offset enters the record."""
    omega = 2 * math.pi * frequency
    amplitude = 10 ** (level_dbfs / 20) * FULL_SCALE * parameters["vdd"]
    if parameters["cc"] > 0:
        tau = coupling_tau(parameters)
        return amplitude * abs(1 + 1 / (1j * omega * tau)), math.atan(omega * tau)
    return amplitude, 0.0


def model_sndr(folder, parameters, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, tone_bin=TONE_BIN, name="loop",
               cell_ohm=0.0, filter_s=0.0):
    frequency = tone_bin / (clocks * parameters["period"])
    amplitude, phase = sine_drive(parameters, level_dbfs, frequency)
    bits, _ = run_model(folder, parameters, clocks, parameters["vmid"], amplitude, frequency, phase, name, cell_ohm, filter_s)
    return sndr_db(bits_to_levels(bits), tone_bin, BAND_HZ, parameters["period"]), bits


# ---------------------------------------------------------------- benches
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ModelError("SIGNOFF_DIR names no run folder")
    return Path(folder)


def silence_error(folder, parameters):
    """Density error at silence behind the coupling capacitor, over
    SILENCE_TAUS of its time constants after SILENCE_SKIP clocks."""
    if not parameters["cc"] > 0:
        raise ModelError("the silence run needs the coupling capacitor")
    count = math.ceil(SILENCE_TAUS * coupling_tau(parameters) / parameters["period"])
    bits, _ = run_model(folder, parameters, SILENCE_SKIP + count, parameters["vmid"], name="silence")
    return float(np.mean(bits[SILENCE_SKIP:])) - 0.5, count


def noise_floor(folder, parameters, levels=FLOOR_LEVELS):
    """In-band noise and distortion in dBFS, the level less its SNDR, at
    each level, and the worst of them with its level."""
    floors = {level: level - model_sndr(folder, parameters, level, name="floor")[0] for level in levels}
    worst = max(floors, key=floors.get)
    return floors[worst], worst, floors


def bench():
    folder = run_folder()
    parameters, points = characterise(folder)
    write_parameters(folder / "model.params", parameters)
    sndr, _ = model_sndr(folder, parameters)
    floor, floor_level, _ = noise_floor(folder, parameters)
    silence, silence_clocks = silence_error(folder, parameters)
    cell, _ = model_sndr(folder, parameters, name="cell", cell_ohm=CELL_OHM)
    filtered, _ = model_sndr(folder, parameters, name="filtered", cell_ohm=CELL_OHM, filter_s=FILTER_S)
    return {
        "sndr_db": sndr,
        "floor_dbfs": floor,
        "floor_level_dbfs": floor_level,
        "silence_error": silence,
        "silence_clocks": silence_clocks,
        "sndr_cell_db": cell,
        "sndr_filtered_db": filtered,
        "gain_db": 20 * math.log10(parameters["gain"]),
        "gm_us": parameters["gm"] * 1e6,
        "vt_mv": parameters["vt"] * 1e3,
        "vth_mv": parameters["vth"] * 1e3,
        "c_int_pf": parameters["c_int"] * 1e12,
        "rz_kohm": parameters["rz"] * 1e-3,
        "cmp_tau_ns": parameters["cmp_tau_s"] * 1e9,
        "noise_uv": points["noise_rms"] * 1e6,
        "rppd_noise_ratio": points["rppd_noise_ratio"],
    }


def transistor_window(folder):
    table = read_table(Path(folder) / "agreement.data")
    time, vdd = table["time"], float(np.median(column_of(table, "v(vdd)")))
    bits = sample_bits(time, column_of(table, "v(bs)"), vdd, WINDOW_FIRST, WINDOW_COUNT)
    edges = CLOCK_EDGE_S + PERIOD_S * np.arange(WINDOW_FIRST, WINDOW_FIRST + WINDOW_COUNT + 1)
    if edges[-1] > time[-1]:
        raise ModelError("the transistor record ends before the window")
    out = np.interp(edges, time, column_of(table, "v(int)"))
    return {
        "bits": bits,
        "out": out,
        "edges": rising_bits(bits),
        "vin": float(np.median(column_of(table, "v(inp)"))),
    }


def agreement():
    folder = run_folder()
    xfs = float(os.environ.get("SIGNOFF_XFS", "nan"))
    if not math.isfinite(xfs):
        raise ModelError("SIGNOFF_XFS gives no input level")
    parameters, _ = characterise(folder)
    parameters.update({"cc": 0.0, "noise_v": 0.0})
    write_parameters(folder / "agreement.params", parameters)

    # Transistors: the core with its next stage, at the density bench's input.
    # A run that stops with "timestep too small" is run once more with half
    # the largest step, which got the fs corner at 0 FS through.
    shutil.copy(BENCHES / "input_level.inc", folder / "input_level.inc")
    for max_step in ("1n", "0.5n"):
        (folder / "agreement_point.inc").write_text(
            f".param xfs={xfs:.9g}\n.control\nset max_step = {max_step}\n.endc\n")
        try:
            spice(folder, "agreement.sp")
            break
        except ModelError:
            if max_step != "1n" or "timestep too small" not in (folder / "agreement.log").read_text().lower():
                raise
    transistors = transistor_window(folder)

    # Model: the same source level from the same reset
    clocks = WINDOW_FIRST + WINDOW_COUNT + 1
    bits, out = run_model(folder, parameters, clocks, transistors["vin"], name="agreement")
    window, window_out = bits[WINDOW_FIRST:WINDOW_FIRST + WINDOW_COUNT], out[WINDOW_FIRST:]
    if transistors["edges"] == 0:
        raise ModelError("the transistor window has no rising edge to compare with")

    # Both densities with the transistors' measured step, so that they
    # differ only by their ones and their OUT
    step, measured = window_step(transistors["bits"], transistors["out"], parameters)
    densities = [density_with_state(int(record_bits.sum()), WINDOW_COUNT, record_out[0], record_out[-1], step)
                 for record_bits, record_out in ((window, window_out), (transistors["bits"], transistors["out"]))]
    model_edges = rising_bits(window)
    return {
        "density_diff": densities[0] - densities[1],
        "density_model": densities[0],
        "density_transistors": densities[1],
        "ones_model": int(window.sum()),
        "ones_transistors": int(transistors["bits"].sum()),
        "edges_model": model_edges,
        "edges_transistors": transistors["edges"],
        "edges_diff_pct": 100.0 * (model_edges - transistors["edges"]) / transistors["edges"],
        "step_mv": step * 1e3,
        "step_measured": int(measured),
        "step_model_mv": window_step(window, window_out, parameters)[0] * 1e3,
    }


# ---------------------------------------------------------------- long records
def spectrum(parameter_file, clocks, tone_bin, output, plot, level_dbfs=LEVEL_DBFS):
    parameters = read_parameters(parameter_file)
    folder = Path(output).parent
    folder.mkdir(parents=True, exist_ok=True)
    sndr, bits = model_sndr(folder, parameters, level_dbfs, clocks, tone_bin, name="spectrum")
    levels = bits_to_levels(bits)
    count = len(levels)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power[tone_bin - 1:tone_bin + 2].max() + 1e-30)
    frequency = np.arange(len(power)) / (count * parameters["period"])
    np.savetxt(output, np.column_stack([frequency, power_db]), fmt="%.6g",
               header=f"written by python3 -m lulvox.model spectrum, {clocks} clocks, SNDR {sndr:.2f} dB")
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(7, 4))
        axes.semilogx(frequency[1:], power_db[1:], linewidth=0.5)
        axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel("Power relative to the tone (dB)")
        axes.set_title(f"Model bitstream, {level_dbfs:g} dBFS, {clocks} clocks: SNDR {sndr:.1f} dB", fontsize=10)
        axes.set_ylim(-200, 45)
        axes.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plot, dpi=120)
    return {"sndr_db": sndr}


def corner_parameters(parameter_files):
    """Parameters of each corner, from files given as CORNER=FILE."""
    corners = {}
    for given in parameter_files:
        corner, _, path = given.partition("=")
        if not path or corner in corners:
            raise ModelError(f"expected CORNER=FILE once a corner, not {given!r}")
        corners[corner] = read_parameters(path)
    return corners


def sweep(parameter_files, levels, table, plot):
    """SNDR against level for each corner's parameter file, given as
    CORNER=FILE, one column a corner."""
    corners = corner_parameters(parameter_files)
    results = {corner: [] for corner in corners}
    for corner, parameters in corners.items():
        for level in levels:
            sndr, _ = model_sndr(build_folder(), parameters, level, name=f"sweep_{corner}_{abs(level):g}")
            results[corner].append(sndr)
            print(f"{corner} {level:g} dBFS: SNDR {sndr:.2f} dB", flush=True)
    lines = ["# written by python3 -m lulvox.model sweep (make sndr-sweep): model SNDR in 10 kHz (dB),",
             f"# {CLOCKS} clocks, tone bin {TONE_BIN}, Hann window, parameters {' '.join(parameter_files)}",
             ",".join(["level_dbfs"] + list(corners))]
    lines += [",".join([f"{level:g}"] + [f"{results[corner][k]:.2f}" for corner in corners])
              for k, level in enumerate(levels)]
    Path(table).write_text("\n".join(lines) + "\n")
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6, 4))
        for corner in corners:
            axes.plot(levels, results[corner], marker="o", markersize=3, label=corner)
        axes.set_xlabel("Input level (dBFS)")
        axes.set_ylabel("SNDR in 10 kHz (dB)")
        axes.set_title("Model SNDR against input level, 991.8 Hz")
        axes.grid(True, linewidth=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(plot, dpi=120)
    return {f"sndr_peak_{corner}_db": max(values) for corner, values in results.items()}


def cell_sweep(parameter_files, resistances, table):
    """SNDR at -6 dBFS against the cell resistance for each corner's parameter
    file, given as CORNER=FILE, with the core supply taken from the cell
    directly."""
    corners = corner_parameters(parameter_files)
    results = {}
    for corner, parameters in corners.items():
        for ohms in resistances:
            sndr, _ = model_sndr(build_folder(), parameters, name=f"cell_{corner}_{ohms:g}", cell_ohm=ohms)
            results[corner, ohms] = sndr
            print(f"{corner} {ohms:g} ohm: SNDR {sndr:.2f} dB", flush=True)
    lines = ["# written by python3 -m lulvox.model cells (make cell-sweep): model SNDR in 10 kHz (dB) at",
             f"# {LEVEL_DBFS:g} dBFS with every supply on a cell of the given resistance, {CLOCKS} clocks,",
             f"# parameters {' '.join(parameter_files)}",
             ",".join(["cell_ohm"] + list(corners))]
    lines += [",".join([f"{ohms:g}"] + [f"{results[corner, ohms]:.2f}" for corner in corners]) for ohms in resistances]
    Path(table).write_text("\n".join(lines) + "\n")
    return {f"sndr_{corner}_{ohms:g}_db": value for (corner, ohms), value in results.items()}


def build_folder():
    folder = ROOT / "build/model_records"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------- command line
def report(compute):
    try:
        figures = compute()
    except (ModelError, MeasureError, KeyError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lulvox.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    commands.add_parser("agreement")
    long_record = commands.add_parser("spectrum")
    long_record.add_argument("--params", required=True)
    long_record.add_argument("--clocks", type=int, default=2 ** 20)
    long_record.add_argument("--tone-bin", type=int, default=103)
    long_record.add_argument("--output", default="build/model_records/spectrum.txt")
    long_record.add_argument("--plot")
    long_record.add_argument("--level", type=float, default=LEVEL_DBFS)
    level_sweep = commands.add_parser("sweep")
    level_sweep.add_argument("--params", required=True, action="append", help="CORNER=FILE, once a corner")
    level_sweep.add_argument("--levels", default="-60,-55,-50,-45,-40,-35,-30,-25,-20,-12,-6,-3,-1,0")
    level_sweep.add_argument("--table", default="doc/sndr_sweep.csv")
    level_sweep.add_argument("--plot")
    cells = commands.add_parser("cells")
    cells.add_argument("--params", required=True, action="append", help="CORNER=FILE, once a corner")
    cells.add_argument("--ohms", default="0,1,2,3,5,10")
    cells.add_argument("--table", default="doc/cell_sweep.csv")
    args = parser.parse_args(argv)

    if args.command == "bench":
        return report(bench)
    if args.command == "agreement":
        return report(agreement)
    if args.command == "spectrum":
        return report(lambda: spectrum(args.params, args.clocks, args.tone_bin, args.output, args.plot, args.level))
    if args.command == "cells":
        resistances = [float(word) for word in args.ohms.split(",")]
        return report(lambda: cell_sweep(args.params, resistances, args.table))
    levels = [float(word) for word in args.levels.split(",")]
    return report(lambda: sweep(args.params, levels, args.table, args.plot))


if __name__ == "__main__":
    sys.exit(main())
