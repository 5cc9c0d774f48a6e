#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet: datasheet curves from the waveform tables
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from trace import TraceError, waves

BAND = (2.70, 2.90)
SETTLE_BAND = (2.65, 2.95)
LOADSTEP_FROM = 1.5e-6
VDD_MIN = 1.62
EFFICIENCY_COLUMNS = ["iload_ua", "efficiency_pct", "idd_avg_ua", "rail_mean_v", "ripple_pp_mv"]

REGULATE = ["v(RAIL)", "v(VDD)", "v(xdut.EN1)", "v(xdut.EN2)", "v(xdut.EN3)", "v(xdut.EN4)"]
STARTUP = ["v(RAIL)", "v(VDD)", "v(xdut.WARM)"]
LOADSTEP = ["v(RAIL)", "v(VDD)", "i(Vsink)"]

TITLE_SIZE = 9
LABEL_SIZE = 8


class TableError(Exception):
    """A table that is missing, short or garbled."""


# --- Tables -------------------------------------------------------------------
def load_efficiency(path):
    """Run line and columns of the efficiency table."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as err:
        raise TableError(f"cannot read {path}: {err.strerror}") from err
    if len(lines) < 2 or not lines[0].startswith("#"):
        raise TableError(f"{path}: the first line does not name the run")
    run = lines[0].lstrip("#").strip()
    if lines[1].split(",") != EFFICIENCY_COLUMNS:
        raise TableError(f"{path}: the column line is not {','.join(EFFICIENCY_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(EFFICIENCY_COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, want {len(EFFICIENCY_COLUMNS)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as err:
            raise TableError(f"{path}:{number}: {err}") from err
        if not all(math.isfinite(v) for v in values):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} loads, want two or more")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TableError(f"{path}: loads are not in rising order")
    return run, {n: data[:, i] for i, n in enumerate(EFFICIENCY_COLUMNS)}


def segments(columns):
    """Number of enables above half the supply."""
    half = 0.5 * columns["v(VDD)"]
    return sum((columns[f"v(xdut.EN{k})"] > half).astype(int) for k in range(1, 5))


# --- Figures ------------------------------------------------------------------
def new_figure(plt, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return fig, list(axes[:, 0])


def shade(ax, band, label):
    ax.axhspan(band[0], band[1], color="tab:green", alpha=0.12, lw=0, label=label)
    for level in band:
        ax.axhline(level, color="tab:green", lw=0.8, ls="--")


def style(ax):
    ax.tick_params(labelsize=LABEL_SIZE)
    ax.grid(True, lw=0.4, alpha=0.5)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def plot_rail(plt, regulate, path):
    fig, axes = new_figure(plt, rows=2)
    for ax, (load, (time, columns)) in zip(axes, regulate.items()):
        ax.plot(time * 1e6, columns["v(RAIL)"], lw=0.8, color="tab:blue", label="rail")
        shade(ax, BAND, "2.70..2.90 V")
        ax.set_ylabel(f"rail (V), {load[:-1]} uA", fontsize=LABEL_SIZE)
        style(ax)
        count = ax.twinx()
        count.step(time * 1e6, segments(columns), where="post", lw=0.6, color="tab:orange")
        count.set_ylim(-0.5, 8.5)
        count.set_yticks([0, 1, 2, 4])
        count.set_ylabel("segments", fontsize=LABEL_SIZE, color="tab:orange")
        count.tick_params(labelsize=LABEL_SIZE)
    axes[0].legend(fontsize=LABEL_SIZE - 1, loc="lower right")
    axes[-1].set_xlabel("time (us)", fontsize=LABEL_SIZE)
    axes[0].set_title("regulate, tt, extracted core: rail and driven segments at 10 and 100 uA",
                      fontsize=TITLE_SIZE)
    save(fig, path)
    plt.close(fig)


def plot_startup(plt, startup, path):
    time, columns = startup
    fig, axes = new_figure(plt)
    ax = axes[0]
    ax.plot(time * 1e6, columns["v(RAIL)"], lw=0.8, color="tab:blue", label="rail")
    ax.plot(time * 1e6, columns["v(VDD)"], lw=0.8, color="tab:red", label="VDD")
    ax.plot(time * 1e6, columns["v(xdut.WARM)"], lw=0.8, color="tab:purple", label="WARM")
    shade(ax, SETTLE_BAND, "settling band 2.65..2.95 V")
    # settling time counts from here
    crossing = np.nonzero(columns["v(VDD)"] >= VDD_MIN)[0]
    if crossing.size:
        ax.axvline(time[crossing[0]] * 1e6, color="grey", lw=0.8, ls=":", label="VDD = 1.62 V")
    ax.set_xlabel("time (us)", fontsize=LABEL_SIZE)
    ax.set_ylabel("V", fontsize=LABEL_SIZE)
    ax.legend(fontsize=LABEL_SIZE - 1, loc="upper left")
    style(ax)
    ax.set_title("startup, tt, extracted core: VDD ramp 0..1.8 V in 10 us, 100 uA",
                 fontsize=TITLE_SIZE)
    save(fig, path)
    plt.close(fig)


def plot_loadstep(plt, loadstep, path):
    time, columns = loadstep
    # the bench's own window: before it the IP warms up from a 1.30 V supply
    inside = time >= LOADSTEP_FROM
    time, columns = time[inside] * 1e6, {n: v[inside] for n, v in columns.items()}
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": [2, 1, 1]})
    rail, supply, load = axes
    rail.plot(time, columns["v(RAIL)"], lw=0.8, color="tab:blue", label="rail")
    shade(rail, BAND, "2.70..2.90 V")
    rail.set_ylabel("rail (V)", fontsize=LABEL_SIZE)
    rail.legend(fontsize=LABEL_SIZE - 1, loc="lower left")
    supply.plot(time, columns["v(VDD)"], lw=0.8, color="tab:red")
    supply.set_ylabel("VDD (V)", fontsize=LABEL_SIZE)
    load.plot(time, columns["i(Vsink)"] * 1e6, lw=0.8, color="tab:purple")
    load.set_ylabel("load (uA)", fontsize=LABEL_SIZE)
    load.set_xlabel("time (us)", fontsize=LABEL_SIZE)
    for ax in axes:
        style(ax)
    rail.set_title("loadstep, tt, extracted core: 10..100 uA step, 100 mV 1 MHz square on VDD,"
                   " 1.5..5 us", fontsize=TITLE_SIZE)
    save(fig, path)
    plt.close(fig)


def plot_efficiency(plt, efficiency, path):
    run, columns = efficiency
    fig, axes = new_figure(plt)
    ax = axes[0]
    load = columns["iload_ua"]
    ax.plot(load, columns["efficiency_pct"], "o-", ms=4, lw=1, color="tab:blue")
    ax.set_xlabel("load (uA)", fontsize=LABEL_SIZE)
    ax.set_ylabel("efficiency (%)", fontsize=LABEL_SIZE, color="tab:blue")
    style(ax)
    supply = ax.twinx()
    supply.plot(load, columns["idd_avg_ua"], "s--", ms=4, lw=1, color="tab:red")
    supply.set_ylabel("IDD (uA)", fontsize=LABEL_SIZE, color="tab:red")
    supply.tick_params(labelsize=LABEL_SIZE)
    ax.set_title(run, fontsize=TITLE_SIZE - 1)
    save(fig, path)
    plt.close(fig)


# --- Main ---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the waveform tables")
    parser.add_argument("--tables", default="build/plots", help="folder of the tables")
    parser.add_argument("--out", default="doc/plots", help="folder of the PNGs")
    args = parser.parse_args(argv)
    tables = Path(args.tables)
    out = Path(args.out)

    # every table read before any figure is drawn
    try:
        regulate = {load: waves(tables / f"regulate_tt_{load}.txt", REGULATE)
                    for load in ("10u", "100u")}
        startup = waves(tables / "startup_tt.txt", STARTUP)
        loadstep = waves(tables / "loadstep_tt.txt", LOADSTEP)
        efficiency = load_efficiency(tables / "efficiency.csv")
    except (TableError, TraceError) as err:
        print(f"plot_datasheet: {err}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    plot_rail(plt, regulate, out / "rail_tt.png")
    plot_startup(plt, startup, out / "startup_tt.png")
    plot_loadstep(plt, loadstep, out / "loadstep_tt.png")
    plot_efficiency(plt, efficiency, out / "efficiency_tt.png")
    for name in ("rail_tt", "startup_tt", "loadstep_tt", "efficiency_tt"):
        path = out / f"{name}.png"
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
