import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from fossa_model import CORE, gate_offsets  # noqa: E402,F401

CELL_DEVICES = CORE


# Lines of an ngspice log that void its results
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                   re.I | re.M)


class BenchError(Exception):
    pass


def fatal_line(text):
    match = FATAL.search(text)
    return match and text[match.start():].splitlines()[0].strip()


# NGSPICE SESSION

class Session:
    """ngspice in pipe mode, so that one transient can be stopped, altered and resumed.

    Nothing here is bounded in seconds, so that the result never depends on the
    machine's load. The trial count bounds the run, and the bench's own time
    limit catches a hung simulator.
    """

    def __init__(self, folder, name, deck_text):
        (folder / f"{name}.sp").write_text(deck_text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.count = 0
        self.pending = b""

    def command(self, *lines):
        """Runs lines and returns what ngspice printed, failing on any error line."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write(("\n".join([*lines, f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice exited") from None
        output = []
        while True:
            if b"\n" not in self.pending:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise BenchError(f"ngspice exited, see {self.log.name}")
                self.pending += chunk
                continue
            line, self.pending = self.pending.split(b"\n", 1)
            text = line.decode(errors="replace")
            self.log.write(text + "\n")
            if text.strip() == marker:
                break
            output.append(text)
        self.log.flush()
        found = fatal_line("\n".join(output))
        if found:
            raise BenchError(f"ngspice: {found}, see {self.log.name}")
        return output

    def cpu_seconds(self):
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    found = fatal_line(log)
    if found:
        raise BenchError(f"{name}: {found}, see {name}.log")


# THE CRITICAL CELL
# The cut's netlist may be the extracted one, flat, with its devices renumbered
# and its nets named as in the schematic (xc15_15/q becomes xc15_15_q), or the
# schematic, where the critical cell is an instance of bitcell8t. The schematic's
# instance is first written out flat under the same names, and the six write-core
# devices are then found by their nets alone: those with Q or QB on a channel
# terminal, each in the one place that the cell's plan gives it.

CRITICAL_NAME = "xc15_15"
CRITICAL_LINES = {"wwl": "wwl15", "wbl": "wbl15", "wblb": "wblb15", "rwl": "rwl15", "rbl": "rbl15",
                  "vdd": "vdd", "vss": "vss"}
Q_NET, QB_NET = f"{CRITICAL_NAME}_q", f"{CRITICAL_NAME}_qb"
# role: (polarity, channel nets, gate net)
CORE_PLAN = {
    "pul": ("p", {Q_NET, "vdd"}, QB_NET),
    "pur": ("p", {QB_NET, "vdd"}, Q_NET),
    "pdl": ("n", {Q_NET, "vss"}, QB_NET),
    "pdr": ("n", {QB_NET, "vss"}, Q_NET),
    "pgl": ("n", {Q_NET, "wbl15"}, "wwl15"),
    "pgr": ("n", {QB_NET, "wblb15"}, "wwl15"),
}
POLARITY = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no {name} in the netlist")
    return match


def joined_lines(text):
    """Lines of a SPICE text with every + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def flat_cut(netlist_text):
    """The array_cut subcircuit with the critical cell written out flat."""
    cut = "\n".join(joined_lines(subcircuit(netlist_text, "array_cut").group(0)))
    instance = re.search(rf"^{CRITICAL_NAME}\s+(.*?)\s+bitcell8t\s*$", cut, re.M | re.I)
    if not instance:
        return cut
    cell = joined_lines(subcircuit(netlist_text, "bitcell8t").group(0))
    ports = cell[0].split()[2:]
    nets = instance.group(1).split()
    if len(nets) != len(ports):
        raise BenchError(f"{CRITICAL_NAME} has {len(nets)} nets for the {len(ports)} ports of bitcell8t")
    outside = dict(zip((port.lower() for port in ports), nets))
    body = []
    for line in cell[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            raise BenchError(f"bitcell8t line not understood: {line.strip()}")
        terminals = [outside.get(net.lower(), f"{CRITICAL_NAME}_{net.lower()}") for net in fields[1:5]]
        body.append(" ".join([f"{CRITICAL_NAME}_{fields[0][1:]}", *terminals, *fields[5:]]))
    return cut[:instance.start()] + "\n".join(body) + cut[instance.end():]


def core_devices(cut_text):
    """Role of each write-core device of the critical cell: (line index, fields, polarity, W, L).

    Fails unless exactly six devices have Q or QB on a channel terminal, one in
    each place of CORE_PLAN.
    """
    found = {}
    lines = cut_text.splitlines()
    touching = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source = (net.lower() for net in fields[1:4])
        if not {drain, source} & {Q_NET, QB_NET}:
            continue
        touching += 1
        polarity = POLARITY.get(fields[5].lower())
        role = next((role for role, (kind, channel, gate_net) in CORE_PLAN.items()
                     if kind == polarity and channel == {drain, source} and gate_net == gate), None)
        if role is None:
            raise BenchError(f"device {fields[0]} on the critical cell's nodes fits no write-core place: "
                             f"{' '.join(fields[1:6])}")
        if role in found:
            raise BenchError(f"two devices in the place of {role}: {found[role][1][0]} and {fields[0]}")
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise BenchError(f"device {fields[0]} lacks w or l")
        found[role] = (index, fields, polarity, micron(values["w"]), micron(values["l"]))
    if touching != len(CORE_PLAN) or set(found) != set(CORE_PLAN):
        raise BenchError(f"{touching} devices on the critical cell's Q and QB, not the six of its "
                         f"write core (found {sorted(found)})")
    return found


def device_sizes(netlist_text):
    """Polarity, W and L in um of each write-core device of the critical cell."""
    return {role: (polarity, width, length)
            for role, (_, _, polarity, width, length) in core_devices(flat_cut(netlist_text)).items()}


def micron(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(u?)", text.lower())
    if not match:
        raise BenchError(f"size {text} not understood")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


# SKEW SOURCES

def gated(lines):
    """Lines with each write-core device's gate behind its own source vskew<role>."""
    lines = list(lines)
    for role, (index, fields, _, _, _) in core_devices("\n".join(lines)).items():
        gate = f"skew_{role}"
        lines[index] = " ".join([fields[0], fields[1], gate, *fields[3:]]) + \
            f"\nvskew{role} {gate} {fields[2]} 0"
    return lines


def skewed_cut(netlist_text):
    """The netlist with each write-core device of the critical cell gated through its own
    offset source, vskew<role> inside array_cut, which alter sets for each trial."""
    match = subcircuit(netlist_text, "array_cut")
    lines = gated(flat_cut(netlist_text).splitlines())
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]


# ARGUMENTS

def code_argument(text):
    code = int(text)
    if not 0 <= code <= 31:
        raise argparse.ArgumentTypeError(f"code {code} is outside 0 to 31")
    return code
