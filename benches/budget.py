#!/usr/bin/env python3

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402
import fossa_measure  # noqa: E402
import meter_macro  # noqa: E402
import write_energy  # noqa: E402
import writability  # noqa: E402

BLOCKS = {
    "timing": "timing", "predecoder": "predecoders",
    "column_decoder": "predecoders", "row_decoder": "row_decoder",
    "pulse_gen": "pulse_gen", "booster": "booster", "wwl_driver": "wwl_drivers",
    "rwl_driver": "rwl_drivers", "precharge": "precharge", "write_driver": "write_drivers",
    "read_sense": "read_sense", "array16x16": "array",
}

# The clock stops low at 50 ns. Leakage is taken once the idle macro has settled.
STOP = 200e-9
IDLE = (150e-9, 200e-9)
BITS = 256
WRITTEN_COLUMNS = {3, 7, 11, 15}


def groups(meters):
    """Meters of each block, and the moves between blocks.

    A word-line driver's VWWL current leaves the booster, and the current that
    each bit line carries into the array leaves the precharge.
    """
    grouped = {block: [] for block in BLOCKS.values()}
    rail, lines = [], []
    for meter, instance, cell, kind in meters:
        if cell not in BLOCKS:
            raise energy.EnergyError(f"no block for {instance} ({cell})")
        name = f"i(v.xdut.{meter})"
        if kind == "vdd":
            grouped[BLOCKS[cell]].append(name)
        elif kind == "vwwl":
            rail.append(name)
        else:
            lines.append(name)
    empty = [block for block, names in grouped.items() if not names]
    if empty:
        raise energy.EnergyError(f"no meter on {empty[0]}")
    return grouped, [(rail, "booster", "wwl_drivers"), (lines, "precharge", "array")]


def half_selected(meters):
    """Line meters of the columns that the critical word leaves half-selected."""
    names = []
    for meter, _, _, kind in meters:
        if kind == "line":
            column = re.search(r"\d+$", meter)
            if column is None:
                raise energy.EnergyError(f"line meter {meter} names no column")
            if int(column.group(0)) not in WRITTEN_COLUMNS:
                names.append(f"i(v.xdut.{meter})")
    return names


def shares(columns, time_name, meters, vdd_node="v(vdd)"):
    """Per-block write energy (J) and idle current (A), with the whole-macro figures."""
    time = columns[time_name]
    supply = fossa_measure.column(columns, vdd_node)
    names = [f"i(v.xdut.{meter})" for meter, *_ in meters]
    energies, currents = {}, {}
    for name in names:
        current = fossa_measure.column(columns, name)
        power = [level * amps for level, amps in zip(supply, current)]
        energies[name] = energy.write_energy(time, power, write_energy.WINDOW, IDLE)
        currents[name] = energy.average(time, current, *IDLE)
    grouped, moved = groups(meters)
    total_power = energy.supply_power(columns, *write_energy.SUPPLY_NODES)
    total_current = [-amps for amps in fossa_measure.column(columns, write_energy.SUPPLY_NODES[1])]
    return {
        "write": energy.group_sums(energies, grouped, moved),
        "leak": energy.group_sums(currents, grouped, moved),
        "write_total": energy.write_energy(time, total_power, write_energy.WINDOW, IDLE),
        "leak_total": energy.average(time, total_current, *IDLE),
        "half_selected_lines": sum(energies[name] for name in half_selected(meters)),
    }


def main():
    folder, header, netlist, vdd = write_energy.run_settings()
    try:
        code = write_energy.searched_code(folder, header, netlist, vdd)
        text, meters = meter_macro.metered(meter_macro.macro_text())
        top = folder / "fossa_macro_metered.spice"
        top.write_text(text)
        saves = [f"i(v.xdut.{meter})" for meter, *_ in meters]
        deck = write_energy.write_deck(header, netlist, code, top, top=meter_macro.METERED,
                                       stop=STOP, saves=saves)
        writability.run_deck(folder, "write", deck)
        columns, time_name = fossa_measure.read_table(str(folder / "write.txt"))
        energy.word_flipped(columns, time_name, write_energy.WORD_NODES,
                            write_energy.BEFORE_FLIP, write_energy.AFTER_FLIP, vdd)
        found = shares(columns, time_name, meters)
        write_error = energy.check_sum(found["write"], found["write_total"])
        leak_error = energy.check_sum(found["leak"], found["leak_total"])
        for block, joules in found["write"].items():
            print(f"write_{block}_fj = {joules * 1e15:.2f}")
        print(f"write_half_selected_lines_fj = {found['half_selected_lines'] * 1e15:.2f}")
        print(f"pj_per_word = {found['write_total'] * 1e12:.4f}")
        print(f"write_sum_error_pct = {100 * write_error:.4f}")
        for block, amps in found["leak"].items():
            print(f"leak_{block}_na = {amps * 1e9:.2f}")
        print(f"leak_total_na = {found['leak_total'] * 1e9:.2f}")
        print(f"na_per_bit = {found['leak_total'] / BITS * 1e9:.3f}")
        print(f"leak_sum_error_pct = {100 * leak_error:.4f}")
    except (writability.BenchError, energy.EnergyError, fossa_measure.MeasureError,
            meter_macro.MeterError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
