# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off and sweep runs
# ----------------------------------------------------------------------------
"""Writes the density and integrator plots of the datasheet into doc/plots
from the folders that `make signoff` leaves under build/signoff."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lulvox import blocks, measure  # noqa: E402

RUN = ROOT / "build/signoff/lulvox"
OUT = ROOT / "doc/plots"
CORNERS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


# ---------------------------------------------------------------- density error
def density_error():
    points = {}
    with open(RUN / "spec/values.csv") as file:
        for row in csv.DictReader(file):
            match = re.fullmatch(r"(\w+) xfs=(\S+)", row["where"])
            if row["row"] == "density" and match:
                points.setdefault(match[1], []).append((float(match[2]), float(row["value"])))
    if set(points) != set(CORNERS):
        raise SystemExit(f"density values missing at {sorted(set(CORNERS) - set(points))}")
    fig, axis = figure()
    for corner, color in CORNERS.items():
        xfs, error = zip(*sorted(points[corner]))
        axis.plot(xfs, error, "o-", color=color, label=corner)
    for limit in (-0.02, 0.02):
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("density error")
    axis.set_title("Bitstream density error, 256 clocks")
    axis.legend()
    save(fig, "density_error.png")


# ---------------------------------------------------------------- integrator transfer
def integrator_transfer():
    fig, axis = figure()
    for corner, color in CORNERS.items():
        table = measure.read_table(RUN / f"spec/integrator_gain/{corner}/integrator_gain.data", "v-sweep")
        axis.plot(table[blocks.first_present(table, blocks.X_PROBES)], table["v(int)"], color=color, label=corner)
    axis.plot([0, 1.3], [0, 1.3], color="black", linestyle=":", linewidth=1, label="OUT = X")
    axis.set_xlim(0.3, 0.65)
    axis.set_xlabel("X (V)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("Integrator inverter transfer")
    axis.legend()
    save(fig, "integrator_transfer.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    density_error()
    integrator_transfer()
