#!/usr/bin/env python3
"""Figures from ngspice wrdata tables: half-select flips and missed pattern bits."""

import argparse
import bisect
import os
import sys


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns, names[0]


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}")
    return columns[name]


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"sample time {at:.4g} s outside the run")
    index = bisect.bisect_left(time, at)
    if time[index] == at:
        return values[index]
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def logic_level(value, vdd):
    # A node between 30 % and 70 % of the supply is undecided and counts as wrong.
    if value >= 0.7 * vdd:
        return 1
    if value <= 0.3 * vdd:
        return 0
    return None


# HALF SELECT

HALF_SELECT_FIRST_CYCLE = 0
HALF_SELECT_WORDS = (0x5, 0xA, 0x3, 0xC)
SAMPLE_BEFORE_EDGE = 1e-9


def half_select_writes():
    """Group and data of each write cycle, one word a group in turn."""
    return list(enumerate(HALF_SELECT_WORDS))


def half_select_initial():
    """Stored row before the first write: each group holds its word's complement."""
    stored = [0] * 16
    for group, word in enumerate(HALF_SELECT_WORDS):
        for bit in range(4):
            stored[4 * bit + group] = (~word >> bit) & 1
    return stored


def half_select(columns, time_name, vdd, row=15):
    """Half-selected cells that flip, written cells that miss, and the smallest margin.

    The margin is the closest that any half-selected cell came to mid-supply during
    the writes, in volts, negative once a cell has crossed it.
    """
    time = columns[time_name]
    clock = column(columns, "v(clk)")
    edges = crossings(time, clock, vdd / 2, rising=True)
    writes = half_select_writes()
    if len(edges) < HALF_SELECT_FIRST_CYCLE + len(writes) + 1:
        raise MeasureError(f"{len(edges)} clock edges, too few for {len(writes)} writes")
    cells = [column(columns, f"v(xdut.xarray.xc{row}_{index}_q)") for index in range(16)]
    expected = half_select_initial()
    at = edges[HALF_SELECT_FIRST_CYCLE] - SAMPLE_BEFORE_EDGE
    start = [logic_level(sample(time, cells[index], at), vdd) for index in range(16)]
    if start != expected:
        raise MeasureError("the row does not hold its initial state before the first write")
    flipped = set()
    missed = set()
    margin = vdd / 2
    for number, (group, word) in enumerate(writes):
        start = edges[HALF_SELECT_FIRST_CYCLE + number]
        at = edges[HALF_SELECT_FIRST_CYCLE + number + 1] - SAMPLE_BEFORE_EDGE
        # closest approach of a half-selected cell to mid-supply in this write
        window = [index for index, moment in enumerate(time) if start <= moment <= at]
        for index in range(16):
            if index % 4 == group or expected[index] is None:
                continue
            values = [cells[index][point] for point in window]
            if expected[index]:
                margin = min(margin, min(values) - vdd / 2)
            else:
                margin = min(margin, vdd / 2 - max(values))
        for bit in range(4):
            expected[4 * bit + group] = (word >> bit) & 1
        for index in range(16):
            level = logic_level(sample(time, cells[index], at), vdd)
            if level == expected[index]:
                continue
            if index % 4 == group:
                missed.add(index)
            else:
                flipped.add(index)
            # judge later cycles against what the cell now holds
            expected[index] = level
    return len(flipped), len(missed), margin


# FUNCTION PATTERN

def function_operations():
    """Reads of the function run in order, each as (address, expected word)."""
    pattern = (0x5, 0xA, 0x3, 0xC)
    reads = [((row << 2) | (row % 4), pattern[row >> 2]) for row in range(16)]
    share_row = 9
    share_words = (0x6, 0x9, 0xE, 0x1)
    shared = [((share_row << 2) | group, word) for group, word in enumerate(share_words)]
    return reads, shared


def function_missed(columns, time_name, vdd, first_read_edge):
    """Missed bits of the pattern reads and of the row-share reads.

    first_read_edge is how many clock falling edges after READY rises the first
    read's data is valid (sampled just before that edge); later reads follow one
    a cycle. Without READY every bit counts as missed.
    """
    reads, shared = function_operations()
    time = columns[time_name]
    clock = column(columns, "v(clk)")
    ready = column(columns, "v(ready)")
    outputs = [column(columns, f"v(q{bit})") for bit in range(4)]
    ready_at = crossings(time, ready, vdd / 2, rising=True)
    if not ready_at:
        return 4 * len(reads), 4 * len(shared)
    falling = [edge for edge in crossings(time, clock, vdd / 2, rising=False) if edge > ready_at[0]]
    # reads follow the 16 writes; the row-share reads follow their own 4 writes
    read_edges = [first_read_edge + 16 + index for index in range(16)]
    shared_edges = [first_read_edge + 36 + index for index in range(4)]
    needed = max(shared_edges)
    if len(falling) < needed:
        raise MeasureError(f"{len(falling)} falling edges after READY, {needed} needed")

    def missed(operations, edges):
        count = 0
        for (_, word), edge in zip(operations, edges):
            at = falling[edge - 1] - SAMPLE_BEFORE_EDGE
            for bit in range(4):
                if logic_level(sample(time, outputs[bit], at), vdd) != (word >> bit) & 1:
                    count += 1
        return count

    return missed(reads, read_edges), missed(shared, shared_edges)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["halfselect", "function"])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--first-read-edge", type=int, default=3)
    options = parser.parse_args(arguments)
    vdd = options.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            parser.error("no --vdd and no SIGNOFF_VDD")
        vdd = float(os.environ["SIGNOFF_VDD"])
    table = options.table
    if not os.path.isabs(table) and "SIGNOFF_DIR" in os.environ:
        table = os.path.join(os.environ["SIGNOFF_DIR"], table)
    try:
        columns, time_name = read_table(table)
        if options.figure == "halfselect":
            flips, misses, margin = half_select(columns, time_name, vdd)
            print(f"flips = {flips}")
            print(f"write_misses = {misses}")
            print(f"margin_v = {margin:.5f}")
        else:
            missed, shared = function_missed(columns, time_name, vdd, options.first_read_edge)
            print(f"bits_missed = {missed}")
            print(f"row_share_bits_missed = {shared}")
    except MeasureError as error:
        print(f"fossa_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
