# ----------------------------------------------------------------------------
# characterise.py    Loop model parameters from ngspice runs
# ----------------------------------------------------------------------------
"""Characterises the core and the output stage at the corner that signoff
gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, for the loop model:
four decks of benches/ run in the bench's folder, and their data become the
model's parameters."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lulvox.blocks import crossings
from lulvox.measure import CLOCK_EDGE_S, PERIOD_S, MeasureError, read_table, window_mean
from lulvox.shared_run import cells, header_lines
from lulvox.trim_search import SearchError, committed_code

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ---------------------------------------------------------------- application and bench values
BAND_HZ      = 10e3         # audio band
NOISE_LOW_HZ = 100.0        # lower end of the integrated noise
SOURCE_OHM   = 1e3          # the density bench's source resistance
COUPLING_F   = 10e-9        # input corner of 100 Hz with Rb parallel to Rin
FORCE_OHM    = 1e3          # the characterisation decks' OUT forcing resistor
CHECK_AMPS   = 1e-6         # current through the lone rppd unit of model_ac.sp
BOLTZMANN    = 1.380649e-23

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

    text = (folder / "cells.spice").read_text().lower()
    start = text.find(".subckt lulvox_core ")
    if start < 0:
        raise ModelError("cells.spice holds no lulvox_core")
    core = text[start:]
    words = set(core[:core.find(".ends")].split())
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
    free = read_table(folder / "model_free.data", "v-sweep")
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
    low = read_table(folder / "model_low.data", "v-sweep")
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

    # Feedback from FB while RUN is high, FB held at VDDO and at ground
    fb_r = {}
    for name, level in (("high", vdd), ("low", 0.0)):
        held = read_table(folder / f"model_fb_{name}.data", "v-sweep")
        fb_r[name] = feedback_resistance(column_of(held, nodes["node_x"]), column_of(held, nodes["node_dac"]),
                                         rdac, level)

    # The replica's copy of the feedback network ends on VDDO while RUN is
    # low, and on OUTP and OUTN while it is high
    copy = read_table(folder / "model_vddo.data", "v-sweep")
    bias_vddo = balance_per_volt(column_of(copy, "v(vddo)"), column_of(copy, nodes["node_bal"]), g_bal, g_x, "VDDO")
    copy = read_table(folder / "model_bridge.data", "v-sweep")
    bias_bridge = balance_per_volt(column_of(copy, "v(fbp)"), column_of(copy, nodes["node_bal"]), g_bal, g_x, "OUTP")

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
    forced = read_table(folder / "model_forced.data", "v-sweep")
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
    threshold = read_table(folder / "model_threshold.data", "v-sweep")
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
        "dac_low_r": dac_low_r, "fb_high_r": fb_r["high"], "fb_low_r": fb_r["low"], "bias_vddo": float(bias_vddo),
        "bias_bridge": float(bias_bridge),
        "g_bal": float(g_bal), "g_x": float(g_x), "bias_v": bias_v, "bias_r": bias_r,
        "v_bal": float(np.median(v_bal)), "vmid": vmid,
        "r_vmid": max(r_vmid, 0.0), "vth": float(falls[0]),
        "cmp_trip": float(np.interp(falls[0], t_out, t_s1)),
        "cmp_gain": float(np.interp(falls[0], t_out, stage_slope)),
        "cmp_gain_at_vt": float(np.interp(vt, t_out, stage_slope)),
        "cmp_low": float(t_s1.min()), "cmp_high": float(t_s1.max()),
    }


def feedback_resistance(v_x, v_dac, rdac, level):
    """Resistance from a held feedback level to X, the gate and Rdac, from
    X against the current of Rdac. The level that the fit reaches must be
    the one held, within 5 mV."""
    slope, reached = fit_line(np.asarray(v_dac) / rdac - np.asarray(v_x) / rdac, v_x)
    if not -slope > rdac or abs(reached - level) > 5e-3:
        raise ModelError(f"the feedback reaches X at {reached:.4g} V through {-slope:.4g} ohm, "
                         f"not at {level:.4g} V through more than Rdac")
    return -slope


def balance_per_volt(level, bal, g_bal, g_x, name):
    """Change of the balance branch's Thevenin level at X per volt of the
    level that ends the replica's copy of the upper feedback branch. BAL must
    fall as that level rises."""
    bal_slope, _ = fit_line(level, bal)
    if not bal_slope < 0:
        raise ModelError(f"BAL does not fall as {name} rises ({bal_slope:.3g} V/V)")
    return bal_slope * g_bal / (g_bal + g_x)


def core_current(op):
    """The core's supply current at the AC run's operating point."""
    amps = -float(column_of(op, "i(vdd)")[0])
    if not 1e-6 < amps < 1e-3:
        raise ModelError(f"the core draws {amps * 1e6:.3g} uA at its operating point")
    return amps


# ---------------------------------------------------------------- small signal and noise
def ac_points(folder, nodes, points, temperature):
    """Capacitances and Rz from the node voltages of the AC run, by least
    squares over its frequencies, with gm and the output conductance taken
    from the DC points."""
    folder = Path(folder)
    ac = read_table(folder / "model_ac.data", "frequency")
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
    op = read_table(folder / "model_op.data", None, least=1)
    resistance = float(column_of(op, "v(rchk)")[0]) / CHECK_AMPS
    core_a = core_current(op)
    check = read_table(folder / "model_rppd_noise.data", "frequency")
    measured = float(np.abs(check["onoise_spectrum"][-1]))
    thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
    if not 0.9 < measured / thermal < 1.3:
        raise ModelError(f"the rppd unit makes {measured:.3g} V/rtHz in .noise against {thermal:.3g} thermal")
    noise = read_table(folder / "model_noise.data", "frequency")
    frequency = noise["frequency"]
    density = np.abs(noise["inoise_spectrum"])
    band = (frequency >= NOISE_LOW_HZ * 0.999) & (frequency <= BAND_HZ * 1.001)
    if band.sum() < 10:
        raise ModelError("the noise run does not cover the band")
    noise_rms = math.sqrt(float(np.trapezoid(density[band] ** 2, frequency[band])))

    return {"c_int": c_int, "c_x": float(c_x), "c_out": c_out, "rz": float(1 / g_zero), "cmp_tau_s": cmp_tau,
            "noise_rms": noise_rms, "rppd_noise_ratio": measured / thermal, "core_a": core_a}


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

    q_rise, q_fall = clock_to_q(time, q, vdd, rise_edge, fall_edge)
    return {"dac_fall_s": fall, "dac_rise_s": rise, "cmp_delay_s": delay, "q_rise_s": q_rise, "q_fall_s": q_fall}


def clock_to_q(time, q, vdd, rise_edge, fall_edge):
    """Clock edge to Q at half the supply, rising after fall_edge (where the
    DAC fell) and falling after rise_edge. The output stage's edges are
    taken from these instants."""
    found, direction = crossings(time, q, vdd / 2)
    delays = []
    for edge, sign in ((fall_edge, 1), (rise_edge, -1)):
        after = found[(direction == sign) & (found > edge)]
        delays.append(float(after[0]) - edge if len(after) else math.nan)
    if not all(0 < delay < 5e-9 for delay in delays):
        raise ModelError(f"clock to Q out of range: {delays[0]:.3g} s rising, {delays[1]:.3g} s falling")
    return tuple(delays)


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


# ---------------------------------------------------------------- output stage
# Coil currents of the edge table, from OUTP to OUTN, up to the receiver's
# peak at -6 dBFS. model_output.sp holds each, in this order, for two clocks
# of each kind, and Q toggles at every clock from its rise at 50 ns.
STAGE_AMPS    = (-1.2e-3, -0.8e-3, -0.5e-3, -0.25e-3, -0.1e-3, 0.0, 0.1e-3, 0.25e-3, 0.5e-3, 0.8e-3, 1.2e-3)
STAGE_TABLES  = ("stage_amps", "outn_rise_s", "outn_fall_s")
STAGE_FIRST_S = 100e-9      # first current step, while Q is high
STAGE_LEVEL_S = 400e-9      # each current's time
STAGE_RAMP_S  = 1e-9
EDGE_LEAD_S   = 5e-9        # edge window before the Q edge
EDGE_SPAN_S   = 40e-9       # and after it, where OUTN has settled
SETTLED_S     = 35e-9       # before the edge window, the level before the edge
EDGE_REPEAT_S = 50e-12      # two edges of one kind at one current agree this well


def stage_names():
    """Parameter names of the edge table, one for each current of each table."""
    return tuple(f"{table}_{index}" for table in STAGE_TABLES for index in range(len(STAGE_AMPS)))


def write_stage_point(folder, code, amps=STAGE_AMPS):
    """Include of model_output.sp: the trim code, the stop time and the
    coil's current source, one step of STAGE_RAMP_S for each current."""
    points = ["0 0"]
    before = 0.0
    for index, level in enumerate(amps):
        start = STAGE_FIRST_S + index * STAGE_LEVEL_S
        points += [f"{start:.9e} {before:.6e}", f"{start + STAGE_RAMP_S:.9e} {level:.6e}"]
        before = level
    stop = STAGE_FIRST_S + len(amps) * STAGE_LEVEL_S
    lines = [f".param code = {code}", f".param stop = {stop:.9e}", "iload outp outn pwl("]
    lines += ["+ " + " ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    lines.append("+ )")
    (Path(folder) / "model_output_point.inc").write_text("\n".join(lines) + "\n")


def edge_time(time, values, instant, lead=EDGE_LEAD_S, span=EDGE_SPAN_S):
    """Delay after instant of the ideal step between the settled levels
    before and after it that holds the same area as values over the edge
    window, with both levels."""
    before = window_mean(time, values, instant - lead - SETTLED_S, instant - lead)
    after = window_mean(time, values, instant + span, instant + span + lead)
    if abs(after - before) < 0.1:
        raise ModelError(f"no step at the edge at {instant * 1e9:.2f} ns")
    area = window_mean(time, values, instant - lead, instant + span) * (lead + span)
    return (after * (lead + span) - area) / (after - before) - lead, before, after


def stage_edges(time, q, vdd, amps=STAGE_AMPS):
    """Q's falling and rising instants at each current, two of each, in the
    order of the deck. Any other count of Q edges fails."""
    found, direction = crossings(time, q, vdd / 2)
    edges = []
    for index in range(len(amps)):
        start = STAGE_FIRST_S + index * STAGE_LEVEL_S + STAGE_RAMP_S
        inside = (found > start) & (found < start + STAGE_LEVEL_S - STAGE_RAMP_S)
        falls, rises = found[inside & (direction < 0)], found[inside & (direction > 0)]
        if len(falls) != 2 or len(rises) != 2:
            raise ModelError(f"Q crossed half the supply {inside.sum()} times at {amps[index] * 1e3:g} mA, "
                             "twice each way expected")
        edges.append((falls, rises))
    return edges


def repeated(values, what):
    """The mean of two readings that must agree within EDGE_REPEAT_S."""
    if abs(values[0] - values[1]) > EDGE_REPEAT_S:
        raise ModelError(f"{what}: two edges differ by {abs(values[0] - values[1]) * 1e12:.0f} ps")
    return float(np.mean(values))


def stage_points(folder, vdd, amps=STAGE_AMPS):
    """Edge table, switch resistances and the drivers' charge from the
    output stage's run."""
    table = read_table(Path(folder) / "model_output.data")
    time, q = table["time"], column_of(table, "v(q)")
    outn, outp = column_of(table, "v(outn)"), column_of(table, "v(outp)")
    supply = -column_of(table, "i(vddo)")
    edges = stage_edges(time, q, vdd, amps)

    points, low, high, charges, skews = {}, [], [], [], []
    for index, (level, (falls, rises)) in enumerate(zip(amps, edges)):
        for name, instants, rising in (("outn_rise_s", falls, True), ("outn_fall_s", rises, False)):
            readings = [edge_time(time, outn, instant) for instant in instants]
            delays = [delay for delay, _, _ in readings]
            what = f"OUTN {'rising' if rising else 'falling'} at {level * 1e3:g} mA"
            points[f"{name}_{index}"] = repeated(delays, what)
            if not 0 < points[f"{name}_{index}"] < 20e-9:
                raise ModelError(f"{what}: {points[f'{name}_{index}'] * 1e9:.3g} ns after Q")
            (high if rising else low).extend(after for _, _, after in readings)
            skews += [edge_time(time, outp, instant)[0] - delay for instant, delay in zip(instants, delays)]

            # VDDO's charge over the edge window less the load's, which
            # changes sign at the OUTN edge
            for instant, delay in zip(instants, delays):
                drawn = window_mean(time, supply, instant - EDGE_LEAD_S, instant + EDGE_SPAN_S)
                drawn *= EDGE_LEAD_S + EDGE_SPAN_S
                load_before = window_mean(time, supply, instant - EDGE_LEAD_S - SETTLED_S, instant - EDGE_LEAD_S)
                load_after = window_mean(time, supply, instant + EDGE_SPAN_S, instant + EDGE_SPAN_S + EDGE_LEAD_S)
                charges.append(drawn - load_before * (EDGE_LEAD_S + delay) - load_after * (EDGE_SPAN_S - delay))
        points[f"stage_amps_{index}"] = level

    # Switch drops: OUTN low is the N switch's, high the P switch's below VDDO
    doubled = np.repeat(np.asarray(amps, dtype=float), 2)
    ron_n, offset_n = fit_line(doubled, low)
    ron_p, offset_p = fit_line(doubled, np.asarray(high) - vdd)
    if not (ron_n > 0 and ron_p > 0 and abs(offset_n) < 2e-3 and abs(offset_p) < 2e-3):
        raise ModelError(f"OUTN does not sit at a rail through a switch: N {ron_n:.3g} ohm from {offset_n:.3g} V, "
                         f"P {ron_p:.3g} ohm from {offset_p:.3g} V")
    charge = float(np.mean(charges))
    if not 0 < charge < 100e-12:
        raise ModelError(f"the latch and drivers draw {charge * 1e12:.3g} pC from VDDO at an edge")
    points.update({"ron_p": ron_p, "ron_n": ron_n, "edge_charge": charge,
                   "edge_skew_s": float(np.max(np.abs(skews)))})
    return points


def stage_code():
    try:
        return committed_code()
    except SearchError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------- characterisation
def held_noise_v(band_rms, period=PERIOD_S, low=NOISE_LOW_HZ, high=BAND_HZ):
    """Deviation of one Gaussian sample a clock, held for the clock, whose
    power from low to high equals band_rms squared. The held samples have a
    one-sided density of 2 v^2 T sinc^2(f T), flat to 3 ppm at 10 kHz."""
    return band_rms / math.sqrt(2 * period * (high - low))


def characterise(folder):
    """Model parameters of the core and the output stage at the corner of
    the environment, and every point read on the way."""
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

    # Output stage at the committed trim code
    cells = (folder / "cells.spice").read_text().lower()
    if ".subckt lulvox_nog " not in cells or ".subckt lulvox_bridge " not in cells:
        raise ModelError("cells.spice holds no lulvox_nog or no lulvox_bridge, which the bench must list")
    write_stage_point(folder, stage_code())
    spice(folder, "model_output.sp")
    points.update(stage_points(folder, vdd))

    parameters = dict(points)
    parameters.update({"vdd": vdd, "period": PERIOD_S, "rs": SOURCE_OHM, "cc": COUPLING_F,
                       "noise_v": held_noise_v(points["noise_rms"]), "seed": int(os.environ.get("SIGNOFF_SEED", "1") or 1)})
    return parameters, points


# ---------------------------------------------------------------- characterisation of the model bench
# The model bench characterises each corner, and the agreement and silence
# benches of the same sign-off run read its result where its header and
# cells are theirs. Where it is missing or not theirs, as in a planted
# fault's run, they characterise for themselves.
SHARED = "characterised.json"
SHARED_SOURCES = ("lulvox/characterise.py", "benches/model_dc.sp", "benches/model_ac.sp",
                  "benches/model_tran.sp", "benches/model_output.sp")


def save_characterisation(folder, parameters, points):
    path = Path(folder) / SHARED
    draft = path.with_suffix(".draft")
    draft.write_text(json.dumps({"parameters": parameters, "points": points}, default=float))
    draft.replace(path)


def model_characterisation():
    """Parameters and points of the model bench at this corner, or None."""
    here, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    header, netlist = Path(os.environ.get("SIGNOFF_HEADER", "")), Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not here or not corner or not header.is_file() or not netlist.is_file():
        return None
    # The model bench's folder is named by the corner, or in a signoff sim
    # with --at by the same point as this one
    here = Path(here).resolve()
    found = [folder for folder in (here.parent.parent / "model" / here.name, here.parent.parent / "model" / corner)
             if folder != here and (folder / SHARED).is_file()]
    if not found:
        return None
    other = found[0]
    path = other / SHARED
    made = path.stat().st_mtime
    if any((ROOT / source).stat().st_mtime > made for source in SHARED_SOURCES):
        return None
    try:
        theirs = (other / "header.spice").read_text(errors="replace"), (other / "cells.spice").read_text(errors="replace")
    except OSError:
        return None
    if header_lines(theirs[0]) != header_lines(header.read_text(errors="replace")):
        return None
    if cells(theirs[1]) != cells(netlist.read_text(errors="replace")):
        return None
    data = json.loads(path.read_text())
    print(f"characterisation: read from {path}", file=sys.stderr)
    return data["parameters"], data["points"]


def shared_characterise(folder):
    """The model bench's characterisation of this corner where it serves,
    else a characterisation here."""
    return model_characterisation() or characterise(folder)

