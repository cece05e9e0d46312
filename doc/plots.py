#!/usr/bin/env python3

import argparse
import bisect
import math
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"
SOURCE = "simulation of the extracted array with the schematic periphery"
SIZE = (8, 4.5)
DPI = 100

BOOSTER_VECTORS = ("v(pulse)", "v(vwwl)", "v(wwl15)")
READ_VECTORS = ("v(clk)", "v(q3)")

# Writes of the booster bench, around their pulses: code 0 after the clock edge at 15 ns,
# code 31 after the one at 25 ns
WRITES = ((0, 15.3e-9, 16.8e-9), (31, 25.3e-9, 28.8e-9))

# Reads of the read bench: 0 at the clock edge at 55 ns, 1 at 75 ns
READS = (("read 0", 55e-9), ("read 1", 75e-9))
READ_SPAN = (-1e-9, 4e-9)

BLOCK_LABELS = {
    "array": "array", "read_sense": "read sense", "wwl_drivers": "WWL drivers",
    "timing": "timing", "predecoders": "predecoders", "booster": "booster",
    "precharge": "precharge", "rwl_drivers": "RWL drivers", "pulse_gen": "pulse generator",
    "row_decoder": "row decoder", "write_drivers": "write drivers",
}


class PlotError(Exception):
    pass


# INPUTS

def run_file(run, bench, name):
    """The file that a signoff run of one bench at one corner wrote, and that corner."""
    run = pathlib.Path(run)
    bench_folder = run / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"no {bench} run in {run} (no {bench_folder})")
    corners = sorted(folder for folder in bench_folder.iterdir() if folder.is_dir())
    if len(corners) != 1:
        raise PlotError(f"{bench_folder}: {len(corners)} corner folders, expected one")
    path = corners[0] / name
    if not path.is_file():
        raise PlotError(f"no {name} in {corners[0]}")
    return path, corners[0].name


def read_waves(path, names, stop):
    """Columns of a wrdata file that holds a time column before each vector."""
    time, values = [], {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise PlotError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(number) for number in numbers):
                raise PlotError(f"{path}:{number}: a value is not finite")
            if len(set(numbers[0::2])) != 1:
                raise PlotError(f"{path}:{number}: the time columns differ")
            if time and numbers[0] <= time[-1]:
                raise PlotError(f"{path}:{number}: time does not increase")
            time.append(numbers[0])
            for name, value in zip(names, numbers[1::2]):
                values[name].append(value)
    if len(time) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if time[-1] < stop:
        raise PlotError(f"{path}: ends at {time[-1] * 1e9:.3g} ns, before {stop * 1e9:.3g} ns")
    return time, values


def read_leakage(path):
    """Idle current of each block and of the whole macro, in nA, from the budget bench's log."""
    leakage = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            found = re.match(r"leak_(\w+)_na = (.*)$", line.strip())
            if found is None:
                continue
            try:
                leakage[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PlotError(f"{path}:{number}: {found.group(2)!r} is not a current") from None
    total = leakage.pop("total", None)
    if total is None:
        raise PlotError(f"{path}: no leak_total_na line")
    if not leakage:
        raise PlotError(f"{path}: no leak_BLOCK_na lines")
    if abs(sum(leakage.values()) - total) > 0.001 * abs(total) + 0.01 * len(leakage):
        raise PlotError(f"{path}: the blocks add up to {sum(leakage.values()):.2f} nA, "
                        f"not the {total:.2f} nA of the whole macro")
    return leakage, total


# MEASURES

def window(time, values, start, stop):
    return [value for moment, value in zip(time, values) if start <= moment <= stop]


def sample(time, values, at):
    index = bisect.bisect_left(time, at)
    if index == 0 or index == len(time):
        raise PlotError(f"no sample at {at * 1e9:.3g} ns")
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def first_crossing(time, values, level, start, rising):
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def read_access(corner, time, values):
    """Clock edge and clk-to-q3 time of each read."""
    clock, output = values["v(clk)"], values["v(q3)"]
    found = []
    for name, edge in READS:
        start, stop = edge + READ_SPAN[0], edge + READ_SPAN[1]

        # Levels are taken at half the clock's settled high, as the bench takes half of VDD.
        # The clock overshoots the supply, and half its peak would move the edges by about 10 ps.
        half = sample(time, clock, stop) / 2
        rise = first_crossing(time, clock, half, start, rising=True)
        ready = None
        if rise is not None and rise < stop:
            ready = first_crossing(time, output, half, rise, rising=name == "read 1")
        if ready is None or ready > stop:
            raise PlotError(f"{corner}: q3 does not cross half the supply in the {name} cycle")
        found.append((name, edge, ready - rise))
    return found


# PLOTS

def plot_booster(runs, out):
    fig, axes = plt.subplots(len(runs), len(WRITES), figsize=SIZE, dpi=DPI, sharey=True,
                             squeeze=False)
    for row, (corner, time, values) in zip(axes, runs):
        for axis, (code, start, stop) in zip(row, WRITES):
            nanoseconds = [moment * 1e9 for moment in window(time, time, start, stop)]
            for vector, label, style in (("v(pulse)", "pulse", ":"), ("v(vwwl)", "VWWL", "--"),
                                         ("v(wwl15)", "WWL15, far end", "-")):
                axis.plot(nanoseconds, window(time, values[vector], start, stop), style,
                          label=label, linewidth=1.2)
            peak = max(window(time, values["v(wwl15)"], start, stop))
            axis.set_title(f"{corner}, code {code}: WWL15 peak {peak:.3f} V", fontsize=9)
            axis.grid(alpha=0.3)
        row[0].set_ylabel("voltage (V)")
    for axis in axes[-1]:
        axis.set_xlabel("time (ns)")
    axes[0][-1].legend(loc="lower center", fontsize=7)
    corners = " and ".join(corner for corner, *_ in runs)
    fig.suptitle(f"Write word line at codes 0 and 31, {corners}\n{SOURCE}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_read(corner, time, values, reads, out):
    fig, axes = plt.subplots(1, len(reads), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, (name, edge, access) in zip(axes, reads):
        start, stop = edge + READ_SPAN[0], edge + READ_SPAN[1]
        nanoseconds = [moment * 1e9 for moment in window(time, time, start, stop)]
        for vector, label, style in (("v(clk)", "clk", "--"), ("v(q3)", "q3", "-")):
            axis.plot(nanoseconds, window(time, values[vector], start, stop), style,
                      label=label, linewidth=1.2)
        axis.set_title(f"{name}: clk to q3 {access * 1e9:.3f} ns", fontsize=10)
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="center right", fontsize=8)
    fig.suptitle(f"Reads of the critical cell (row 15, column 15) at {corner}\n{SOURCE}",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_leakage(corner, leakage, total, out):
    blocks = sorted(leakage, key=leakage.get)
    currents = [leakage[block] for block in blocks]
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    bars = axis.barh([BLOCK_LABELS.get(block, block.replace("_", " ")) for block in blocks],
                     currents, color="tab:blue")
    axis.bar_label(bars, labels=[f"{current:.0f}" for current in currents], padding=3, fontsize=8)
    axis.set_xlabel("idle current (nA)")
    axis.set_xlim(0, max(currents) * 1.12)
    axis.grid(axis="x", alpha=0.3)
    axis.tick_params(axis="y", labelsize=9)
    fig.suptitle(f"Idle current by block at {corner}, clock stopped low, {total:.0f} nA in all\n"
                 f"{SOURCE}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--booster", nargs=2, metavar="RUN",
                        default=[RUNS / "booster_ff_1p32V_85C", RUNS / "booster_sf_1p08V_m40C"])
    parser.add_argument("--read", metavar="RUN", default=RUNS / "read_ss_1p08V_m40C")
    parser.add_argument("--budget", metavar="RUN", default=RUNS / "budget_ff_1p32V_85C")
    parser.add_argument("--doc", default=ROOT / "doc")
    options = parser.parse_args(arguments)

    # Read every input before the first plot, so that a bad run leaves the old plots
    try:
        boosters = []
        for run in options.booster:
            path, corner = run_file(run, "booster", "booster.txt")
            boosters.append((corner, *read_waves(path, BOOSTER_VECTORS, WRITES[-1][2])))
        path, read_corner = run_file(options.read, "read", "read.txt")
        read_time, read_values = read_waves(path, READ_VECTORS, READS[-1][1] + READ_SPAN[1])
        reads = read_access(read_corner, read_time, read_values)
        path, budget_corner = run_file(options.budget, "budget", "command.log")
        leakage, total = read_leakage(path)

        doc = pathlib.Path(options.doc)
        plot_booster(boosters, doc / "wwl_code0_31.png")
        plot_read(read_corner, read_time, read_values, reads, doc / "read_waveform.png")
        plot_leakage(budget_corner, leakage, total, doc / "leakage_by_block.png")
    except PlotError as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
