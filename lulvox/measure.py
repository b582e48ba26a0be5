# ----------------------------------------------------------------------------
# measure.py    Figures of the whole-circuit benches from ngspice data
# ----------------------------------------------------------------------------
"""Each bench deck writes its waveforms with wrdata (one time column, named
vectors) into its run folder, and this module turns them into the figures
that the sign-off rows judge. Run as ``python3 -m lulvox.measure BENCH``."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- bench timing
CLOCK_EDGE_S = 50e-9    # first rising clock edge in lulvox_bench.inc
PERIOD_S     = 100e-9   # 10 MHz
SAMPLE_S     = 40e-9    # Q is read this long after each rising edge
FULL_SCALE   = 10 / 22  # of VDD: Rin over twice Rdac
LOAD_OHM     = 470.0
SOURCE_OHM   = 1e3      # the benches' source resistance
PROBE_AMPS   = 1e-6     # current through each lone resistor unit of the density bench
RIN_UNITS    = 10       # rppd units of Rin
RB_UNITS     = 5        # rhigh units of Rb


class MeasureError(Exception):
    """The data cannot give the figure."""


# ---------------------------------------------------------------- reading
def read_table(path, scale="time", least=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    whose first column is named scale and rises, or, where scale is None,
    any first column (an operating point's). wrdata writes a complex vector
    as two adjacent columns under one name, real part first, and they come
    back as one complex column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or scale is not None and header[0] != scale:
        raise MeasureError(f"{path}: no header line naming {scale or 'the vectors'}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} samples")

    columns = np.array(rows).T
    table = {header[0]: columns[0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in table:
            raise MeasureError(f"{path}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    if scale is not None and np.any(np.diff(table[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not rise")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} in the data")
    return table[name]


def window_mean(time, values, start, stop):
    """Time average over [start, stop], which must lie inside the record."""
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


# ---------------------------------------------------------------- bitstream
def logic_levels(time, values, high, instants, name="Q"):
    """A logic node read at the instants, as 0 or 1. A reading within 10 %
    of the supply from half the supply, or past the record's end, fails."""
    if instants[-1] > time[-1]:
        raise MeasureError("the record ends before the last clock of the window")
    levels = np.interp(instants, time, values)
    undecided = np.abs(levels - high / 2) < 0.1 * high
    if np.any(undecided):
        raise MeasureError(f"{name} is between the rails at {instants[undecided][0]:g} s")
    return (levels > high / 2).astype(int)


def sample_bits(time, q, high, first, count):
    """Q read SAMPLE_S after the rising edges first .. first+count-1, as 0 or 1."""
    instants = CLOCK_EDGE_S + PERIOD_S * np.arange(first, first + count) + SAMPLE_S
    return logic_levels(time, q, high, instants)


def rising_bits(bits):
    """Count of 0 to 1 steps inside the window. A first-order loop gives
    count * min(d, 1 - d) of them, and runs of equal bits give fewer."""
    bits = np.asarray(bits)
    return int(np.sum((bits[1:] == 1) & (bits[:-1] == 0)))


# Window of the density bench, clocks after the first rising edge. RUN
# rises at edge 34, so the bridge closes the loop over every counted clock.
DENSITY_FIRST = 40
DENSITY_COUNT = 256


def running_over(time, run, high, start, stop):
    """Fails unless RUN is high from start to stop."""
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or not np.all(run[inside] > high / 2):
        raise MeasureError("RUN is not high over the whole window")


def density(table, first=DENSITY_FIRST, count=DENSITY_COUNT):
    time, vdd = column(table, "time"), column(table, "v(vdd)")
    xfs = float(np.median(column(table, "v(xfsn)")))
    bits = sample_bits(time, column(table, "v(bs)"), float(np.median(vdd)), first, count)
    start = CLOCK_EDGE_S + PERIOD_S * first
    stop = start + PERIOD_S * count
    running_over(time, column(table, "v(xdut.run)"), float(np.median(vdd)), start, stop)
    ones = int(bits.sum())
    error = ones / count - (0.5 + 0.5 * xfs)
    source = window_mean(time, column(table, "v(inp)") - column(table, "v(in)"), start, stop) / SOURCE_OHM
    return {
        "density": ones / count,
        "error": error,
        "ones": ones,
        "edges": rising_bits(bits),
        "vmid": window_mean(time, column(table, "v(vmid)"), start, stop),
        "int_mean": window_mean(time, column(table, "v(xdut.int)"), start, stop),
        "source_na": source * 1e9,
        "coupled_error": error + coupled_shift(table, source, float(np.median(vdd))),
    }


def coupled_shift(table, source, vdd):
    """Density change when a coupling capacitor stops the source's mean
    current. IN then moves by the current times Rb parallel to Rin, and the
    current in Rin by that over Rin."""
    rin = RIN_UNITS * float(np.median(column(table, "v(rchk_ppd)"))) / PROBE_AMPS
    rb = RB_UNITS * float(np.median(column(table, "v(rchk_high)"))) / PROBE_AMPS
    if not rin > 0 or not rb > 0:
        raise MeasureError("the resistor probes give no positive Rin and Rb")
    return -source * (rin * rb / (rin + rb)) / (2 * FULL_SCALE * vdd)


# ---------------------------------------------------------------- supply rejection
STEP_BEFORE = 32       # first clock of the window before the VDD step
STEP_AFTER  = 332      # and after it, 32 clocks past the step
STEP_COUNT  = 256


def supply_step(table, before=STEP_BEFORE, after=STEP_AFTER, count=STEP_COUNT):
    """Density change across the VDD step with the source held, as the
    input change that would cause it and as a rejection in dB."""
    time, vdd = column(table, "time"), column(table, "v(vdd)")
    if before + count > after:
        raise MeasureError("the two windows overlap")
    start, stop = CLOCK_EDGE_S + PERIOD_S * before, CLOCK_EDGE_S + PERIOD_S * (after + count)
    supply_before = window_mean(time, vdd, start, start + PERIOD_S * count)
    supply_after = window_mean(time, vdd, stop - PERIOD_S * count, stop)
    step = supply_after - supply_before
    if abs(step) < 1e-3:
        raise MeasureError(f"VDD steps by {step * 1e3:.3g} mV, no step to measure")
    q = column(table, "v(bs)")
    first = sample_bits(time, q, supply_before, before, count)
    second = sample_bits(time, q, supply_after, after, count)
    shift = (second.sum() - first.sum()) / count
    if shift == 0:
        raise MeasureError(f"the density does not move by one count of {count} across the step")
    input_change = 2 * FULL_SCALE * supply_before * shift
    return {
        "step_mv": step * 1e3,
        "density_before": first.sum() / count,
        "density_after": second.sum() / count,
        "input_per_supply": input_change / step,
        "rejection_db": 20 * math.log10(abs(step) / abs(input_change)),
    }


# ---------------------------------------------------------------- supplies and load
def core_current(table, first=50, count=100):
    time = column(table, "time")
    start = CLOCK_EDGE_S + PERIOD_S * first
    idd = -window_mean(time, column(table, "i(vdd)"), start, start + PERIOD_S * count)
    if idd <= 0:
        raise MeasureError("the core supply delivers no current")
    return {"idd_ua": idd * 1e6}


def rising_edge(time, values, level):
    above = np.nonzero(values > level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"no rising crossing of {level:g}")
    i = above[0]
    return float(time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1]))


def efficiency(table, settle=100, count=200):
    """Load power from the mean load current, over the mean VDDO power, from
    settle clocks after the sequencer's RUN rises."""
    time = column(table, "time")
    run_at = rising_edge(time, column(table, "v(xdut.run)"), float(np.median(column(table, "v(vdd)"))) / 2)
    start = run_at + PERIOD_S * settle
    stop = start + PERIOD_S * count
    load = window_mean(time, column(table, "v(outp)") - column(table, "v(coil)"), start, stop) / LOAD_OHM
    figures = stage_figures(time, column(table, "v(vddo)"), column(table, "i(vddo)"), load, start, stop)

    # Density over the same window, with the bridge switching
    first = math.ceil((start - CLOCK_EDGE_S) / PERIOD_S - 1e-6)
    bits = sample_bits(time, column(table, "v(bs)"), float(np.median(column(table, "v(vdd)"))), first, count)
    xfs = float(np.median(column(table, "v(xfsn)")))
    figures["ones"] = int(bits.sum())
    figures["density_error"] = bits.sum() / count - (0.5 + 0.5 * xfs)
    return figures


def stage_figures(time, vddo, iddo, load, start, stop):
    """Efficiency and currents from the mean load current and the VDDO waveforms.
    Both benches run at +0.5 FS, so the load current must flow from OUTP to OUTN."""
    if not load > 0:
        raise MeasureError("no load current from OUTP to OUTN")
    current = -window_mean(time, iddo, start, stop)
    power = window_mean(time, -iddo * vddo, start, stop)
    if current <= 0 or power <= 0:
        raise MeasureError("the output stage draws no supply current")
    return {
        "eff_pct": 100 * LOAD_OHM * load * load / power,
        "iload_ma": load * 1e3,
        "iddo_ua": current * 1e6,
    }


# ---------------------------------------------------------------- power-up
POWERUP_CLOCKS = 20    # clocks after RUN over which the receiver current is read


def powerup(table, clocks=POWERUP_CLOCKS):
    """Receiver current over the first clocks after RUN rises, and how far
    IN still is from VMID at that instant."""
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    final = float(vdd[-1])
    if final < 0.5:
        raise MeasureError("no supply at the end of the record")
    run_at = rising_edge(time, column(table, "v(xdut.run)"), final / 2)
    stop = run_at + PERIOD_S * clocks
    if stop > time[-1]:
        raise MeasureError(f"the record ends before {clocks} clocks after RUN")

    load = (column(table, "v(outp)") - column(table, "v(coil)")) / LOAD_OHM
    after = (time >= run_at) & (time <= stop)
    offset = float(np.interp(run_at, time, column(table, "v(in)") - column(table, "v(vmid)")))
    return {
        "run_us": run_at * 1e6,
        "iload_peak_ua": float(np.max(np.abs(load[after]))) * 1e6,
        "iload_mean_ua": abs(window_mean(time, load, run_at, stop)) * 1e6,
        "in_offset_mv": offset * 1e3,
    }


def powerup_plot(table, path):
    """IN against VMID over the whole run, and the receiver current after RUN."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = column(table, "time")
    run_at = rising_edge(time, column(table, "v(xdut.run)"), float(column(table, "v(vdd)")[-1]) / 2)
    offset = column(table, "v(in)") - column(table, "v(vmid)")
    load = (column(table, "v(outp)") - column(table, "v(coil)")) / LOAD_OHM

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5))
    step = max(1, len(time) // 20000)
    upper.semilogy(time[::step] * 1e6, np.abs(offset[::step]) * 1e3, lw=1)
    upper.axvline(run_at * 1e6, color="k", ls="--", lw=0.8)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("|IN - VMID| (mV)")
    upper.set_title("Power-up, Cc 1.04 nF (160 us), HOLD 8192 clocks, tt")
    upper.grid(alpha=0.3)

    near = time >= run_at - 10 * PERIOD_S
    lower.plot((time[near] - run_at) * 1e6, load[near] * 1e3, lw=0.8)
    lower.set_xlabel("time after RUN (us)")
    lower.set_ylabel("receiver current (mA)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# ---------------------------------------------------------------- command line
def command_line(prog, figures, argv=None):
    """Runs the figure function of one bench on BENCH.data in its run folder."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=list(figures))
    parser.add_argument("--data", help="wrdata file (default: BENCH.data in $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="power-up only: write the plot to this PNG (needs matplotlib)")
    args = parser.parse_args(argv)

    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.bench}.data"
    if args.plot and args.bench != "powerup":
        parser.error("--plot serves the powerup bench only")

    def compute():
        table = read_table(data)
        if args.plot:
            powerup_plot(table, args.plot)
        return figures[args.bench](table)

    return report(compute)


def main(argv=None):
    figures = {"density": density, "core_current": core_current, "efficiency": efficiency,
               "powerup": powerup, "supply_step": supply_step}
    return command_line("python3 -m lulvox.measure", figures, argv)


def report(compute):
    """Prints the figures as name = value, or one error line and returns 1."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
