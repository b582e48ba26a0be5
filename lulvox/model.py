# ----------------------------------------------------------------------------
# model.py    Loop model parameters, runs, SNDR and agreement
# ----------------------------------------------------------------------------
"""The model bench characterises the core and the output stage at the corner
that signoff gives it, writes the parameters of the real-number loop model
into its run folder, runs the model in Icarus with the loop closed around the
bridge and prints the SNDR of the bitstream and of the receiver current. The
agreement bench characterises the same way, reads the density bench's run
of the macro at the same corner and level, runs the model from the same reset
and compares both densities.
Run as ``python3 -m lulvox.model bench`` or ``agreement``; ``spectrum``,
``sweep``, ``cells`` and ``grounds`` make the long records of the datasheet."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lulvox.characterise import (BAND_HZ, ModelError, characterise, column_of, save_characterisation,
                                 shared_characterise, stage_names)
from lulvox.measure import (CLOCK_EDGE_S, FULL_SCALE, LOAD_OHM, PERIOD_S, MeasureError, read_table,
                            rising_bits, running_over, sample_bits, window_mean)
from lulvox.shared_run import density_record

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# ---------------------------------------------------------------- record and measurement
CLOCKS       = 131072
TONE_BIN     = 13           # 991.8 Hz, a prime count of cycles in the record
LEVEL_DBFS   = -6.0
DC_BINS      = 2            # bins 0 and 1 hold the Hann window's DC lobe
TONE_LOBE    = 1            # a coherent tone fills its bin and one each side

# ---------------------------------------------------------------- application values
# Speech levels of the noise floor, the supply cell and the silence run
FLOOR_LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0)
CELL_OHM     = 10.0         # one zinc-air cell feeding all three supplies
SILENCE_TAUS = 5            # coupling time constants in the silence window
SILENCE_SKIP = 4000         # clocks before the silence window
FILTER_S     = 1e-3         # core supply filter of the application circuit, 47 ohm and 22 uF
HOLD_CLOCKS  = 34           # RUN high from this edge on, as at HOLD 00
RIN_OVER_RDAC = 10 / 11     # unit counts of Rin and Rdac

# Window of the agreement, clocks 8 to 135 after RUN is high. The state
# correction makes the density of a window continuous, so 128 clocks
# resolve it far inside the row's 0.01 at half the cost of 256.
WINDOW_FIRST  = HOLD_CLOCKS + 8
WINDOW_COUNT  = 128

NAMES = ("vdd", "vmid", "r_vmid", "period", "rs", "cc", "rb", "rin", "vt", "gm", "gain", "rz",
         "c_int", "c_x", "c_out", "dac_high_v", "dac_high_r", "dac_low_v", "dac_low_r",
         "dac_rise_s", "dac_fall_s", "bias_v", "bias_r", "vth", "cmp_trip", "cmp_gain", "cmp_low", "cmp_high",
         "cmp_tau_s", "cmp_delay_s", "noise_v", "seed", "fb_high_r", "fb_low_r", "bias_vddo", "q_rise_s",
         "q_fall_s", "core_a", "ron_p", "ron_n", "edge_charge", "bias_bridge") + stage_names()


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
    """The measured step of a running window, or, where its bits strictly
    alternate and cannot tell the step from the feedthrough, the step of
    OUTN's two currents at the trip point over C. An alternating window of
    an even count ends where it starts, so the state correction hardly uses
    it. Returns the step and whether it was measured."""
    if np.linalg.matrix_rank(step_design(bits)) == 3:
        return measured_step(bits, out), True
    vt = parameters["vt"]
    current = (parameters["vdd"] - vt) / parameters["fb_high_r"] + vt / parameters["fb_low_r"]
    return current * parameters["period"] / parameters["c_int"], False


def density_with_state(ones, count, out_start, out_stop, step):
    """Density of a window whose integrator state moved from out_start to
    out_stop. A rise of OUT stands for ones that the input did not call for,
    so it is taken off the count."""
    if count <= 0 or not step > 0:
        raise ModelError("a window needs clocks and a positive feedback step")
    return (ones - (out_stop - out_start) / step) / count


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


def run_loop(folder, parameters, clocks, level, amplitude=0.0, frequency=0.0, phase=0.0, name="loop",
             cell_ohm=0.0, filter_s=0.0, ground_ohm=0.0, hold=HOLD_CLOCKS):
    """Bits after each clock edge, OUT at each edge and the receiver current
    over each clock, clocks 0 to clocks-1. RUN rises after hold clocks, and
    0 keeps it low. A cell_ohm above zero supplies the macro from a cell of
    that resistance, a filter_s above zero filters VDD from it, and a
    ground_ohm above zero lifts the macro's ground above the source's
    reference by the cell's current."""
    folder = Path(folder)
    program = compile_model(folder)
    parameter_file = folder / f"{name}.params"
    record = folder / f"{name}.record"
    write_parameters(parameter_file, parameters)
    if record.exists():
        record.unlink()
    settings = {"clocks": clocks, "hold": hold, "level": level, "amplitude": amplitude, "frequency": frequency,
                "phase": phase, "cell": cell_ohm, "filter": filter_s, "ground": ground_ohm}
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}", f"+record={record}"]
                          + [f"+{key}={value:.12g}" for key, value in settings.items()],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not record.is_file():
        raise ModelError(f"the model run failed, see {folder / (name + '.log')}")
    return read_record(record, clocks)


def run_model(*args, **kwargs):
    """Bits and OUT of run_loop."""
    bits, out, _ = run_loop(*args, **kwargs)
    return bits, out


def read_record(path, clocks):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ModelError(f"{path}: unreadable record") from None
    if data.shape != (clocks, 3) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {clocks} lines of a bit, OUT and the receiver current")
    bits = data[:, 0]
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{path}: a bit is neither 0 nor 1")
    return bits.astype(int), data[:, 1], data[:, 2]


def ideal_stage(parameters):
    """The same parameters with an output stage of no switch drop, no
    drivers' charge and one OUTN delay, the mean of both tables, for every
    edge and current."""
    ideal = dict(parameters)
    delays = [name for name in stage_names() if name.startswith("outn_")]
    mean = float(np.mean([parameters[name] for name in delays]))
    ideal.update({name: mean for name in delays})
    ideal.update({"ron_p": 0.0, "ron_n": 0.0, "edge_charge": 0.0})
    return ideal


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


def tone(folder, parameters, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, tone_bin=TONE_BIN, name="loop", **network):
    """Bits and clock-mean receiver current of a coherent sine at level_dbfs.
    The network keywords are those of run_loop."""
    frequency = tone_bin / (clocks * parameters["period"])
    amplitude, phase = sine_drive(parameters, level_dbfs, frequency)
    bits, _, current = run_loop(folder, parameters, clocks, parameters["vmid"], amplitude, frequency, phase, name,
                                **network)
    return bits, current


def model_sndr(folder, parameters, level_dbfs=LEVEL_DBFS, clocks=CLOCKS, tone_bin=TONE_BIN, name="loop", **network):
    bits, _ = tone(folder, parameters, level_dbfs, clocks, tone_bin, name, **network)
    return sndr_db(bits_to_levels(bits), tone_bin, BAND_HZ, parameters["period"]), bits


def receiver_sndr(folder, parameters, name="receiver", **network):
    """SNDR of the bitstream and of the clock-mean receiver current of the
    -6 dBFS tone."""
    bits, current = tone(folder, parameters, name=name, **network)
    return (sndr_db(bits_to_levels(bits), TONE_BIN, BAND_HZ, parameters["period"]),
            sndr_db(current, TONE_BIN, BAND_HZ, parameters["period"]))


def receiver_loss(folder, parameters, ground_ohm=0.0, name="receiver"):
    """Receiver SNDR with every supply on the 10 ohm cell, VDD through the
    application filter and the given shared ground, that SNDR less the one
    of an ideal output stage on ideal supplies, and the bitstream's SNDR of
    the first run."""
    bitstream, receiver = receiver_sndr(folder, parameters, name, cell_ohm=CELL_OHM, filter_s=FILTER_S,
                                        ground_ohm=ground_ohm)
    _, ideal = receiver_sndr(folder, ideal_stage(parameters), name + "_ideal")
    return receiver, receiver - ideal, bitstream, ideal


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


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench():
    folder = run_folder()
    parameters, points = characterise(folder)
    write_parameters(folder / "model.params", parameters)
    save_characterisation(folder, parameters, points)
    characterised = cpu_seconds()

    sndr, _ = model_sndr(folder, parameters)
    floor, floor_level, _ = noise_floor(folder, parameters)
    cell, _ = model_sndr(folder, parameters, name="cell", cell_ohm=CELL_OHM)

    # The filtered run gives both the bitstream's figure and the receiver's
    receiver, loss, filtered, ideal = receiver_loss(folder, parameters, name="filtered")
    print(f"CPU time: {characterised:.0f} s of characterisation, {cpu_seconds() - characterised:.0f} s of model")
    delays = [points[name] for name in stage_names() if name.startswith("outn_")]
    return {
        "sndr_db": sndr,
        "floor_dbfs": floor,
        "floor_level_dbfs": floor_level,
        "sndr_cell_db": cell,
        "sndr_filtered_db": filtered,
        "receiver_sndr_db": receiver,
        "receiver_ideal_db": ideal,
        "receiver_loss_db": loss,
        "gain_db": 20 * math.log10(parameters["gain"]),
        "gm_us": parameters["gm"] * 1e6,
        "vt_mv": parameters["vt"] * 1e3,
        "vth_mv": parameters["vth"] * 1e3,
        "c_int_pf": parameters["c_int"] * 1e12,
        "rz_kohm": parameters["rz"] * 1e-3,
        "cmp_tau_ns": parameters["cmp_tau_s"] * 1e9,
        "noise_uv": points["noise_rms"] * 1e6,
        "rppd_noise_ratio": points["rppd_noise_ratio"],
        "core_ua": parameters["core_a"] * 1e6,
        "fb_high_kohm": parameters["fb_high_r"] * 1e-3,
        "fb_low_kohm": parameters["fb_low_r"] * 1e-3,
        "ron_p_ohm": parameters["ron_p"],
        "ron_n_ohm": parameters["ron_n"],
        "outn_delay_ns": float(np.mean(delays)) * 1e9,
        "outn_spread_ps": (max(delays) - min(delays)) * 1e12,
        "edge_skew_ps": points["edge_skew_s"] * 1e12,
        "edge_charge_pc": parameters["edge_charge"] * 1e12,
    }


def silence():
    """Short bench of the network at rest: the density at silence behind the
    coupling capacitor and the full scale that Rin and Rdac set, against
    its design value Rin VDD / (2 Rdac) = 10/22 VDD."""
    folder = run_folder()
    parameters, points = shared_characterise(folder)
    write_parameters(folder / "silence.params", parameters)
    error, clocks = silence_error(folder, parameters)
    ratio = parameters["rin"] / points["rdac"]
    return {
        "silence_error": error,
        "silence_clocks": clocks,
        "rin_kohm": parameters["rin"] * 1e-3,
        "rdac_kohm": points["rdac"] * 1e-3,
        "full_scale_error_pct": 100.0 * (ratio / RIN_OVER_RDAC - 1.0),
    }


def transistor_window(path, vdd):
    table = read_table(path)
    time = table["time"]
    bits = sample_bits(time, column_of(table, "v(bs)"), vdd, WINDOW_FIRST, WINDOW_COUNT)
    edges = CLOCK_EDGE_S + PERIOD_S * np.arange(WINDOW_FIRST, WINDOW_FIRST + WINDOW_COUNT + 1)
    if edges[-1] > time[-1]:
        raise ModelError("the transistor record ends before the window")
    running_over(time, column_of(table, "v(xdut.run)"), vdd, edges[0], edges[-1])
    load = (column_of(table, "v(outp)") - column_of(table, "v(coil)")) / LOAD_OHM
    return {
        "bits": bits,
        "out": np.interp(edges, time, column_of(table, "v(xdut.int)")),
        "edges": rising_bits(bits),
        "load": window_mean(time, load, edges[0], edges[-1]),
        "vin": float(np.median(column_of(table, "v(inp)"))),
    }


def agreement():
    folder = run_folder()
    xfs = float(os.environ.get("SIGNOFF_XFS", "nan"))
    if not math.isfinite(xfs):
        raise ModelError("SIGNOFF_XFS gives no input level")

    # Transistors: the density bench's run of the macro at this corner and
    # level, whose sequencer raises RUN as the model's testbench does. The
    # wait for it comes first, so that the model bench has characterised
    # this corner by the end of it.
    try:
        record = density_record(xfs)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    print(f"record: {record}", file=sys.stderr)

    parameters, _ = shared_characterise(folder)
    parameters.update({"cc": 0.0, "noise_v": 0.0})
    write_parameters(folder / "agreement.params", parameters)
    transistors = transistor_window(record, parameters["vdd"])

    # Model: the same source level from the same reset, RUN at the same clock
    clocks = WINDOW_FIRST + WINDOW_COUNT + 1
    bits, out, current = run_loop(folder, parameters, clocks, transistors["vin"], name="agreement_model")
    window, window_out = bits[WINDOW_FIRST:WINDOW_FIRST + WINDOW_COUNT], out[WINDOW_FIRST:]
    load = float(np.mean(current[WINDOW_FIRST:WINDOW_FIRST + WINDOW_COUNT]))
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
        "load_model_ma": load * 1e3,
        "load_transistors_ma": transistors["load"] * 1e3,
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


def ground_sweep(parameter_files, resistances, table, sndr_min=60.0, loss_min=-1.0):
    """Receiver SNDR and its loss against the ideal output stage at -6 dBFS,
    with every supply on the 10 ohm cell and VDD filtered, against the shared
    ground, for each corner's parameter file, given as CORNER=FILE. Gives
    the largest resistance up to which every corner holds both bars."""
    corners = corner_parameters(parameter_files)
    resistances = sorted(resistances)
    if not resistances or resistances[0] < 0:
        raise ModelError("the ground sweep needs resistances of 0 ohm or more")
    results = {}
    for corner, parameters in corners.items():
        _, ideal = receiver_sndr(build_folder(), ideal_stage(parameters), f"ground_{corner}_ideal")
        for ohms in resistances:
            _, receiver = receiver_sndr(build_folder(), parameters, f"ground_{corner}_{ohms:g}", cell_ohm=CELL_OHM,
                                        filter_s=FILTER_S, ground_ohm=ohms)
            results[corner, ohms] = (receiver, receiver - ideal)
            print(f"{corner} {ohms:g} ohm: receiver SNDR {receiver:.2f} dB, {receiver - ideal:+.2f} dB", flush=True)
    lines = ["# written by python3 -m lulvox.model grounds (make ground-sweep): receiver current SNDR in",
             f"# 10 kHz (dB) at {LEVEL_DBFS:g} dBFS, {CLOCKS} clocks, every supply on a {CELL_OHM:g} ohm cell and VDD",
             f"# through the {FILTER_S * 1e3:g} ms filter, against the ground shared with the source's reference,",
             "# and the loss against an ideal output stage on ideal supplies,",
             f"# parameters {' '.join(parameter_files)}",
             ",".join(["ground_ohm"] + [f"{corner}_{kind}" for corner in corners for kind in ("sndr_db", "loss_db")])]
    lines += [",".join([f"{ohms:g}"] + [f"{value:.2f}" for corner in corners for value in results[corner, ohms]])
              for ohms in resistances]
    Path(table).write_text("\n".join(lines) + "\n")

    held = [ohms for ohms in resistances
            if all(results[corner, ohms][0] >= sndr_min and results[corner, ohms][1] >= loss_min for corner in corners)]
    largest = -1.0
    for ohms in resistances:
        if ohms not in held:
            break
        largest = ohms
    figures = {f"sndr_{corner}_{ohms:g}_db": results[corner, ohms][0] for corner, ohms in results}
    figures["ground_limit_ohm"] = largest
    return figures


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
    commands.add_parser("silence")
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
    grounds = commands.add_parser("grounds")
    grounds.add_argument("--params", required=True, action="append", help="CORNER=FILE, once a corner")
    grounds.add_argument("--ohms", default="0,0.1,0.2,0.3,0.5,0.7,1")
    grounds.add_argument("--table", default="doc/ground_sweep.csv")
    args = parser.parse_args(argv)

    if args.command == "bench":
        return report(bench)
    if args.command == "agreement":
        return report(agreement)
    if args.command == "silence":
        return report(silence)
    if args.command == "spectrum":
        return report(lambda: spectrum(args.params, args.clocks, args.tone_bin, args.output, args.plot, args.level))
    if args.command in ("cells", "grounds"):
        resistances = [float(word) for word in args.ohms.split(",")]
        sweep_of = cell_sweep if args.command == "cells" else ground_sweep
        return report(lambda: sweep_of(args.params, resistances, args.table))
    levels = [float(word) for word in args.levels.split(",")]
    return report(lambda: sweep(args.params, levels, args.table, args.plot))


if __name__ == "__main__":
    sys.exit(main())
