#!/usr/bin/env python3
"""Writability of the critical cell on the cut: the search sets the code, then
the write and half-select Vth-skew limits are bisected on transistors."""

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

# SKEW DIRECTIONS
# +1 makes a device stronger, -1 weaker (Kim et al., Variation-Aware Static and
# Dynamic Writability Analysis, Section III.B). A write of 1 raises Q from 0; a
# half-selected cell that flips does the same. The 0 cases are the mirror image.
DIRECTIONS = {
    "write1": {"pgl": -1, "pgr": -1, "pdl": +1, "pul": -1, "pdr": -1, "pur": +1},
    "half1": {"pgl": +1, "pgr": -1, "pdl": -1, "pul": +1, "pur": -1, "pdr": +1},
}
MIRROR = {"pgl": "pgr", "pgr": "pgl", "pdl": "pdr", "pdr": "pdl", "pul": "pur", "pur": "pul"}
DIRECTIONS["write0"] = {MIRROR[name]: sign for name, sign in DIRECTIONS["write1"].items()}
DIRECTIONS["half0"] = {MIRROR[name]: sign for name, sign in DIRECTIONS["half1"].items()}

# Each case: stored value before the cycle, the word written and to which
# group, and the value the critical cell (row 15, column 15) must hold after it.
# write1 and write0 write the critical word; a half case writes group 0 of the
# same row, leaving the critical cell half-selected with its bit lines floating.
CASES = {
    "write1": {"stored": 0, "group": 3, "word": 0xF, "after": 1},
    "write0": {"stored": 1, "group": 3, "word": 0x0, "after": 0},
    "half1": {"stored": 0, "group": 0, "word": 0x5, "after": 0},
    "half0": {"stored": 1, "group": 0, "word": 0xA, "after": 1},
}

K_LOW = 0.0
K_HIGH = 8.0
RESOLUTION = 0.1


class BenchError(Exception):
    pass


# CELL SIZES

def device_sizes(netlist_text):
    """W and L in um and the polarity of each write-core device of bitcell8t."""
    match = re.search(r"^\.subckt bitcell8t\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no bitcell8t in the netlist")
    sizes = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = fields[0][1:].lower()
        if name not in CELL_DEVICES:
            continue
        model = fields[5].lower()
        polarity = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model)
        if polarity is None:
            raise BenchError(f"device {name} is {model}")
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        sizes[name] = (polarity, micron(values["w"]), micron(values["l"]))
    missing = set(CELL_DEVICES) - set(sizes)
    if missing:
        raise BenchError(f"bitcell8t lacks {sorted(missing)}")
    return sizes


def micron(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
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
    match = re.search(r"^\.subckt bitcell8t\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    lines = [line for line in match.group(0).splitlines() if line.lower().startswith(("xrd", "xra"))]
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


def level_source(name, level_at, vdd):
    return f"v{name} {name}s 0 {pwl(level_at, vdd)}"


def stimulus(case, code, vdd):
    """One write cycle: clock rises at 5 ns and 15 ns; the write runs at 15 ns."""
    setup = CASES[case]
    group = setup["group"]
    lines = ["vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
             "xclock clks clk vdrv bench_drive4",
             f"vwe wes 0 {pwl([(0, 0), (11, 0), (11.1, 1), (21, 1), (21.1, 0)], vdd)}",
             "vlow ls 0 0", "vhigh hs 0 {vdd}", "xre ls re vdrv bench_drive"]
    lines.append("xwe wes we vdrv bench_drive")
    for bit in range(4):
        level = "hs" if (setup["word"] >> bit) & 1 else "ls"
        lines.append(f"xd{bit} {level} d{bit} vdrv bench_drive")
    for bit in range(2):
        level = "hs" if (group >> bit) & 1 else "ls"
        lines.append(f"xa{bit} {level} a{bit} vdrv bench_drive")
    for bit in range(2, 6):
        lines.append(f"xa{bit} hs a{bit} vdrv bench_drive")
    for bit in range(5):
        level = "hs" if (code >> bit) & 1 else "ls"
        lines.append(f"xpw{bit} {level} pw{bit} vdrv bench_drive")
    return "\n".join(lines)


def skew_deck(header, netlist, case, code, k, sizes, vdd):
    offsets = gate_offsets(sizes, case, k)
    cut = re.sub(r"^(xc15_15 .*) bitcell8t\s*$", r"\1 bitcell8t_skew", netlist, flags=re.M)
    if cut == netlist:
        raise BenchError("critical cell xc15_15 not found in array_cut")
    stored = CASES[case]["stored"]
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
        f".ic v(xdut.xarray.xc15_15.q)={stored * vdd} v(xdut.xarray.xc15_15.qb)={(1 - stored) * vdd}",
        ".save v(clk) v(xdut.xarray.xc15_15.q)",
        ".tran 10p 24n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata skew.txt v(clk) v(xdut.xarray.xc15_15.q)",
        ".endc", ".end", ""])


def run_deck(folder, name, text, timeout=1200):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    return result.stdout


def cell_after_write(folder, vdd):
    """Level of the critical cell 1 ns before the rising edge after the write."""
    columns, time_name = fossa_measure.read_table(str(folder / "skew.txt"))
    time = columns[time_name]
    edges = fossa_measure.crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    if len(edges) < 2:
        raise BenchError("the skew run has fewer than two clock edges")
    at = edges[-1] + 8e-9
    return fossa_measure.logic_level(fossa_measure.sample(time, columns["v(xdut.xarray.xc15_15.q)"], at), vdd)


def passes(folder, header, netlist, case, code, k, sizes, vdd):
    run_deck(folder, f"{case}_k{k:.3f}", skew_deck(header, netlist, case, code, k, sizes, vdd))
    return cell_after_write(folder, vdd) == CASES[case]["after"]


def skew_limit(trial):
    """Largest k in [K_LOW, K_HIGH] at which trial passes, by a bracketed bisection.

    Both ends are simulated first: a failure at K_LOW gives K_LOW and a pass at
    K_HIGH gives K_HIGH, so the bracket never comes from an estimate.
    """
    if not trial(K_LOW):
        return K_LOW
    if trial(K_HIGH):
        return K_HIGH
    low, high = K_LOW, K_HIGH
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if trial(middle):
            low = middle
        else:
            high = middle
    return low


# SEARCH

def search_code(folder, header, netlist, vdd):
    """Runs the RTL search through d_cosim on the cut and returns CODE and FAIL."""
    vvp = folder / "fossa_cosim.vvp"
    sources = [str(ROOT / "rtl" / "fossa_search.sv"), str(ROOT / "rtl" / "fossa_ctrl.sv"),
               str(ROOT / "tb" / "fossa_pattern.sv"), str(ROOT / "tb" / "fossa_cosim.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog: " + built.stderr.strip())
    text = (ROOT / "benches" / "search_cut.inc").read_text().replace("$VVP", str(vvp))
    deck = "\n".join([
        "* writability search on the cut",
        f".include {header}", netlist,
        f".include {ROOT}/benches/drive.inc",
        f".include {ROOT}/cells/fossa_cut.spice",
        text, ".end", ""])
    run_deck(folder, "search", deck)
    columns, time_name = fossa_measure.read_table(str(folder / "search.txt"))
    time = columns[time_name]
    if not fossa_measure.crossings(time, columns["v(ready)"], vdd / 2, rising=True):
        raise BenchError("the search never raised READY")
    at = time[-1]
    code = 0
    for bit in range(5):
        level = fossa_measure.logic_level(
            fossa_measure.sample(time, columns[f"v(code{bit})"], at), vdd)
        if level is None:
            raise BenchError(f"CODE[{bit}] undecided at the end of the search")
        code |= level << bit
    fail = fossa_measure.logic_level(fossa_measure.sample(time, columns["v(fail)"], at), vdd)
    return code, fail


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
