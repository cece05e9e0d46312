#!/usr/bin/env python3
"""Runs the sg13_lv sizing decks at every corner and writes the gm/ID and FO4 tables."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open input file|measure .* failed", re.M)


def corners():
    table = tomllib.loads((ROOT / "signoff/fossa.limits.toml").read_text())
    return table["corner"]


def options():
    table = tomllib.loads((ROOT / "signoff/fossa.toml").read_text())
    return table.get("spice", {}).get("options", "")


def header(corner):
    # SAME MODEL CARDS AS SIGNOFF'S run.sp
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* run at {corner['name']}"]
    lines += [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib",
              f".option seed=1 {options()}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def start_file(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck, corner, folder, minutes=10):
    """Runs one deck at one corner in its own folder and returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder)
    body = Path(deck).read_text().replace("$ROOT", str(ROOT)).split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    (folder / "run.sp").write_text(header(corner) + "\n".join(body) + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        sys.exit(f"{deck} at {corner['name']}: no result within {minutes} minutes")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or ERROR.search(log):
        sys.exit(f"{deck} at {corner['name']} failed, see {folder / 'run.log'}")
    return {match[1]: float(match[2]) for match in map(FIGURE.match, log.split("\n")) if match}


# GM/ID TABLE

def gmid(corner, folder):
    import numpy
    simulate(HERE / "gmid.sp", corner, folder)
    rows = []
    for kind in ("nmos", "pmos"):
        data = numpy.loadtxt(folder / f"gmid_{kind}.txt")
        vgs = data[:, 0]
        for column, length in ((1, 0.13), (3, 0.5)):
            current = data[:, column]
            transconductance = numpy.gradient(current, vgs)
            for index in range(0, len(vgs), 4):
                rows.append((corner["name"], kind, length, vgs[index], current[index] * 1e6,
                             transconductance[index] / current[index]))
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for kind in ("nmos", "pmos"):
        for length in (0.13, 0.5):
            curve = [row for row in rows if row[0] == "tt_1p20V_25C" and row[1] == kind and row[2] == length]
            label = f"{kind.upper()} L = {length} um"
            style = "-" if kind == "nmos" else "--"
            left.plot([row[3] for row in curve], [row[5] for row in curve], style, label=label)
            right.semilogy([row[5] for row in curve], [row[4] for row in curve], style, label=label)
    left.set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)", title="gm/ID, |VDS| = VDD/2, tt 1.2 V 25 C")
    right.set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", title="ID/W against gm/ID")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# FO4 TABLE

def fo4(corner, folder):
    figures = simulate(HERE / "fo4.sp", corner, folder)
    names = ("fo4_inv_ps", "fo4_nand2_ps", "fo4_nor2_ps", "cin_inv_ff")
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"fo4.sp at {corner['name']} printed no {', '.join(missing)}")
    return (corner["name"], corner["vdd"], corner["temp"], *(figures[name] for name in names))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/sizing"), help="work folder")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the tables and the plot")
    arguments = parser.parse_args()
    work, doc = Path(arguments.out), Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    jobs = [(function, corner, work / function.__name__ / corner["name"]) for function in (gmid, fo4) for corner in corners()]

    # Two simulations at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: job[0](job[1], job[2]), jobs))
    count = len(corners())
    gmid_rows = [row for rows in results[:count] for row in rows]
    fo4_rows = results[count:]

    note = "# generated by benches/sizing/sizing.py"
    with open(doc / "sizing_gmid.csv", "w") as table:
        table.write(note + " from benches/sizing/gmid.sp, W = 1 um, |VDS| = VDD/2\n")
        table.write("corner,device,l_um,vgs_v,id_ua_per_um,gm_id_per_v\n")
        for row in gmid_rows:
            table.write(f"{row[0]},{row[1]},{row[2]},{row[3]:.3f},{row[4]:.4g},{row[5]:.4g}\n")
    with open(doc / "sizing_fo4.csv", "w") as table:
        table.write(note + " from benches/sizing/fo4.sp, unit inverter N 0.5 um / P 1 um, L = 0.13 um\n")
        table.write("corner,vdd_v,temp_c,fo4_inv_ps,fo4_nand2_ps,fo4_nor2_ps,cin_inv_ff\n")
        for row in fo4_rows:
            table.write(f"{row[0]},{row[1]},{row[2]},{row[3]:.1f},{row[4]:.1f},{row[5]:.1f},{row[6]:.2f}\n")
    plot(gmid_rows, doc / "sizing_gmid.png")
    for row in fo4_rows:
        print(f"{row[0]}: FO4 inverter {row[3]:.1f} ps, NAND2 {row[4]:.1f} ps, NOR2 {row[5]:.1f} ps, Cin {row[6]:.2f} fF")


if __name__ == "__main__":
    main()
