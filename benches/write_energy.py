#!/usr/bin/env python3

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402
import fossa_measure  # noqa: E402
import writability  # noqa: E402

# WRITE RUN
# The critical word is row 15, group 3, which holds the far column. Clock edges
# rise at 5 ns + 10 n. The cycle at 15 ns writes 0000, the one at 25 ns is idle
# and the one at 35 ns writes 1111, so every bit flips; the cycle at 45 ns is idle
# and the clock then stays low. Inputs move 1 ns after the clock falls.
# The idle cycle keeps the bit-line restore of the first write out of the window,
# which opens 0.4 ns after the clock falls.
CLOCK = ("pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 "
         "25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 "
         "45n 0 45.1n {vdd} 50n {vdd} 50.1n 0)")
WRITE_ENABLE = "pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)"
DATA = "pwl(0 0 31n 0 31.1n {vdd})"
WORD_NODES = tuple(f"v(xdut.xarray.xc15_{4 * bit + 3}_q)" for bit in range(4))
BEFORE_FLIP = 34.9e-9
AFTER_FLIP = 44.9e-9

# From before the data inputs move to the next rising edge, so the window holds
# the data latches, the write and the precharge that restores the lines.
WINDOW = (30.5e-9, 44.9e-9)
IDLE = (60e-9, 80e-9)
STOP = 80e-9
SUPPLY_NODES = ("v(vdd)", "i(vsupply)")


def write_deck(header, netlist, code, top_file, top="fossa_macro", stop=STOP, saves=()):
    pins = [f"x{name} {level} {name} vdrv bench_drive" for name, level in
            [("re", "ls"), *((f"a{bit}", "hs") for bit in range(6)),
             *((f"pw{bit}", "hs" if (code >> bit) & 1 else "ls") for bit in range(5))]]
    pins += [f"xd{bit} ds d{bit} vdrv bench_drive" for bit in range(4)]
    nodes = [*SUPPLY_NODES, *WORD_NODES, *saves]
    return "\n".join([
        f"* write of the critical word at code {code}",
        f".include {header}",
        netlist,
        f".include {ROOT}/benches/drive.inc",
        f".include {top_file}",
        # the macro alone draws from vsupply, the bench drivers from vdrive
        "vsupply vsup 0 pwl(0 0 3n {vdd})",
        "rsupply vsup vdd 0.5",
        "vdrive vdrv 0 pwl(0 0 3n {vdd})",
        f"vclock clks 0 {CLOCK}",
        "xclock clks clk vdrv bench_drive4",
        f"vwe wes 0 {WRITE_ENABLE}",
        f"vdata ds 0 {DATA}",
        "vlow ls 0 0",
        "vhigh hs 0 {vdd}",
        "xwe wes we vdrv bench_drive",
        *pins,
        f"xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 {top}",
        *(f"xload{bit} ql{bit} q{bit} vdrv 0 sg13g2_buf_1" for bit in range(4)),
        ".save " + " ".join(nodes),
        f".tran 0.2n {stop * 1e9:g}n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata write.txt " + " ".join(nodes),
        ".endc", ".end", ""])


def measure(table, vdd):
    """Write energy in joules, from the table of a write run."""
    columns, time_name = fossa_measure.read_table(str(table))
    time = columns[time_name]
    energy.word_flipped(columns, time_name, WORD_NODES, BEFORE_FLIP, AFTER_FLIP, vdd)
    power = energy.supply_power(columns, *SUPPLY_NODES)
    return energy.write_energy(time, power, WINDOW, IDLE)


def run_settings():
    """Run folder, header, netlist and supply that signoff passes to a command bench."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]))


def searched_code(folder, header, netlist, vdd):
    code, fail = writability.search_code(folder, header, netlist, vdd)
    if fail:
        raise writability.BenchError(f"the search raised FAIL at code {code}")
    print(f"code = {code}", flush=True)
    return code


def main():
    folder, header, netlist, vdd = run_settings()
    try:
        code = searched_code(folder, header, netlist, vdd)
        deck = write_deck(header, netlist, code, ROOT / "cells" / "fossa_macro.spice")
        writability.run_deck(folder, "write", deck)
        print(f"pj_per_word = {measure(folder / 'write.txt', vdd) * 1e12:.4f}")
    except (writability.BenchError, energy.EnergyError, fossa_measure.MeasureError) as error:
        print(f"write_energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
