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
FORCE_OHM    = 1e3          # the characterisation decks' OUT forcing resistor
CHECK_AMPS   = 1e-6         # current through the lone rppd unit of model_ac.sp
BOLTZMANN    = 1.380649e-23

# Window of the agreement, as in the density bench
WINDOW_FIRST = 32
WINDOW_COUNT = 256

NAMES = ("vdd", "vmid", "r_vmid", "period", "rs", "cc", "rb", "rin", "vt", "gm", "gain", "rz",
         "c_int", "c_x", "c_out", "dac_high_v", "dac_high_r", "dac_low_v", "dac_low_r",
         "dac_rise_s", "dac_fall_s", "vth", "cmp_delay_s", "noise_v", "seed")

# Inner nets of the core as the extracted netlist names them, and as the schematic does
NODES = {
    "node_x":    ("xint_x", "xint.x"),
    "node_zero": ("xint_xnet_zero", "xint.xnet.zero"),
    "node_dac":  ("dac", "dac"),
    "node_high": ("xdac_high", "xdac.high"),
    "node_d":    ("xcmp_d", "xcmp.d"),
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
def dac_step(parameters):
    """OUT change between a clock of Q = 0 and a clock of Q = 1, in V. A one
    pulls the DAC's low current out of X and raises OUT."""
    high = (parameters["dac_high_v"] - parameters["vt"]) / parameters["dac_high_r"]
    low = (parameters["vt"] - parameters["dac_low_v"]) / parameters["dac_low_r"]
    step = (high + low) * parameters["period"] / parameters["c_int"]
    if not step > 0:
        raise ModelError("the DAC step is not positive")
    return step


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


def prepare(folder, netlist_cells):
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

    # DAC high side: the current into X from the DAC is the current out through Rin
    dac_current = -(v_in - v_x) / rin
    if not np.all(dac_current > 0):
        raise ModelError("the DAC high side does not drive current into X")
    rdac = float(np.median((v_dac - v_x) / dac_current))
    slope, intercept = fit_line(dac_current, v_x)
    dac_high_r, dac_high_v = -slope, intercept

    # VMID moves with the current that Rb takes from it
    bias_current = (v_in - v_vmid) / rb
    r_vmid, vmid = fit_line(bias_current, v_vmid)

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

    # Comparator threshold: D falls as OUT rises through it
    threshold = read_sweep(folder / "model_threshold.data", "v-sweep")
    t_out, t_d = column_of(threshold, "v(int)"), column_of(threshold, nodes["node_d"])
    falls, direction = crossings(t_out, t_d, vdd / 2)
    falls = falls[direction < 0]
    if len(falls) != 1:
        raise ModelError(f"D crosses half the supply {len(falls)} times going down, once expected")

    return {
        "vin_trip": float(trips[0]), "vt": vt, "gain": gain, "gm": gm, "rin": rin, "rb": rb,
        "rdac": rdac, "dac_high_v": dac_high_v, "dac_high_r": dac_high_r, "vmid": vmid,
        "r_vmid": max(r_vmid, 0.0), "vth": float(falls[0]),
    }


# ---------------------------------------------------------------- small signal and noise
def ac_points(folder, nodes, points, temperature):
    folder = Path(folder)
    ac = read_sweep(folder / "model_ac.data", "frequency")
    index = int(np.argmax(ac["frequency"]))
    omega = 2 * np.pi * ac["frequency"][index]
    v_in, v_x = column_of(ac, "v(in)")[index], column_of(ac, nodes["node_x"])[index]
    v_zero, v_out = column_of(ac, nodes["node_zero"])[index], column_of(ac, "v(int)")[index]
    v_dac = column_of(ac, nodes["node_dac"])[index]
    if not all(np.iscomplexobj(value) for value in (v_in, v_x, v_zero, v_out, v_dac)):
        raise ModelError("the AC data holds no complex node voltages")

    # X: Rin and Rdac bring current, Cx and Rz take it
    into_x = (v_in - v_x) / points["rin"] + (v_dac - v_x) / points["rdac"]
    across = v_x - v_zero
    matrix = np.array([[omega * v_x.imag, -across.real], [-omega * v_x.real, -across.imag]])
    c_x, g_zero = np.linalg.solve(matrix, [-into_x.real, -into_x.imag])

    # ZERO: the current of Rz charges C
    i_zero = g_zero * across
    c_int = float((i_zero / (1j * omega * (v_zero - v_out))).real)

    # OUT: C's current against the inverter and the load capacitance
    go = points["gm"] / points["gain"]
    matrix = np.array([[-v_x.real, omega * v_out.imag], [-v_x.imag, -omega * v_out.real]])
    gm_ac, c_out = np.linalg.solve(matrix, [-(i_zero.real - go * v_out.real), -(i_zero.imag - go * v_out.imag)])
    for name, value in (("C", c_int), ("Cx", c_x), ("Cout", c_out), ("Rz", 1 / g_zero)):
        if not value > 0:
            raise ModelError(f"the AC points give no positive {name}")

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

    return {"c_int": c_int, "c_x": float(c_x), "c_out": float(c_out), "rz": float(1 / g_zero),
            "gm_ac": float(gm_ac), "noise_rms": noise_rms, "rppd_noise_ratio": measured / thermal}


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
def timing(folder, nodes, points, vdd):
    table = read_table(Path(folder) / "model_tran.data")
    time = table["time"]
    clock, out = column_of(table, "v(clk)"), column_of(table, "v(int)")
    q, v_x, v_dac = column_of(table, "v(bs)"), column_of(table, nodes["node_x"]), column_of(table, nodes["node_dac"])
    d = column_of(table, nodes["node_d"])

    def at(instant, values):
        return float(np.interp(instant, time, values))

    expected = {100e-9: 1, 240e-9: 1, 300e-9: 0, 440e-9: 0, 490e-9: 1}
    for instant, level in expected.items():
        if (at(instant, q) > vdd / 2) != bool(level):
            raise ModelError(f"Q is not {level} at {instant * 1e9:.0f} ns in the timing run")

    def first(values, level, after, sign):
        found, direction = crossings(time, values, level)
        found = found[(direction == sign) & (found > after)]
        if len(found) == 0:
            raise ModelError(f"no crossing of {level:.3g} V after {after * 1e9:.0f} ns")
        return float(found[0])

    # DAC edges at the middle of their own swing, from the nominal clock edges
    low, high = at(240e-9, v_dac), at(440e-9, v_dac)
    middle = (low + high) / 2
    fall = first(v_dac, middle, 450e-9, -1) - 450e-9
    rise = first(v_dac, middle, 250e-9, 1) - 250e-9

    # Comparator delay from OUT crossing the threshold to D crossing half the
    # supply, less the clock pin's own delay, since the flip-flop samples D there
    up = first(d, vdd / 2, first(out, points["vth"], 120e-9, 1), -1) - first(out, points["vth"], 120e-9, 1)
    down = first(d, vdd / 2, first(out, points["vth"], 320e-9, -1), 1) - first(out, points["vth"], 320e-9, -1)
    clock_pin = first(clock, vdd / 2, 440e-9, 1) - 450e-9
    delay = (up + down) / 2 - clock_pin

    # DAC low side: X drives the DAC node through Rdac into the NMOS
    x_low, dac_low = at(240e-9, v_x), at(240e-9, v_dac)
    dac_low_r = points["rdac"] * x_low / (x_low - dac_low)
    if not (0 < fall < 20e-9 and 0 < rise < 20e-9 and 0 < delay < 60e-9 and dac_low_r > 0):
        raise ModelError(f"timing out of range: fall {fall:.3g} s, rise {rise:.3g} s, comparator {delay:.3g} s")
    return {"dac_fall_s": fall, "dac_rise_s": rise, "cmp_delay_s": delay, "cmp_up_s": up, "cmp_down_s": down,
            "dac_low_r": dac_low_r, "dac_low_v": 0.0}


# ---------------------------------------------------------------- characterisation
def characterise(folder):
    """Model parameters of the core at the corner of the environment."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    nodes = prepare(folder, ["lulvox_core"])

    spice(folder, "model_dc.sp")
    points = dc_points(folder, nodes, vdd)
    (folder / "model_point.inc").write_text(
        f".param vin_trip={points['vin_trip']:.9g} vt_point={points['vt']:.9g} vth_point={points['vth']:.9g}\n")
    spice(folder, "model_ac.sp")
    points.update(ac_points(folder, nodes, points, temperature))
    spice(folder, "model_tran.sp")
    points.update(timing(folder, nodes, points, vdd))

    # One noise sample a clock, held for the clock, has the band's noise power
    # when its variance is v^2 / (2 T B)
    noise_v = points["noise_rms"] / math.sqrt(2 * PERIOD_S * (BAND_HZ - NOISE_LOW_HZ))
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


def run_model(folder, parameters, clocks, level, amplitude=0.0, frequency=0.0, phase=0.0, name="loop"):
    """Bits after each clock edge and OUT at each edge, clocks 0 to clocks-1."""
    folder = Path(folder)
    program = folder / "lulvox_loop.vvp"
    if not program.is_file():
        program = compile_model(folder)
    parameter_file = folder / f"{name}.params"
    record = folder / f"{name}.record"
    write_parameters(parameter_file, parameters)
    if record.exists():
        record.unlink()
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}", f"+clocks={clocks}",
                           f"+record={record}", f"+level={level:.12g}", f"+amplitude={amplitude:.12g}",
                           f"+frequency={frequency:.12g}", f"+phase={phase:.12g}"],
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


def sine_drive(parameters, level_dbfs, frequency):
    """Source amplitude and starting phase for a sine of level_dbfs after the
    coupling network. The phase starts the coupling capacitor on its steady
    state, so that no decaying offset enters the record."""
    load = 1 / (1 / parameters["rin"] + 1 / (parameters["rb"] + parameters["r_vmid"]))
    resistance = parameters["rs"] + load
    omega = 2 * math.pi * frequency
    amplitude = 10 ** (level_dbfs / 20) * FULL_SCALE * parameters["vdd"]
    if parameters["cc"] > 0:
        tau = parameters["cc"] * resistance
        return amplitude * abs(1 + 1 / (1j * omega * tau)), math.atan(omega * tau)
    return amplitude, 0.0


def model_sndr(folder, parameters, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, tone_bin=TONE_BIN, name="loop"):
    frequency = tone_bin / (clocks * parameters["period"])
    amplitude, phase = sine_drive(parameters, level_dbfs, frequency)
    bits, _ = run_model(folder, parameters, clocks, parameters["vmid"], amplitude, frequency, phase, name)
    return sndr_db(bits_to_levels(bits), tone_bin, BAND_HZ, parameters["period"]), bits


# ---------------------------------------------------------------- benches
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ModelError("SIGNOFF_DIR names no run folder")
    return Path(folder)


def bench():
    folder = run_folder()
    parameters, points = characterise(folder)
    write_parameters(folder / "model.params", parameters)
    sndr, _ = model_sndr(folder, parameters)
    return {
        "sndr_db": sndr,
        "gain_db": 20 * math.log10(parameters["gain"]),
        "gm_us": parameters["gm"] * 1e6,
        "vt_mv": parameters["vt"] * 1e3,
        "vth_mv": parameters["vth"] * 1e3,
        "c_int_pf": parameters["c_int"] * 1e12,
        "rz_kohm": parameters["rz"] * 1e-3,
        "cmp_delay_ns": parameters["cmp_delay_s"] * 1e9,
        "noise_uv": points["noise_rms"] * 1e6,
    }


def transistor_window(folder, step):
    table = read_table(Path(folder) / "agreement.data")
    time, vdd = table["time"], float(np.median(column_of(table, "v(vdd)")))
    bits = sample_bits(time, column_of(table, "v(bs)"), vdd, WINDOW_FIRST, WINDOW_COUNT)
    start = CLOCK_EDGE_S + PERIOD_S * WINDOW_FIRST
    stop = start + PERIOD_S * WINDOW_COUNT
    out = column_of(table, "v(int)")
    if stop > time[-1]:
        raise ModelError("the transistor record ends before the window")
    ones = int(bits.sum())
    return {
        "density": density_with_state(ones, WINDOW_COUNT, np.interp(start, time, out), np.interp(stop, time, out), step),
        "ones": ones,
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
    step = dac_step(parameters)

    # Transistors: the core with its next stage, at the density bench's input
    (folder / "agreement_point.inc").write_text(f".param xfs={xfs:.9g}\n")
    shutil.copy(BENCHES / "input_level.inc", folder / "input_level.inc")
    spice(folder, "agreement.sp")
    transistors = transistor_window(folder, step)

    # Model: the same source level from the same reset
    clocks = WINDOW_FIRST + WINDOW_COUNT + 1
    bits, out = run_model(folder, parameters, clocks, transistors["vin"], name="agreement")
    window = bits[WINDOW_FIRST:WINDOW_FIRST + WINDOW_COUNT]
    model_density = density_with_state(int(window.sum()), WINDOW_COUNT, out[WINDOW_FIRST],
                                       out[WINDOW_FIRST + WINDOW_COUNT], step)
    model_edges = rising_bits(window)
    if transistors["edges"] == 0:
        raise ModelError("the transistor window has no rising edge to compare with")
    return {
        "density_diff": model_density - transistors["density"],
        "density_model": model_density,
        "density_transistors": transistors["density"],
        "ones_model": int(window.sum()),
        "ones_transistors": transistors["ones"],
        "edges_model": model_edges,
        "edges_transistors": transistors["edges"],
        "edges_diff_pct": 100.0 * (model_edges - transistors["edges"]) / transistors["edges"],
        "step_mv": step * 1e3,
    }


# ---------------------------------------------------------------- long records
def spectrum(parameter_file, clocks, tone_bin, output, plot):
    parameters = read_parameters(parameter_file)
    folder = Path(output).parent
    folder.mkdir(parents=True, exist_ok=True)
    sndr, bits = model_sndr(folder, parameters, LEVEL_DBFS, clocks, tone_bin, name="spectrum")
    levels = bits_to_levels(bits)
    count = len(levels)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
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
        axes.set_title(f"Model bitstream, {LEVEL_DBFS:g} dBFS, {clocks} clocks, Hann: SNDR {sndr:.1f} dB in 10 kHz")
        axes.set_ylim(-160, 5)
        axes.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plot, dpi=120)
    return {"sndr_db": sndr}


def sweep(parameter_file, levels, table, plot):
    parameters = read_parameters(parameter_file)
    rows = []
    for level in levels:
        sndr, _ = model_sndr(build_folder(), parameters, level, name=f"sweep_{abs(level):g}")
        rows.append((level, sndr))
        print(f"level {level:g} dBFS: SNDR {sndr:.2f} dB", flush=True)
    lines = ["# written by python3 -m lulvox.model sweep (make sndr-sweep): model SNDR in 10 kHz,",
             f"# {CLOCKS} clocks, tone bin {TONE_BIN}, Hann window, parameters {parameter_file}",
             "level_dbfs,sndr_db"]
    lines += [f"{level:g},{sndr:.2f}" for level, sndr in rows]
    Path(table).write_text("\n".join(lines) + "\n")
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o")
        axes.set_xlabel("Input level (dBFS)")
        axes.set_ylabel("SNDR in 10 kHz (dB)")
        axes.set_title("Model SNDR against input level, 991.8 Hz")
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plot, dpi=120)
    return {"sndr_peak_db": max(row[1] for row in rows)}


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
    level_sweep = commands.add_parser("sweep")
    level_sweep.add_argument("--params", required=True)
    level_sweep.add_argument("--levels", default="-60,-50,-40,-30,-20,-12,-6,-3,-1,0")
    level_sweep.add_argument("--table", default="doc/sndr_sweep.csv")
    level_sweep.add_argument("--plot")
    args = parser.parse_args(argv)

    if args.command == "bench":
        return report(bench)
    if args.command == "agreement":
        return report(agreement)
    if args.command == "spectrum":
        return report(lambda: spectrum(args.params, args.clocks, args.tone_bin, args.output, args.plot))
    levels = [float(word) for word in args.levels.split(",")]
    return report(lambda: sweep(args.params, levels, args.table, args.plot))


if __name__ == "__main__":
    sys.exit(main())
