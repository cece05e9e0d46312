#!/usr/bin/env python3

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fossa_measure  # noqa: E402
import window  # noqa: E402
from critical_cell import (BenchError, Session, code_argument, device_sizes,  # noqa: E402
                           gate_offsets, run_deck, skewed_cut)

sys.path.insert(0, str(ROOT / "model"))
from fossa_model import ModelError  # noqa: E402

# Each case: value the critical cell (row 15, column 15) holds before the write
# cycle, the group and word written, and the value it must hold afterwards.
# A half case writes group 0 of the same row, so the critical cell is
# half-selected with its bit lines floating.
# Column 15's own driver is off in a half case, but D3 still sets which of its
# inner nodes hangs on a line, and that node slows the droop of the line it
# joins. Each half case therefore writes the D3 that loads its disturbing line:
# 0 for half1 (WBL side), 1 for half0 (WBLB side). It is the worse state of each,
# by 0.3 sigma at fs (doc/write_window.rst), and fossa_model.CASES gives the
# window model's cell block the same data.
# The half cases come first: they bind at every corner so far, and a half
# trial leaves the cell as it was, so its bisection needs no write between
# trials. The order sets only which trials run, not the figure.
CASES = {
    "half1": {"stored": 0, "group": 0, "word": 0x5, "after": 0},
    "half0": {"stored": 1, "group": 0, "word": 0xA, "after": 1},
    "write1": {"stored": 0, "group": 3, "word": 0xF, "after": 1},
    "write0": {"stored": 1, "group": 3, "word": 0x0, "after": 0},
}

# SEARCH WINDOW
# Writability is the smallest of the four case limits, so only the case that
# sets it is resolved to 0.1 sigma. Every case is first tried at one top, which
# doubles, at most WIDENINGS times, while all four pass. A case that has not
# failed yet is tried once just below the smallest failure so far: a pass shows
# that its own limit is no smaller, and a failure makes it a case to bisect. The
# case that failed lowest is bisected down to 0.1 on a 0.1 grid, and a case
# that failed higher is tried once just below it after that.
K_LOW = 0.0
K_HIGH = 12.8
RESOLUTION = 0.1
WIDENINGS = 3
# With the model's figure as a guess, every case is first tried at the guess plus
# GUESS_WINDOW, and a case that fails there next at the guess less GUESS_WINDOW.
GUESS_WINDOW = 0.5

# SKEW RUN
# One transient carries every trial, a write cycle each. The supply ramps up
# first, and cycle 0 writes a nominal 0 into the critical cell. A cycle is
# judged just before its clock falls, when the word line must be low again.
# The next trial's inputs and offsets are set 1 ns after the clock falls,
# while the input latches are open.
PERIOD = 10e-9
FIRST_EDGE = 12e-9
JUDGE_BEFORE_FALL = 0.05e-9
SET_AFTER_FALL = 1e-9
WORD_LINE_DOWN = 0.4e-9
MAX_CYCLES = 60
SKEW_NODES = ("v(xdut.xarray.xc15_15_q)", "v(xdut.wwl15)")
SKEW_TABLE = "skew.txt"

# SEARCH RUN
# RST_N rises at 22 ns and the search takes 26 cycles, so READY rises at 280 ns.
SEARCH_STOP = 290e-9
LOGIC_DELAY = 100e-12                # d_cosim output delay, as in benches/function.sp
SEARCH_NODES = ("ready", "fail", "code0", "code1", "code2", "code3", "code4")

# SEARCH

def on_grid(k):
    return round(round(k / RESOLUTION) * RESOLUTION, 6)


class SmallestLimit:
    """Smallest over the cases of the largest k at which a case's trial passes.

    Each case keeps the largest k that passed (low, K_LOW until one has) and the
    smallest that failed (high, None until one has). The bound is the smallest
    failure of any case. A case is settled once its low lies within RESOLUTION
    of min(its high, the bound), so the smallest low is then the figure to
    RESOLUTION, and every other low is a floor of its own limit.

    A guess moves the first top to the guess plus GUESS_WINDOW and adds a first
    trial at the guess less GUESS_WINDOW inside each bisection. A wrong guess
    costs trials, not the figure: the top still widens while every case passes,
    and a failure at the floor bisects below it.
    """

    def __init__(self, cases, top=K_HIGH, widenings=WIDENINGS, guess=None):
        self.low = {case: K_LOW for case in cases}
        self.high = {case: None for case in cases}
        self.top = top if guess is None else max(on_grid(guess + GUESS_WINDOW), 2 * RESOLUTION)
        self.floor = None if guess is None else on_grid(guess - GUESS_WINDOW)
        self.ceiling = top * 2 ** widenings

    @property
    def bound(self):
        failures = [high for high in self.high.values() if high is not None]
        return min(failures) if failures else None

    def level(self):
        """The top that every case is tried at before any goes higher."""
        level = self.top
        while all(low >= level for low in self.low.values()):
            if 2 * level > self.ceiling:
                raise BenchError(f"every case still passes at k = {level:g}")
            level = 2 * level
        return level

    def settled(self, case, bound):
        top = bound if self.high[case] is None else min(self.high[case], bound)
        return top - self.low[case] <= RESOLUTION + 1e-9

    def holder_settled(self):
        bound = self.bound
        return any(self.high[case] == bound and self.settled(case, bound) for case in self.low)

    def next_k(self, case):
        """The k that case asks for next, or None while it waits or once it is settled."""
        bound, low, high = self.bound, self.low[case], self.high[case]
        if bound is None:
            level = self.level()
            return level if low < level else None
        if self.settled(case, bound):
            return None
        if high is None or high != bound and self.holder_settled():
            return on_grid(bound - RESOLUTION)
        top = bound if high is None else min(high, bound)
        if self.floor is not None and low < self.floor < top - RESOLUTION / 2:
            return self.floor
        return on_grid((low + top) / 2)

    @property
    def done(self):
        return self.bound is not None and all(self.settled(case, self.bound) for case in self.low)

    def record(self, case, k, passed):
        if k != self.next_k(case):
            raise BenchError(f"trial of {case} at k = {k} was not asked for")
        if passed:
            self.low[case] = k
        else:
            self.high[case] = k

    def limits(self):
        if not self.done:
            raise BenchError("the skew search is not finished")
        return dict(self.low)


def writability(limits):
    """The smallest of the four limits and the case that sets it."""
    case = min(limits, key=limits.get)
    return limits[case], case


def next_trial(search, state):
    """(case, k, counted) for the next cycle, with the critical cell holding state.

    A case runs only from the value that it starts from. When no case that
    starts from state asks for a trial but the search is not done, a nominal
    write flips the cell and is not counted. None when the search is done.
    """
    for case in search.low:
        k = search.next_k(case)
        if k is not None and CASES[case]["stored"] == state:
            return case, k, True
    if search.done:
        return None
    return ("write1" if state == 0 else "write0"), 0.0, False


# DECKS

def input_sources(code, vdd):
    """DC sources behind every pin, changed between cycles by alter.

    They start on the nominal write of 0 into group 3 that cycle 0 makes.
    """
    lines = [f"vwe wes 0 {vdd:g}", "vlow ls 0 0", f"vhigh hs 0 {vdd:g}",
             "xwe wes we vdrv bench_drive", "xre ls re vdrv bench_drive"]
    for bit in range(4):
        lines += [f"vd{bit} ds{bit} 0 0", f"xd{bit} ds{bit} d{bit} vdrv bench_drive"]
    for bit in range(2):
        lines += [f"va{bit} as{bit} 0 {vdd:g}", f"xa{bit} as{bit} a{bit} vdrv bench_drive"]
    for bit in range(2, 6):
        lines.append(f"xa{bit} hs a{bit} vdrv bench_drive")
    for bit in range(5):
        level = "hs" if (code >> bit) & 1 else "ls"
        lines.append(f"xpw{bit} {level} pw{bit} vdrv bench_drive")
    return lines


def skew_deck(header, netlist, code, sizes, vdd):
    return "\n".join([
        f"* writability skew trials at code {code}",
        f".include {header}",
        skewed_cut(netlist),
        f".include {ROOT}/benches/drive.inc",
        f".include {ROOT}/cells/fossa_cut.spice",
        # a supply ramp, because at ss_1p08V_m40C no operating point was found
        # with the supplies up and the cells set by .ic
        "vsupply vsup 0 pwl(0 0 5n {vdd})",
        "rsupply vsup vdd 0.5",
        "cdecouple vdd 0 20p",
        "vdrive vdrv 0 pwl(0 0 5n {vdd})",
        f"vclock clks 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n 100p 100p 4.9n {PERIOD * 1e9:g}n)",
        "xclock clks clk vdrv bench_drive4",
        *input_sources(code, vdd),
        "xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_cut",
        "xload0 ql0 q0 vdrv 0 sg13g2_buf_1", "xload1 ql1 q1 vdrv 0 sg13g2_buf_1",
        "xload2 ql2 q2 vdrv 0 sg13g2_buf_1", "xload3 ql3 q3 vdrv 0 sg13g2_buf_1",
        # Sparse took minutes over the supply ramp at ss_1p08V_m40C, KLU 30 s
        ".save " + " ".join(SKEW_NODES),
        ".end", ""])


def trial_settings(case, k, sizes, vdd):
    """alter commands that set the pins and the skew of one trial."""
    setup = CASES[case]
    lines = [f"alter vwe dc = {vdd:g}"]
    for bit in range(4):
        lines.append(f"alter vd{bit} dc = {vdd * ((setup['word'] >> bit) & 1):g}")
    for bit in range(2):
        lines.append(f"alter va{bit} dc = {vdd * ((setup['group'] >> bit) & 1):g}")
    for name, offset in gate_offsets(sizes, case, k).items():
        lines.append(f"alter v.xdut.xarray.vskew{name} dc = {offset:.6f}")
    return lines


# JUDGING

def rising_edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def judge_time(cycle):
    return rising_edge(cycle) + PERIOD / 2 - JUDGE_BEFORE_FALL


def stop_time(cycle):
    return rising_edge(cycle) + PERIOD / 2 + SET_AFTER_FALL


def cycle_level(columns, time_name, cycle, vdd, write):
    """Level of the critical cell at the end of a cycle.

    A write cycle must hold exactly one word-line pulse, low again WORD_LINE_DOWN
    before the judging time; an idle cycle must hold none.
    """
    time = columns[time_name]
    cell = fossa_measure.column(columns, SKEW_NODES[0])
    word_line = fossa_measure.column(columns, SKEW_NODES[1])
    # cycle 0 starts after the supply ramp, whose glitches on the word line do not count
    start = max(stop_time(cycle - 1), time[0])
    judge = judge_time(cycle)
    if time[-1] < judge:
        raise BenchError(f"cycle {cycle}: the run ends before the cell is judged")

    def inside(edges):
        return [edge for edge in edges if start <= edge <= judge]

    rising = inside(fossa_measure.crossings(time, word_line, 0.9 * vdd, rising=True))
    falling = inside(fossa_measure.crossings(time, word_line, 0.1 * vdd, rising=False))
    if not write:
        if inside(fossa_measure.crossings(time, word_line, 0.5 * vdd, rising=True)):
            raise BenchError(f"cycle {cycle}: the word line pulses in an idle cycle")
    elif len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise BenchError(f"cycle {cycle}: no single write word-line pulse")
    elif falling[0] > judge - WORD_LINE_DOWN:
        raise BenchError(f"cycle {cycle}: the word line falls {(judge - falling[0]) * 1e12:.0f} ps "
                         "before the clock, too late to judge the cell")
    level = fossa_measure.logic_level(fossa_measure.sample(time, cell, judge), vdd)
    if level is None:
        raise BenchError(f"cycle {cycle}: the critical cell is undecided")
    return level


# SKEW TRIALS

def skew_limits(folder, header, netlist, code, sizes, vdd, guess=None):
    search = SmallestLimit(CASES, guess=guess)
    session = Session(folder, "skew", skew_deck(header, netlist, code, sizes, vdd))
    trials = open(folder / "trials.txt", "w")
    trials.write("cycle case k passed cpu_s\n")
    try:
        session.command("set wr_singlescale", "set wr_vecnames",
                        f"stop when time > {stop_time(0):.4g}",
                        f"tran 0.5n {stop_time(MAX_CYCLES) + PERIOD:.4g}")
        trial, cycle = ("write0", 0.0, False), 0
        while True:
            session.command(f"wrdata {SKEW_TABLE} " + " ".join(SKEW_NODES))
            columns, time_name = fossa_measure.read_table(str(folder / SKEW_TABLE))
            level = cycle_level(columns, time_name, cycle, vdd, write=True)
            case, k, counted = trial
            passed = level == CASES[case]["after"]
            kind = "" if counted else " nominal"
            trials.write(f"{cycle} {case} {k:.2f} {int(passed)} {session.cpu_seconds():.0f}{kind}\n")
            trials.flush()
            if counted:
                search.record(case, k, passed)
            elif not passed:
                raise BenchError(f"cycle {cycle}: a nominal {case} failed, the cell cannot be flipped")
            state = level
            trial = next_trial(search, state)
            if trial is None:
                break
            cycle += 1
            if cycle > MAX_CYCLES:
                raise BenchError(f"the searches need more than {MAX_CYCLES} cycles")
            case, k, _ = trial
            session.command(*trial_settings(case, k, sizes, vdd), "delete all",
                            f"stop when time > {stop_time(cycle):.4g}", "resume")
    finally:
        session.close()
        trials.close()
    return search.limits()


# SEARCH

def search_deck(header, netlist, vvp, logic_delay=LOGIC_DELAY):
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
        # ngspice lowercases the model card, so the vvp is named from the run folder
        f'.model fossa_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={logic_delay:g}',
        "xlogic clk rst_n q0 q1 q2 q3 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4",
        "+ ready fail code0 code1 code2 code3 code4 vdrv fossa_controller",
        "xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_cut",
        "cwire0 q0 0 10f", "cwire1 q1 0 10f", "cwire2 q2 0 10f", "cwire3 q3 0 10f",
        # pass or fail of the search pattern needs no tighter tolerance
        ".option reltol=1e-3",
        ".save " + " ".join(f"v({node})" for node in SEARCH_NODES),
        # a 0.2 ns step limit: at 0.5 ns the search on the extracted cut stopped with
        # "timestep too small" in the supply ramp at sf_1p08V_m40C (CI run of 507c4f0)
        f".tran 0.5n {SEARCH_STOP * 1e9:g}n 0 0.2n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata search.txt " + " ".join(f"v({node})" for node in SEARCH_NODES),
        ".endc", ".end", ""])


def search_result(path, vdd):
    """CODE and FAIL at the end of the search run, which must have raised READY."""
    columns, time_name = fossa_measure.read_table(str(path))
    time_points = columns[time_name]
    if time_points[-1] < SEARCH_STOP * (1 - 1e-6):
        raise BenchError(f"{path}: the search run ends at {time_points[-1] * 1e9:.1f} ns")
    ready = fossa_measure.column(columns, "v(ready)")
    if not fossa_measure.crossings(time_points, ready, vdd / 2, rising=True):
        raise BenchError("the search never raised READY")
    levels = {}
    for node in SEARCH_NODES:
        trace = fossa_measure.column(columns, f"v({node})")
        value = fossa_measure.sample(time_points, trace, time_points[-1])
        levels[node] = fossa_measure.logic_level(value, vdd)
        if levels[node] is None:
            raise BenchError(f"{node.upper()} undecided at the end of the search")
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


def search_code(folder, header, netlist, vdd, logic_delay=LOGIC_DELAY):
    vvp = build_cosim(folder)
    run_deck(folder, "search", search_deck(header, netlist, vvp, logic_delay))
    return search_result(folder / "search.txt", vdd)


# BENCH

def main(argv=None):
    # --code, --search-only and --logic-delay serve studies outside CI, such as a code
    # found under other conditions than the write; the sign-off runs without them.
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=code_argument, help="skip the search and write at this code")
    parser.add_argument("--search-only", action="store_true", help="stop after the search")
    parser.add_argument("--logic-delay", type=float, default=LOGIC_DELAY,
                        help="output delay of the d_cosim instance in seconds")
    options = parser.parse_args(argv)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = pathlib.Path(netlist_path).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        sizes = device_sizes(netlist)
        if options.code is None:
            code, fail = search_code(folder, header, netlist, vdd, options.logic_delay)
            print(f"code = {code}", flush=True)
            print(f"search_fail = {fail}", flush=True)
        else:
            code = options.code
            print(f"given_code = {code}", flush=True)
        if options.search_only:
            return 0

        # the window model at the same code, from its own block simulations in this run
        _, model_sigma, block_half = window.model_run(folder, header, netlist_path, netlist, vdd, code,
                                                      report=lambda line: print(line, flush=True),
                                                      compare_block=True)

        limits = skew_limits(folder, header, netlist, code, sizes, vdd, guess=model_sigma)
        # the smallest is resolved to RESOLUTION; the others are floors of their limits
        for case, limit in limits.items():
            print(f"k_{case} = {limit:.2f}")
        sigma, _ = writability(limits)
        print(f"sigma = {sigma:.2f}")
        print(f"model_error_sigma = {abs(model_sigma - sigma):.2f}")
        # the one-cell block's static half-select limit against the cut, judged by no row
        print(f"block_error_sigma = {abs(min(block_half.values()) - sigma):.2f}")
    except (BenchError, fossa_measure.MeasureError, ModelError) as error:
        print(f"writability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
