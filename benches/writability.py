#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fossa_measure  # noqa: E402

# Local Vth sigma of sg13_lv, sg13g2_moslv_mismatch.lib: A_VT / sqrt(W L)
A_VT_MV_UM = {"n": 3.9, "p": 2.2}
CELL_DEVICES = ("pul", "pur", "pdl", "pdr", "pgl", "pgr")
CRITICAL_CELL = "xdut.xarray.xc15_15"

# SKEW DIRECTIONS
# +1 makes a device stronger, -1 weaker (Kim et al., Variation-Aware Static and
# Dynamic Writability Analysis, Section III.B). A write of 1 raises Q from 0, and
# so does the flip of a half-selected cell that holds 0. The 0 cases mirror them.
DIRECTIONS = {
    "write1": {"pgl": -1, "pgr": -1, "pdl": +1, "pul": -1, "pdr": -1, "pur": +1},
    "half1": {"pgl": +1, "pgr": -1, "pdl": -1, "pul": +1, "pur": -1, "pdr": +1},
}
MIRROR = {"pgl": "pgr", "pgr": "pgl", "pdl": "pdr", "pdr": "pdl", "pul": "pur", "pur": "pul"}
DIRECTIONS["write0"] = {MIRROR[name]: sign for name, sign in DIRECTIONS["write1"].items()}
DIRECTIONS["half0"] = {MIRROR[name]: sign for name, sign in DIRECTIONS["half1"].items()}

# Each case: value the critical cell (row 15, column 15) holds before the write
# cycle, the group and word written, and the value it must hold afterwards.
# A half case writes group 0 of the same row, so the critical cell is
# half-selected with its bit lines floating.
CASES = {
    "write1": {"stored": 0, "group": 3, "word": 0xF, "after": 1},
    "write0": {"stored": 1, "group": 3, "word": 0x0, "after": 0},
    "half1": {"stored": 0, "group": 0, "word": 0x5, "after": 0},
    "half0": {"stored": 1, "group": 0, "word": 0xA, "after": 1},
}

# BISECTION
K_LOW = 0.0
K_HIGH = 8.0
RESOLUTION = 0.1

# SKEW RUN
# The clock rises at 2 ns (an idle cycle that settles the periphery) and at
# 12 ns (the write). The cell is judged just before the clock falls at 17 ns,
# and the word line must be low by then.
CLOCK_DELAY = "2n"
WRITE_DATA_AT = 8
JUDGE_AT = 16.95e-9
WORD_LINE_DOWN = 0.4e-9
SKEW_STOP = "17n"

# SEARCH RUN
# RST_N rises at 22 ns and the search takes 31 cycles, so READY rises at 330 ns.
SEARCH_STOP = 340e-9
SEARCH_NODES = ("clk", "ready", "fail", "code0", "code1", "code2", "code3", "code4")

# Lines of an ngspice log that void its results
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                   re.I | re.M)


class BenchError(Exception):
    pass


# CELL SIZES

def cell_text(netlist_text):
    match = re.search(r"^\.subckt bitcell8t\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no bitcell8t in the netlist")
    return match.group(0)


def device_sizes(netlist_text):
    """W and L in um and the polarity of each write-core device of bitcell8t."""
    sizes = {}
    for line in cell_text(netlist_text).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = fields[0][1:].lower()
        if name not in CELL_DEVICES:
            continue
        if len(fields) < 6:
            raise BenchError(f"device {name} has too few fields")
        model = fields[5].lower()
        polarity = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model)
        if polarity is None:
            raise BenchError(f"device {name} is {model}")
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise BenchError(f"device {name} lacks w or l")
        sizes[name] = (polarity, micron(values["w"]), micron(values["l"]))
    missing = set(CELL_DEVICES) - set(sizes)
    if missing:
        raise BenchError(f"bitcell8t lacks {sorted(missing)}")
    return sizes


def micron(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(u?)", text.lower())
    if not match:
        raise BenchError(f"size {text} not understood")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def sigma_volts(polarity, width_um, length_um):
    return A_VT_MV_UM[polarity] / (width_um * length_um) ** 0.5 * 1e-3


def gate_offsets(sizes, case, k):
    """Series gate offset of each device, in volts, for skew k sigma.

    A stronger NMOS sees its gate raised by its Vth shift, a stronger PMOS sees
    its gate lowered, and the opposite for a weaker device.
    """
    offsets = {}
    for name, sign in DIRECTIONS[case].items():
        polarity, width, length = sizes[name]
        shift = k * sigma_volts(polarity, width, length)
        offsets[name] = sign * shift if polarity == "n" else -sign * shift
    return offsets


# DECKS

SKEWED_CELL = """.subckt bitcell8t_skew wwl wbl wblb rwl rbl vdd vss
vopul gpul qb {pul:.6f}
vopur gpur q {pur:.6f}
vopdl gpdl qb {pdl:.6f}
vopdr gpdr q {pdr:.6f}
vopgl gpgl wwl {pgl:.6f}
vopgr gpgr wwl {pgr:.6f}
xpul q gpul vdd vdd sg13_lv_pmos w={wpul}u l={lpul}u
xpur qb gpur vdd vdd sg13_lv_pmos w={wpur}u l={lpur}u
xpdl q gpdl vss vss sg13_lv_nmos w={wpdl}u l={lpdl}u
xpdr qb gpdr vss vss sg13_lv_nmos w={wpdr}u l={lpdr}u
xpgl wbl gpgl q vss sg13_lv_nmos w={wpgl}u l={lpgl}u
xpgr wblb gpgr qb vss sg13_lv_nmos w={wpgr}u l={lpgr}u
{read_stack}
.ends bitcell8t_skew
"""


def read_stack(netlist_text):
    lines = [line for line in cell_text(netlist_text).splitlines()
             if line.lower().startswith(("xrd", "xra"))]
    if len(lines) != 2:
        raise BenchError("bitcell8t read stack not found")
    return "\n".join(lines)


def skewed_cell(sizes, offsets, stack):
    values = dict(offsets, read_stack=stack)
    for name, (_, width, length) in sizes.items():
        values[f"w{name}"] = f"{width:g}"
        values[f"l{name}"] = f"{length:g}"
    return SKEWED_CELL.format(**values)


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{time}n {level * vdd:g}" for time, level in points) + ")"


def stimulus(case, code, vdd):
    """Bench sources for the idle cycle and the case's write."""
    setup = CASES[case]
    lines = [f"vclock clks 0 pulse(0 {{vdd}} {CLOCK_DELAY} 100p 100p 4.9n 10n)",
             "xclock clks clk vdrv bench_drive4",
             f"vwe wes 0 {pwl([(0, 0), (WRITE_DATA_AT, 0), (WRITE_DATA_AT + 0.1, 1)], vdd)}",
             "vlow ls 0 0", "vhigh hs 0 {vdd}",
             "xwe wes we vdrv bench_drive", "xre ls re vdrv bench_drive"]
    for bit in range(4):
        level = "hs" if (setup["word"] >> bit) & 1 else "ls"
        lines.append(f"xd{bit} {level} d{bit} vdrv bench_drive")
    for bit in range(2):
        level = "hs" if (setup["group"] >> bit) & 1 else "ls"
        lines.append(f"xa{bit} {level} a{bit} vdrv bench_drive")
    for bit in range(2, 6):
        lines.append(f"xa{bit} hs a{bit} vdrv bench_drive")
    for bit in range(5):
        level = "hs" if (code >> bit) & 1 else "ls"
        lines.append(f"xpw{bit} {level} pw{bit} vdrv bench_drive")
    return "\n".join(lines)


def initial_state(netlist, case, vdd):
    """.ic lines for every whole cell of the cut.

    Without them the operating point leaves the other whole cells at their
    metastable point. They hold the complement of the value that the critical
    cell must end with, so the column's leakage opposes the critical cell.
    """
    setup = CASES[case]
    others = 1 - setup["after"]
    lines = []
    for name in re.findall(r"^(xc\d+_\d+) .* bitcell8t\s*$", netlist, flags=re.M):
        value = setup["stored"] if name == "xc15_15" else others
        node = f"xdut.xarray.{name}"
        lines.append(f".ic v({node}.q)={value * vdd:g} v({node}.qb)={(1 - value) * vdd:g}")
    if not lines:
        raise BenchError("array_cut has no whole cells")
    return "\n".join(lines)


SKEW_NODES = (f"v({CRITICAL_CELL}.q)", "v(xdut.wwl15)")


def skew_deck(header, netlist, case, code, k, sizes, vdd, table):
    offsets = gate_offsets(sizes, case, k)
    cut = re.sub(r"^(xc15_15 .*) bitcell8t\s*$", r"\1 bitcell8t_skew", netlist, flags=re.M)
    if cut == netlist:
        raise BenchError("critical cell xc15_15 not found in array_cut")
    return "\n".join([
        f"* writability {case} at k = {k:.3f}",
        f".include {header}",
        cut,
        skewed_cell(sizes, offsets, read_stack(netlist)),
        f".include {ROOT}/benches/drive.inc",
        f".include {ROOT}/cells/fossa_cut.spice",
        "vsupply vdd 0 {vdd}",
        "vdrive vdrv 0 {vdd}",
        stimulus(case, code, vdd),
        "xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_cut",
        "xload0 ql0 q0 vdrv 0 sg13g2_buf_1", "xload1 ql1 q1 vdrv 0 sg13g2_buf_1",
        "xload2 ql2 q2 vdrv 0 sg13g2_buf_1", "xload3 ql3 q3 vdrv 0 sg13g2_buf_1",
        initial_state(netlist, case, vdd),
        ".save " + " ".join(SKEW_NODES),
        f".tran 0.5n {SKEW_STOP}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {table} " + " ".join(SKEW_NODES),
        ".endc", ".end", ""])


def run_deck(folder, name, text, timeout=1200):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    fatal = FATAL.search(log)
    if fatal:
        raise BenchError(f"{name}: {fatal.group(0).strip()}, see {name}.log")
    return log


# JUDGING

def cell_after_write(path, vdd):
    """Level of the critical cell at JUDGE_AT, once the write word line has pulsed and fallen."""
    columns, time_name = fossa_measure.read_table(str(path))
    time = columns[time_name]
    cell = fossa_measure.column(columns, SKEW_NODES[0])
    word_line = fossa_measure.column(columns, SKEW_NODES[1])
    rising = fossa_measure.crossings(time, word_line, 0.9 * vdd, rising=True)
    falling = fossa_measure.crossings(time, word_line, 0.1 * vdd, rising=False)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise BenchError(f"{path}: no single write word-line pulse")
    if falling[0] > JUDGE_AT - WORD_LINE_DOWN:
        raise BenchError(f"{path}: the write word line falls at {falling[0] * 1e9:.2f} ns, too close to the clock edge")
    level = fossa_measure.logic_level(fossa_measure.sample(time, cell, JUDGE_AT), vdd)
    if level is None:
        raise BenchError(f"{path}: the critical cell is undecided after the write")
    return level


def passes(folder, header, netlist, case, code, k, sizes, vdd):
    name = f"{case}_k{k:.2f}"
    table = f"{name}.txt"
    run_deck(folder, name, skew_deck(header, netlist, case, code, k, sizes, vdd, table))
    return cell_after_write(folder / table, vdd) == CASES[case]["after"]


def skew_limit(trial, low=K_LOW, high=K_HIGH, resolution=RESOLUTION):
    """Largest k in [low, high] at which trial passes, by a bracketed bisection.

    Both ends are simulated first. A failure at low gives low and a pass at high
    gives high, so the bracket never rests on an estimate.
    """
    if not trial(low):
        return low
    if trial(high):
        return high
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if trial(middle):
            low = middle
        else:
            high = middle
    return low


# SEARCH

def search_deck(header, netlist, vvp):
    return "\n".join([
        "* writability search on the cut",
        f".include {header}",
        netlist,
        f".include {ROOT}/benches/drive.inc",
        f".include {ROOT}/benches/controller.inc",
        f".include {ROOT}/cells/fossa_cut.spice",
        "vsupply vsup 0 pwl(0 0 5n {vdd})",
        "rsupply vsup vdd 0.5",
        "cdecouple vdd 0 20p",
        "vdrive vdrv 0 pwl(0 0 5n {vdd})",
        "vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
        "xclock clks clk vdrv bench_drive4",
        "vreset rsts 0 pwl(0 0 22n 0 22.1n {vdd})",
        "xreset rsts rst_n vdrv bench_drive",
        f'.model fossa_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p',
        "xlogic clk rst_n q0 q1 q2 q3 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4",
        "+ ready fail code0 code1 code2 code3 code4 vdrv fossa_controller",
        "xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_cut",
        "cwire0 q0 0 10f", "cwire1 q1 0 10f", "cwire2 q2 0 10f", "cwire3 q3 0 10f",
        # pass or fail of the search pattern needs no tighter tolerance
        ".option reltol=1e-3",
        ".save " + " ".join(f"v({node})" for node in SEARCH_NODES),
        f".tran 0.5n {SEARCH_STOP * 1e9:g}n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata search.txt " + " ".join(f"v({node})" for node in SEARCH_NODES),
        ".endc", ".end", ""])


def search_result(path, vdd):
    """CODE and FAIL at the end of the search run, which must have raised READY."""
    columns, time_name = fossa_measure.read_table(str(path))
    time = columns[time_name]
    if time[-1] < SEARCH_STOP * (1 - 1e-6):
        raise BenchError(f"{path}: the search run ends at {time[-1] * 1e9:.1f} ns")
    ready = fossa_measure.column(columns, "v(ready)")
    if not fossa_measure.crossings(time, ready, vdd / 2, rising=True):
        raise BenchError("the search never raised READY")
    at = time[-1]
    levels = {}
    for node in SEARCH_NODES[1:]:
        level = fossa_measure.logic_level(fossa_measure.sample(time, fossa_measure.column(columns, f"v({node})"), at), vdd)
        if level is None:
            raise BenchError(f"{node.upper()} undecided at the end of the search")
        levels[node] = level
    if levels["ready"] != 1:
        raise BenchError("READY is low at the end of the search")
    code = sum(levels[f"code{bit}"] << bit for bit in range(5))
    return code, levels["fail"]


def build_cosim(folder):
    vvp = folder / "fossa_cosim.vvp"
    sources = [ROOT / "rtl" / "fossa_search.sv", ROOT / "rtl" / "fossa_ctrl.sv",
               ROOT / "tb" / "fossa_pattern.sv", ROOT / "tb" / "fossa_cosim.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-s", "fossa_cosim", "-o", str(vvp),
                            *map(str, sources)], capture_output=True, text=True)
    if built.returncode != 0 or not vvp.is_file():
        raise BenchError("iverilog: " + built.stderr.strip())
    return vvp


def search_code(folder, header, netlist, vdd):
    vvp = build_cosim(folder)
    run_deck(folder, "search", search_deck(header, netlist, vvp), timeout=1800)
    return search_result(folder / "search.txt", vdd)


# BENCH

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        sizes = device_sizes(netlist)
        code, fail = search_code(folder, header, netlist, vdd)
        print(f"code = {code}")
        print(f"search_fail = {fail}")
        limits = {}
        for case in CASES:
            limits[case] = skew_limit(
                lambda k, case=case: passes(folder, header, netlist, case, code, k, sizes, vdd))
            print(f"k_{case} = {limits[case]:.2f}")
        print(f"sigma = {min(limits.values()):.2f}")
    except (BenchError, fossa_measure.MeasureError) as error:
        print(f"writability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
