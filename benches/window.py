#!/usr/bin/env python3

import argparse
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fossa_measure  # noqa: E402
import fossa_model  # noqa: E402
import critical_cell as critical  # noqa: E402
from critical_cell import BenchError  # noqa: E402


# WORD-LINE BLOCK
# The pulse generator, the booster and all sixteen WWL drivers on the extracted cut's
# word lines, as in benches/booster.sp, with code 0 written at 5 ns and code 31 at
# 15 ns. A third write, as in the booster bench, moved the code 0 peak by 4 mV and
# T_WL(31) by 10 ps at tt and cost 60 % more. Every column has its precharge and
# write driver, and each write puts 0101 on group 0 as the half cases of the
# writability bench do: with the bit lines tied to VDD the line rose 12 mV faster
# than in the cut at tt, and the cell block's half-select limit read 0.2 sigma low.
WORD_LINE_STOP = 20e-9
CODE0_FROM, CODE31_FROM = 5e-9, 15e-9
WORD_LINE_NODES = ("v(wwl15)", "v(pulse)", "v(vwwl)")
WRITTEN_GROUP, WRITTEN_WORD = 0, 0x5


def word_line_deck(header, netlist_path):
    drivers = [f"xwwl{row} {'rs15' if row == 15 else 'rsoff'} pulse vwwl wwld{row} vdd 0 wwl_driver"
               for row in range(16)]
    columns = []
    for column in range(16):
        group, bit = column % 4, column // 4
        enable = "cwe" if group == WRITTEN_GROUP else "cweoff"
        data = "dhigh" if (WRITTEN_WORD >> bit) & 1 else "dlow"
        columns += [f"xprecharge{column} pcb wbld{column} wblbd{column} rbld{column} vdd precharge",
                    f"xwrite{column} {enable} {data} wbld{column} wblbd{column} vdd 0 write_driver"]
    near = " ".join(f"{kind}{row}" for kind in ("wwld",) for row in range(16))
    far = " ".join(f"wwl{row}" for row in range(16))
    read_lines = " ".join(f"rwl{row}" for row in range(16))
    near_columns = " ".join(f"{kind}{column}" for kind in ("wbld", "wblbd", "rbld") for column in range(16))
    far_columns = " ".join(f"{kind}{column}" for kind in ("wbl", "wblb", "rbl") for column in range(16))
    return "\n".join([
        "* fossa word-line block for the window model",
        f".include {header}",
        f".include {netlist_path}",
        f".include {ROOT}/benches/drive.inc",
        "vsupply vsup 0 pwl(0 0 2n {vdd})",
        "rsupply vsup vdd 0.5",
        "cdecouple vdd 0 20p",
        "vdrive vdrv 0 pwl(0 0 2n {vdd})",
        "vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
        "xclock clks clk vdrv bench_drive4",
        "vstart starts 0 pulse(0 {vdd} 5.3n 100p 100p 4.6n 10n)",
        "xstart starts start vdrv bench_drive",
        "xprecharge_clock clks pcb vdrv bench_drive4",
        "vwrite writes 0 pulse(0 {vdd} 5.1n 100p 100p 4.8n 10n)",
        "xwrite_enable writes cwe vdrv bench_drive",
        "vhigh hs 0 {vdd}",
        "vlow ls 0 0",
        "xwrite_off ls cweoff vdrv bench_drive",
        "xdata_high hs dhigh vdrv bench_drive",
        "xdata_low ls dlow vdrv bench_drive",
        "vcode codes 0 pwl(0 0 11n 0 11.1n {vdd})",
        *(f"xpw{bit} codes pw{bit} vdrv bench_drive" for bit in range(5)),
        "xselect hs rs15 vdrv bench_drive",
        "xdeselect ls rsoff vdrv bench_drive",
        "xpulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd 0 pulse_gen",
        "xbooster pulse clk vwwl vdd 0 booster",
        *drivers,
        *columns,
        f"xwires {near} {' '.join(['0'] * 16)} {near_columns}",
        f"+ {far} {read_lines} {far_columns} vwwl 0 wireload16",
        f"xarray {far} {read_lines} {far_columns} vdd 0 array_cut",
        ".save " + " ".join(WORD_LINE_NODES),
        f".tran 10p {WORD_LINE_STOP * 1e9:g}n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata word_line.txt " + " ".join(WORD_LINE_NODES),
        ".endc", ".end", ""])


def word_line_run(folder, header, netlist_path, vdd):
    """The far-end WWL waveforms of the code 0 and code 31 writes, each from its own window."""
    critical.run_deck(folder, "word_line", word_line_deck(header, netlist_path))
    columns, time_name = fossa_measure.read_table(str(folder / "word_line.txt"))
    time = numpy.array(columns[time_name])
    if time[-1] < WORD_LINE_STOP * (1 - 1e-6):
        raise BenchError(f"the word-line run ends at {time[-1] * 1e9:.2f} ns")
    line = numpy.array(fossa_measure.column(columns, "v(wwl15)"))
    generator = numpy.array(fossa_measure.column(columns, "v(pulse)"))
    pulses = {}
    for code, start, stop in ((0, CODE0_FROM, CODE31_FROM), (31, CODE31_FROM, WORD_LINE_STOP)):
        inside = (time >= start) & (time <= stop)
        local = time[inside] - start
        rise = fossa_model.first_crossing(local, generator[inside], vdd / 2, rising=True)
        end = None if rise is None else fossa_model.first_crossing(local, generator[inside], 0.9 * vdd,
                                                                    rising=False, after=rise)
        if end is None:
            raise BenchError(f"no pulse generator output in the code {code} write")
        pulses[code] = fossa_model.Pulse(local, line[inside], vdd, edge_from=end)
    return pulses


# CELL BLOCK
# The critical cell as drawn (its devices and every extracted capacitor on its nodes),
# its write bit lines with their extracted capacitance, the access devices of the
# column's other fifteen cells, the column's precharge and write driver, and a word
# line that follows the measured far-end waveform of the word-line block, cut to the
# width under test. The read word line is low and the read bit line at VDD.
CELL_NETS = {critical.Q_NET, critical.QB_NET, f"{critical.CRITICAL_NAME}_rmid"}
LINES = {"wbl15", "wblb15"}
KEPT = CELL_NETS | LINES | {"wwl15", "vdd", "vss"}
TIED = {"rbl15": "vdd", "rwl15": "vss"}
COLUMN_CELLS = 15
DRIVE_FROM = 0.3e-9                 # precharge off and write driver on, before the rise
# The charge balance starts once the precharge has let go. Its gate's edge lifts
# the floating lines about 20 mV above VDD at tt, so each case takes its line
# levels at this time from the cell block.
MODEL_FROM = 0.4e-9
SAVED = (f"v({critical.Q_NET})", f"v({critical.QB_NET})", "v(wbl15)", "v(wblb15)")
CELL_STEP = 5e-12
HIGH = 3.0                          # above any word-line level, so the min() passes the other input


def cell_lines(netlist_text):
    """The critical cell's devices, and the capacitors on its nodes and its bit lines.

    A net outside the block is tied to VSS, the read lines to their idle levels.
    """
    cut = critical.flat_cut(netlist_text).splitlines()
    kept = []
    for line in cut[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) >= 6 and fields[5].lower() in critical.POLARITY:
            terminals = 4
        elif kind == "c" and len(fields) >= 4:
            terminals = 2
        else:
            continue
        nets = [net.lower() for net in fields[1:1 + terminals]]
        on_cell = bool(set(nets) & CELL_NETS)
        if not on_cell and not (kind == "c" and set(nets) & LINES):
            continue
        mapped = [TIED.get(net, net if net in KEPT else "vss") for net in nets]
        if kind == "c" and mapped[0] == mapped[1]:
            continue
        kept.append(" ".join([fields[0], *mapped, *fields[1 + terminals:]]))
    return kept


def column_loads(core):
    """Fifteen off access devices on each bit line, each as the critical cell's own."""
    loads = []
    for role, line in (("pgl", "wbl15"), ("pgr", "wblb15")):
        _, fields, _, _, _ = core[role]
        for index in range(1, COLUMN_CELLS + 1):
            loads.append(" ".join([f"xload{role}{index}", line, "vss", "vss", "vss", *fields[5:]]))
    return loads


def pwl_points(time, volts):
    return ", ".join(f"{moment:.6e}, {level:.5f}" for moment, level in zip(time, volts))


def word_line_source(pulse):
    """A B source giving min(code 31 waveform, its falling edge moved by v(shift)).

    The edge is held at HIGH before its top, and both tables hold their end
    values, because ngspice's pwl() extrapolates past its first and last points.
    """
    keep = pulse.time >= pulse.fall_start
    full = pwl_points([-1.0, *pulse.time, 1.0], [0.0, *pulse.volts, pulse.volts[-1]])
    fall = pwl_points([-1.0, pulse.fall_start - 1e-12, *pulse.time[keep], 1.0],
                      [HIGH, HIGH, *pulse.volts[keep], pulse.volts[-1]])
    return f"bwwl wsource 0 v = min(pwl(time, {full}),\n+ pwl(time - v(shift), {fall}))"


def cell_deck(header, netlist_text, pulse, stored):
    """The cell block holding stored. The pulse width, write enable, data and skew
    are set by alter: vshift (the move of the falling edge in seconds, as volts),
    vwrite, vdata and vskew<role>."""
    block = cell_lines(netlist_text)
    core = critical.core_devices("\n".join(block))
    blocks = [critical.subcircuit(netlist_text, name).group(0) for name in ("precharge", "write_driver")]
    return "\n".join([
        f"* fossa cell block for the window model, holding {stored}",
        f".include {header}",
        *blocks,
        f".include {ROOT}/benches/drive.inc",
        "vsupply vdd 0 {vdd}",
        "vdrive vdrv 0 {vdd}",
        "vground vss 0 0",
        f"vpcb pcbs 0 pwl(0 0 {DRIVE_FROM - 50e-12:.4e} 0 {DRIVE_FROM:.4e} {{vdd}})",
        "xpcb pcbs pcb vdrv bench_drive",
        "vwrite cwes 0 0",
        "xcwe cwes cwe vdrv bench_drive",
        "vdata ds 0 0",
        "xdata ds d vdrv bench_drive",
        "xprecharge pcb wbld wblbd rbld vdd precharge",
        "xwrite cwe d wbld wblbd vdd 0 write_driver",
        "rwbl wbld wbl15 13.4",
        "rwblb wblbd wblb15 13.4",
        "vshift shift 0 0",
        word_line_source(pulse),
        "rwwl wsource wwl15 35.8",
        *critical.gated(block),
        *column_loads(core),
        f".ic v({critical.Q_NET})={{{stored}*vdd}} v({critical.QB_NET})={{{1 - stored}*vdd}}",
        ".save " + " ".join(SAVED),
        ".end", ""])


class CellBlock:
    """ngspice on the cell block, a session for each stored value and a transient a trial.

    In a written case the write driver is on from the start. It fights the
    precharge until DRIVE_FROM, long before the word line rises. Every case sets
    the driver's data as fossa_model.CASES gives it, a half case too.
    """

    def __init__(self, folder, header, netlist_text, pulse, sizes, vdd):
        self.sessions = {}
        self.pulse, self.sizes, self.vdd = pulse, sizes, vdd
        self.trials = 0
        try:
            for stored in (0, 1):
                self.sessions[stored] = critical.Session(
                    folder, f"cell{stored}", cell_deck(header, netlist_text, pulse, stored))
        except Exception:
            self.close()
            raise

    def measure(self, case, k, width, stop, measures):
        """Runs one trial to stop and returns the named meas results."""
        setup = fossa_model.CASES[case]
        commands = [f"alter vshift dc = {width - self.pulse.width:.6e}",
                    f"alter vwrite dc = {self.vdd * setup['written']:g}",
                    f"alter vdata dc = {self.vdd * setup['data']:g}"]
        for role, offset in fossa_model.gate_offsets(self.sizes, case, k).items():
            commands.append(f"alter vskew{role} dc = {float(offset):.6f}")
        commands.append(f"tran {CELL_STEP:.3g} {stop:.6e}")
        commands += [f"meas tran {name} {text}" for name, text in measures.items()]
        output = self.sessions[setup["stored"]].command(*commands)
        self.trials += 1
        found = {}
        for line in output:
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
            if match and match.group(1) in measures:
                found[match.group(1)] = float(match.group(2))
        missing = sorted(set(measures) - set(found))
        if missing:
            raise BenchError(f"trial {case} k = {k} width = {width * 1e12:.1f} ps gave no {', '.join(missing)}")
        return found

    def final_q(self, case, k, width):
        stop = self.pulse.rise + width + fossa_model.SETTLE
        return self.measure(case, k, width, stop,
                            {"qend": f"find v({critical.Q_NET}) at={stop - 1e-12:.6e}"})["qend"]

    def flipped(self, case, k, width):
        return bool(fossa_model.flipped(case, self.final_q(case, k, width), self.vdd))

    def line_levels(self, case):
        """WBL and WBLB at MODEL_FROM with the word line still low, at k = 0."""
        found = self.measure(case, 0.0, self.pulse.width, MODEL_FROM + 1e-12,
                             {"wblstart": f"find v(wbl15) at={MODEL_FROM:.6e}",
                              "wblbstart": f"find v(wblb15) at={MODEL_FROM:.6e}"})
        return found["wblstart"], found["wblbstart"]

    def peak(self, case):
        """Highest level of the node holding 0 in a half case at k = 0 under the whole pulse."""
        node = critical.Q_NET if fossa_model.CASES[case]["stored"] == 0 else critical.QB_NET
        stop = self.pulse.rise + self.pulse.width + fossa_model.SETTLE
        found = self.measure(case, 0.0, self.pulse.width, stop,
                             {"peak": f"max v({node}) from={MODEL_FROM:.6e} to={stop - 1e-12:.6e}",
                              "qend": f"find v({critical.Q_NET}) at={stop - 1e-12:.6e}"})
        if fossa_model.flipped(case, found["qend"], self.vdd):
            raise BenchError(f"the cell block flips {case} at k = 0")
        return found["peak"]

    def close(self):
        for session in self.sessions.values():
            session.close()


# DEVICE TABLES
# DC currents of each core device of the critical cell, as drawn, and of the column's
# precharge (its keeper) and write driver, on grids that span the skew offsets up to
# fossa_model.K_TOP. An access device needs its bit line and its node on separate
# axes; every other device has its source on a rail.
# The access tables take 0.1 V steps on their channel axes, which cut the DC run at
# tt from 19 s to about 5 s.
GATE_AXIS = numpy.round(numpy.arange(-0.6, 2.05001, 0.05), 4)
NODE_AXIS = numpy.round(numpy.arange(-0.1, 1.50001, 0.05), 4)
CHANNEL_AXIS = numpy.round(numpy.arange(-0.1, 1.50001, 0.1), 4)


def axis_sweep(axis):
    return f"{axis[0]:g} {axis[-1]:g} {axis[1] - axis[0]:g}"


def table_deck(header, netlist_text, vdd):
    core = critical.core_devices("\n".join(cell_lines(netlist_text)))
    blocks = [critical.subcircuit(netlist_text, name).group(0) for name in ("precharge", "write_driver")]
    lines = ["* fossa device tables for the window model", f".include {header}", *blocks,
             "vsupply vdd 0 {vdd}"]
    commands = []
    for role in critical.CELL_DEVICES:
        _, fields, polarity, _, _ = core[role]
        body = "0" if polarity == "n" else "vdd"
        rail = "0" if polarity == "n" else "vdd"
        if role.startswith("pg"):
            # line side is the terminal on the bit line
            line_first = fields[1].lower().startswith("wbl")
            a, b = (f"{role}_line", f"{role}_node") if line_first else (f"{role}_node", f"{role}_line")
            lines += [f"x{role} {a} {role}_gate {b} {body} {' '.join(fields[5:])}",
                      f"v{role}line {role}_line 0 0", f"v{role}node {role}_node 0 0",
                      f"v{role}gate {role}_gate 0 0"]
            for node in CHANNEL_AXIS:
                commands += [f"alter v{role}node dc = {node:g}",
                             f"dc v{role}line {axis_sweep(CHANNEL_AXIS)} v{role}gate {axis_sweep(GATE_AXIS)}",
                             f"wrdata {role}_{node:+.2f}.txt i(v{role}line)"]
        else:
            drain_first = fields[3].lower() in ("vdd", "vss")
            source_net = f"{role}_rail"
            terminals = (f"{role}_drain", f"{role}_gate", source_net) if drain_first else \
                (source_net, f"{role}_gate", f"{role}_drain")
            lines += [f"x{role} {' '.join(terminals)} {body} {' '.join(fields[5:])}",
                      f"v{role}rail {source_net} {rail} 0",
                      f"v{role}drain {role}_drain 0 0", f"v{role}gate {role}_gate 0 0"]
            commands += [f"dc v{role}drain {axis_sweep(NODE_AXIS)} v{role}gate {axis_sweep(GATE_AXIS)}",
                         f"wrdata {role}.txt i(v{role}drain)"]
    # precharge off, its keeper on the swept line with the partner line as its gate
    lines += ["xprecharge vdd kline kgate kread vdd precharge", "vkline kline 0 0", "vkgate kgate 0 0",
              "vkread kread 0 {vdd}",
              "xwrite vdd vdd dline dpartner vdd 0 write_driver", "vdline dline 0 {vdd}",
              "vdpartner dpartner 0 0"]
    commands += [f"dc vkline {axis_sweep(NODE_AXIS)} vkgate {axis_sweep(NODE_AXIS)}",
                 "wrdata keeper.txt i(vkline)",
                 f"dc vdpartner {axis_sweep(NODE_AXIS)}",
                 "wrdata driver.txt i(vdpartner)"]
    return "\n".join([*lines, ".control", "set wr_singlescale", *commands, ".endc", ".end", ""])


# NODE CAPACITANCE
# Capacitance matrix of Q, QB, WBL and WBLB and their coupling to the word line,
# each node held by a source and excited in turn at PROBE_FREQUENCY, so that
# C_ij = -Im(I_i) / omega with node j excited. The cell block's devices and
# capacitors, the column's precharge (off) and write driver in each case's
# state, on a grid of Q and QB and at two word-line levels (low, and the code 31
# plateau). A written case holds its driven line at 0 V, every other line at VDD.
PROBE_FREQUENCY = 1e9
NODE_GRID = numpy.round(numpy.arange(-0.1, 1.40001, 0.3), 4)
LINE_GRID = numpy.round(numpy.arange(-0.1, 1.50001, 0.1), 4)
HELD = {"q": critical.Q_NET, "qb": critical.QB_NET, "wbl": "wbl15", "wblb": "wblb15", "wwl": "wwl15"}


def line_bias(case, vdd):
    setup = fossa_model.CASES[case]
    if not setup["written"]:
        return vdd, vdd
    return (0.0, vdd) if setup["data"] == 0 else (vdd, 0.0)


def capacitance_commands(vdd, plateau):
    omega = 2 * numpy.pi * PROBE_FREQUENCY
    commands = []
    for case, setup in fossa_model.CASES.items():
        wbl, wblb = line_bias(case, vdd)
        commands += [f"alter vcwe dc = {vdd * setup['written']:g}", f"alter vd dc = {vdd * setup['data']:g}",
                     f"alter vholdwbl dc = {wbl:g}", f"alter vholdwblb dc = {wblb:g}"]
        for wwl in (0.0, plateau):
            commands.append(f"alter vholdwwl dc = {wwl:.4f}")
            for q in NODE_GRID:
                for qb in NODE_GRID:
                    commands += [f"alter vholdq dc = {q:g}", f"alter vholdqb dc = {qb:g}"]
                    for excited in HELD:
                        commands += [f"alter vhold{excited} acmag = 1",
                                     f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
                        for node in fossa_model.NODES:
                            commands.append(f"let c = -imag(i(vhold{node})) / {omega:.6e}")
                            commands.append(f"echo capacitance {case} {wwl:.4f} {q:g} {qb:g} {node} "
                                            f"{excited} $&c")
                        commands += [f"alter vhold{excited} acmag = 0", "destroy all"]
        # each line against its own level, the nodes held and the word line up
        hold = (0.0, vdd) if setup["stored"] == 0 else (vdd, 0.0)
        commands += [f"alter vholdq dc = {hold[0]:g}", f"alter vholdqb dc = {hold[1]:g}"]
        for node, level in (("wbl", wbl), ("wblb", wblb)):
            commands.append(f"alter vhold{node} acmag = 1")
            for line in LINE_GRID:
                commands += [f"alter vhold{node} dc = {line:g}",
                             f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                             f"let c = -imag(i(vhold{node})) / {omega:.6e}",
                             f"echo line {case} {line:g} {node} $&c", "destroy all"]
            commands += [f"alter vhold{node} acmag = 0", f"alter vhold{node} dc = {level:g}"]
    return commands


def capacitance_deck(header, netlist_text, vdd, plateau):
    block = cell_lines(netlist_text)
    core = critical.core_devices("\n".join(block))
    blocks = [critical.subcircuit(netlist_text, name).group(0) for name in ("precharge", "write_driver")]
    return "\n".join([
        "* fossa node capacitance for the window model",
        f".include {header}",
        *blocks,
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcwe cwe 0 0",
        "vd d 0 0",
        "xprecharge vdd wbld wblbd rbld vdd precharge",
        "xwrite cwe d wbld wblbd vdd 0 write_driver",
        "rwbl wbld wbl15 13.4",
        "rwblb wblbd wblb15 13.4",
        *block,
        *column_loads(core),
        *(f"vhold{name} {node} 0 dc 0 ac 0" for name, node in HELD.items()),
        ".control",
        *capacitance_commands(vdd, plateau),
        ".endc", ".end", ""])


def read_capacitance(text, vdd, plateau):
    """fossa_model.Capacitance for each case from the echo lines of the capacitance deck."""
    levels = (0.0, round(plateau, 4))
    names = fossa_model.NODES + ("wwl",)
    values = {case: numpy.full((2, len(NODE_GRID), len(NODE_GRID), 4, 5), numpy.nan)
              for case in fossa_model.CASES}
    lines = {case: numpy.full((len(LINE_GRID), 2), numpy.nan) for case in fossa_model.CASES}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "line":
            case, level, node, value = fields[1:]
            try:
                lines[case][int(numpy.argmin(abs(LINE_GRID - float(level)))), ("wbl", "wblb").index(node)] = \
                    float(value)
            except (KeyError, ValueError) as error:
                raise BenchError(f"capacitance line not understood: {line.strip()} ({error})") from None
            continue
        if len(fields) != 8 or fields[0] != "capacitance":
            continue
        case, wwl, q, qb, node, excited, value = fields[1:]
        try:
            index = (levels.index(round(float(wwl), 4)), int(numpy.argmin(abs(NODE_GRID - float(q)))),
                     int(numpy.argmin(abs(NODE_GRID - float(qb)))), names.index(node), names.index(excited))
            values[case][index] = float(value)
        except (KeyError, ValueError) as error:
            raise BenchError(f"capacitance line not understood: {line.strip()} ({error})") from None
    found = {}
    for case, table in values.items():
        missing = int(numpy.isnan(table).sum() + numpy.isnan(lines[case]).sum())
        if missing:
            raise BenchError(f"capacitance.log lacks {missing} values of {case}")
        found[case] = fossa_model.Capacitance((levels, NODE_GRID, NODE_GRID), table[..., :4], table[..., 4],
                                              LINE_GRID, lines[case])
    return found


def node_capacitance(folder, header, netlist_text, vdd, plateau):
    critical.run_deck(folder, "capacitance", capacitance_deck(header, netlist_text, vdd, plateau))
    return read_capacitance((folder / "capacitance.log").read_text(), vdd, plateau)


def read_columns(path, count):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {count}")
    return data


def load_tables(folder):
    """fossa_model tables from the wrdata files of the table deck."""
    tables = {}
    for role in critical.CELL_DEVICES:
        if role.startswith("pg"):
            planes = []
            for node in CHANNEL_AXIS:
                data = read_columns(folder / f"{role}_{node:+.2f}.txt", 2)
                if len(data) != len(GATE_AXIS) * len(CHANNEL_AXIS):
                    raise BenchError(f"{role}_{node:+.2f}.txt: {len(data)} rows")
                planes.append(-data[:, 1].reshape(len(GATE_AXIS), len(CHANNEL_AXIS)))
            tables[role] = fossa_model.Table((GATE_AXIS, CHANNEL_AXIS, CHANNEL_AXIS),
                                             numpy.stack(planes, axis=-1))
        else:
            data = read_columns(folder / f"{role}.txt", 2)
            if len(data) != len(GATE_AXIS) * len(NODE_AXIS):
                raise BenchError(f"{role}.txt: {len(data)} rows")
            sign = 1.0 if role.startswith("pu") else -1.0
            tables[role] = fossa_model.Table((GATE_AXIS, NODE_AXIS),
                                             sign * data[:, 1].reshape(len(GATE_AXIS), len(NODE_AXIS)))
    keeper = read_columns(folder / "keeper.txt", 2)
    if len(keeper) != len(NODE_AXIS) ** 2:
        raise BenchError(f"keeper.txt: {len(keeper)} rows")
    tables["keeper"] = fossa_model.Table((NODE_AXIS, NODE_AXIS), keeper[:, 1].reshape(len(NODE_AXIS), -1))
    driver = read_columns(folder / "driver.txt", 2)
    if len(driver) != len(NODE_AXIS):
        raise BenchError(f"driver.txt: {len(driver)} rows")
    tables["driver"] = fossa_model.Table((NODE_AXIS,), -driver[:, 1])
    return tables


# ANCHORS
# The one-cell block simulation at k = 0: T_crit,write(0) of each data value,
# bracketed around the charge balance's own figure and widened when the bracket
# misses, and the peak of each half case's disturbed node under the whole code 31
# pulse. The block's own static half-select limit is bisected the same way for
# comparison, and anchors nothing.
WIDTH_RESOLUTION = 0.5e-12
BRACKET = 0.5                       # sigma each side of the charge balance's half limit


def anchor_write(block, case, guess, pulse):
    """T_crit,write(0) of the block, bracketed around guess, or over the whole pulse
    without one."""
    if guess is None:
        low, high = 5e-12, pulse.width
    else:
        low, high = 0.6 * guess, min(1.5 * guess, pulse.width)
    if block.flipped(case, 0.0, low):
        low = 5e-12
        if block.flipped(case, 0.0, low):
            raise BenchError(f"the cell block writes {case} with a {low * 1e12:.0f} ps pulse")
    if not block.flipped(case, 0.0, high):
        high = pulse.width
        if not block.flipped(case, 0.0, high):
            raise BenchError(f"the cell block does not write {case} within T_WL(31)")
    while high - low > WIDTH_RESOLUTION:
        middle = (low + high) / 2
        if block.flipped(case, 0.0, middle):
            high = middle
        else:
            low = middle
    return high


def block_half_limit(block, case, guess, width):
    step = fossa_model.K_STEP
    low = max(0.0, round((guess - BRACKET) / step) * step)
    high = min(fossa_model.K_TOP, round((guess + BRACKET) / step) * step)
    while low > 0 and block.flipped(case, low, width):
        low = max(0.0, low - 4 * BRACKET)
    if low == 0 and block.flipped(case, 0.0, width):
        return 0.0
    while high < fossa_model.K_TOP and not block.flipped(case, high, width):
        high = min(fossa_model.K_TOP, high + 4 * BRACKET)
    if high >= fossa_model.K_TOP and not block.flipped(case, high, width):
        return fossa_model.K_TOP
    while high - low > step + 1e-9:
        middle = round((low + high) / 2 / step) * step
        if block.flipped(case, middle, width):
            high = middle
        else:
            low = middle
    return round(low, 6)


# MODEL RUN

def word_line_model(folder, header, netlist_path, vdd, report):
    pulses = word_line_run(folder, header, netlist_path, vdd)
    word_line = fossa_model.WordLine(pulses[0], pulses[31])
    report(f"t_wl0_ps = {word_line.t0 * 1e12:.1f}")
    report(f"t_wl_step_ps = {word_line.step * 1e12:.2f}")
    report(f"wwl_peak_code0_v = {pulses[0].peak:.4f}")
    report(f"wwl_peak_code31_v = {pulses[31].peak:.4f}")
    return word_line


def model_run(folder, header, netlist_path, netlist_text, vdd, code=None, report=print, compare_block=False):
    """Block simulations, then the window model at the given code, or at the code that
    the model's own c_min and the margin give.

    Returns the model, its writability and, with compare_block, the cell block's
    static half-select limits.
    """
    sizes = critical.device_sizes(netlist_text)
    word_line = word_line_model(folder, header, netlist_path, vdd, report)
    critical.run_deck(folder, "tables", table_deck(header, netlist_text, vdd))
    capacitance = node_capacitance(folder, header, netlist_text, vdd, word_line.code31.peak)
    for case in fossa_model.HALF_CASES:
        hold = (0.0, vdd) if fossa_model.CASES[case]["stored"] == 0 else (vdd, 0.0)
        matrix, _ = capacitance[case](0.0, *hold, vdd, vdd)
        for name, value in zip(fossa_model.NODES, numpy.diagonal(matrix)):
            report(f"c_{name}_{case}_ff = {value * 1e15:.3f}")
        report(f"c_q_qb_{case}_ff = {-matrix[0, 1] * 1e15:.3f}")

    block = CellBlock(folder, header, netlist_text, word_line.code31, sizes, vdd)
    try:
        line_start = {case: block.line_levels(case) for case in fossa_model.CASES}
        for case, (left, right) in line_start.items():
            report(f"wbl_start_{case}_v = {left:.4f}")
            report(f"wblb_start_{case}_v = {right:.4f}")
        cell = fossa_model.Cell(load_tables(folder), capacitance, vdd, MODEL_FROM, line_start)
        window = fossa_model.Window(cell, word_line, sizes)
        write_anchor, peak_anchor = {}, {}
        for case in fossa_model.WRITE_CASES:
            report(f"charge_t_crit_{case}_ps = {window.charge_write[case] * 1e12:.1f}")
            write_anchor[case] = anchor_write(block, case, window.charge_write[case], word_line.code31)
            report(f"t_crit_{case}_ps = {write_anchor[case] * 1e12:.1f}")
        for case in fossa_model.HALF_CASES:
            peak_anchor[case] = block.peak(case)
            report(f"charge_peak_{case}_v = {window.charge_peak[case]:.4f}")
            report(f"peak_{case}_v = {peak_anchor[case]:.4f}")
        window.anchor(write_anchor, peak_anchor)
        for case in fossa_model.HALF_CASES:
            report(f"correction_{case}_mv = {window.correction[case] * 1e3:.1f}")

        c_min = window.c_min(write_anchor)
        report(f"model_c_min = {-1 if c_min is None else c_min}")
        if code is None:
            code = fossa_model.search_code(c_min)
        report(f"model_code = {code}")
        report(f"model_t_wl_ps = {word_line.width(code) * 1e12:.1f}")
        report(f"model_boost_mv = {(word_line.level(code) - vdd) * 1e3:.1f}")
        limits = window.limits(code)
        for case, limit in limits.items():
            report(f"model_k_{case} = {limit:.2f}")
        sigma, _ = fossa_model.writability(limits)
        report(f"model_sigma = {sigma:.2f}")

        # the block's own static limit, bracketed around the model's limit at the code
        block_half = {}
        if compare_block:
            for case in fossa_model.HALF_CASES:
                block_half[case] = block_half_limit(block, case, limits[case], word_line.code31.width)
                report(f"block_k_static_{case} = {block_half[case]:.2f}")
        report(f"block_trials = {block.trials}")
    finally:
        block.close()
    return window, sigma, block_half


# BOOST AT THE MODEL'S CODE
# The model's word line at the code that the block's T_crit,write(0) and the margin
# give, without the charge balance. The sign-off run of this bench takes only this.

def boost_run(folder, header, netlist_path, netlist_text, vdd, report=print):
    sizes = critical.device_sizes(netlist_text)
    word_line = word_line_model(folder, header, netlist_path, vdd, report)
    block = CellBlock(folder, header, netlist_text, word_line.code31, sizes, vdd)
    try:
        write_anchor = {case: anchor_write(block, case, None, word_line.code31)
                        for case in fossa_model.WRITE_CASES}
        report(f"block_trials = {block.trials}")
    finally:
        block.close()
    for case, width in write_anchor.items():
        report(f"t_crit_{case}_ps = {width * 1e12:.1f}")
    c_min = word_line.c_min(write_anchor)
    code = fossa_model.search_code(c_min)
    report(f"model_c_min = {-1 if c_min is None else c_min}")
    report(f"model_code = {code}")
    report(f"model_boost_mv = {(word_line.level(code) - vdd) * 1e3:.1f}")


# CURVES
# Outside CI (make window): the model's T_crit against k for every case, T_WL and the
# word-line level for every code, and the cell block's own T_crit at a few k.
CURVE_K = numpy.round(numpy.arange(0, 12.0001, 0.25), 6)
BLOCK_K = (0.0, 3.5, 4.5, 8.0)
CURVES = "window_curves.csv"


def block_t_crit(block, case, k, longest):
    """Shortest width at which the cell block flips at skew k, inf if T_WL(31) does not."""
    if not block.flipped(case, k, longest):
        return numpy.inf
    low, high = 5e-12, longest
    if block.flipped(case, k, low):
        return low
    while high - low > WIDTH_RESOLUTION:
        middle = (low + high) / 2
        if block.flipped(case, k, middle):
            high = middle
        else:
            low = middle
    return high


def curves(folder, header, netlist_text, window, vdd, report=print):
    rows = ["source,case,k,code,t_ps,level_v"]
    for code in range(fossa_model.CODES):
        rows.append(f"model,t_wl,,{code},{window.word_line.width(code) * 1e12:.2f},"
                    f"{window.word_line.level(code):.4f}")
    for case in fossa_model.CASES:
        for k, width in zip(CURVE_K, window.t_crit(case, CURVE_K)):
            rows.append(f"model,{case},{k:g},,{width * 1e12:.2f},")
    block = CellBlock(folder, header, netlist_text, window.pulse, window.sizes, vdd)
    try:
        for case in fossa_model.CASES:
            for k in BLOCK_K:
                width = block_t_crit(block, case, k, window.pulse.width)
                rows.append(f"block,{case},{k:g},,{width * 1e12:.2f},")
                name = f"block_t_crit_{case}_k{k:g}".replace(".", "p")
                report(f"{name}_ps = {width * 1e12:.1f}")
    finally:
        block.close()
    (folder / CURVES).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=critical.code_argument, help="model at this code")
    parser.add_argument("--curves", action="store_true", help=f"also write {CURVES}")
    parser.add_argument("--boost", action="store_true", help="only the word line at the model's code")
    options = parser.parse_args(argv)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    header, vdd = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])
    netlist_text = pathlib.Path(netlist_path).read_text()

    def report(line):
        print(line, flush=True)

    try:
        if options.boost:
            boost_run(folder, header, netlist_path, netlist_text, vdd, report=report)
            return 0
        window, _, _ = model_run(folder, header, netlist_path, netlist_text, vdd, options.code, report=report)
        if options.curves:
            curves(folder, header, netlist_text, window, vdd, report=report)
    except (BenchError, fossa_model.ModelError, fossa_measure.MeasureError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
