import math

import numpy

# Local Vth sigma of sg13_lv, sg13g2_moslv_mismatch.lib: A_VT / sqrt(W L)
A_VT_MV_UM = {"n": 3.9, "p": 2.2}

CORE = ("pul", "pur", "pdl", "pdr", "pgl", "pgr")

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

# Value the cell holds before the pulse, whether its column is written, and the
# data on its lines when it is
CASES = {
    "write1": {"stored": 0, "written": True, "data": 1},
    "write0": {"stored": 1, "written": True, "data": 0},
    "half1": {"stored": 0, "written": False, "data": None},
    "half0": {"stored": 1, "written": False, "data": None},
}
WRITE_CASES = ("write1", "write0")
HALF_CASES = ("half1", "half0")

CODES = 32
MARGIN = 3                         # codes added to c_min, as fossa_ctrl's MARGIN

# SKEW GRID
# Limits are found on a 0.02 sigma grid up to K_TOP; a case that holds at K_TOP
# reports K_TOP, and one that fails at 0 reports 0.
K_STEP = 0.02
K_TOP = 16.0

# CELL INTEGRATION
TIME_STEP = 1e-12                  # 0.5 and 2 ps gave the same T_crit,write(0) and limits at tt
SETTLE = 0.4e-9                    # after the word line falls, before the cell is read


class ModelError(Exception):
    pass


# SKEW

def sigma_volts(polarity, width_um, length_um):
    return A_VT_MV_UM[polarity] / math.sqrt(width_um * length_um) * 1e-3


def gate_offsets(sizes, case, k):
    """Gate offset of each core device in volts at skew k sigma (k may be an array).

    A stronger NMOS sees its gate raised by its Vth shift, a stronger PMOS sees
    its gate lowered, and the opposite for a weaker device.
    """
    offsets = {}
    for name, sign in DIRECTIONS[case].items():
        polarity, width, length = sizes[name]
        shift = numpy.asarray(k, dtype=float) * sigma_volts(polarity, width, length)
        offsets[name] = sign * shift if polarity == "n" else -sign * shift
    return offsets


# WORD-LINE PULSE

def first_crossing(time, volts, level, rising, after=-math.inf):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = volts[index - 1], volts[index]
        if rising and before < level <= now or not rising and before > level >= now:
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    return None


class Pulse:
    """One write's far-end word-line waveform, its width taken at half the supply.

    shaped(width) gives a pulse of another width with the same rise, kick and
    fall: the waveform up to the fall, and from there the measured falling edge
    moved to end width after the rise. The edge starts at edge_from, when the
    pulse generator's output falls, because the booster's rail drops first and
    the line sags by 80 mV or so before its driver pulls it down. Without it, the
    edge starts at the last local maximum before the fall.
    """

    def __init__(self, time, volts, vdd, edge_from=None):
        self.time = numpy.asarray(time, dtype=float)
        self.volts = numpy.asarray(volts, dtype=float)
        self.vdd = float(vdd)
        if self.time.ndim != 1 or self.time.shape != self.volts.shape or len(self.time) < 10:
            raise ModelError("a pulse needs matching time and voltage arrays of ten points or more")
        if numpy.any(numpy.diff(self.time) <= 0):
            raise ModelError("pulse time does not increase")
        if not numpy.all(numpy.isfinite(self.volts)):
            raise ModelError("pulse voltage is not finite")
        self.rise = first_crossing(self.time, self.volts, vdd / 2, rising=True)
        self.fall = None if self.rise is None else first_crossing(
            self.time, self.volts, vdd / 2, rising=False, after=self.rise)
        if self.fall is None:
            raise ModelError("the word line does not rise and fall through half the supply")
        self.width = self.fall - self.rise
        self.peak = float(self.volts.max())

        if edge_from is None:
            index = int(numpy.searchsorted(self.time, self.fall))
            while index > 0 and self.volts[index - 1] >= self.volts[index] - 1e-4:
                index -= 1
            self.fall_start = self.time[index]
        elif self.rise < edge_from < self.fall:
            self.fall_start = float(edge_from)
        else:
            raise ModelError("the falling edge does not start inside the pulse")

    def shaped(self, width, time):
        """Voltage at time (array, s, on the measured scale) of a pulse of the given width."""
        time = numpy.asarray(time, dtype=float)
        shift = self.rise + width - self.fall
        plateau = numpy.interp(time, self.time, self.volts)
        moved = time - shift
        falling = numpy.where(moved >= self.fall_start,
                              numpy.interp(moved, self.time, self.volts), numpy.inf)
        return numpy.minimum(plateau, falling)

    def level(self, width):
        """Highest voltage of a pulse of the given width, up to this one's own."""
        if width > self.width + 1e-15:
            raise ModelError(f"a pulse of {width * 1e12:.0f} ps is longer than the measured "
                             f"{self.width * 1e12:.0f} ps")
        return float(self.shaped(width, self.time).max())


class WordLine:
    """T_WL(code) from the ramp, which adds one capacitor step a code:
    T_WL(c) = T_WL(0) + c (T_WL(31) - T_WL(0)) / 31."""

    def __init__(self, code0, code31):
        self.code0, self.code31 = code0, code31
        self.t0 = code0.width
        self.step = (code31.width - code0.width) / (CODES - 1)
        if self.step <= 0:
            raise ModelError("T_WL(31) is not longer than T_WL(0)")

    def width(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to 31")
        return self.t0 + code * self.step

    def level(self, code):
        """Highest word-line voltage at a code, from the code 31 waveform cut to T_WL(code)."""
        return self.code31.level(self.width(code))


# DEVICE TABLES

class Table:
    """Current of one device on a regular grid, interpolated linearly in every axis.

    Coordinates outside the grid are held at its edge.
    """

    def __init__(self, axes, currents):
        self.axes = [numpy.asarray(axis, dtype=float) for axis in axes]
        self.currents = numpy.ascontiguousarray(currents, dtype=float)
        if self.currents.shape != tuple(len(axis) for axis in self.axes):
            raise ModelError(f"table of shape {self.currents.shape} for axes of "
                             f"{[len(axis) for axis in self.axes]} points")
        for axis in self.axes:
            if len(axis) < 2 or numpy.any(numpy.abs(numpy.diff(axis) - (axis[1] - axis[0])) > 1e-9):
                raise ModelError("a table axis is not a regular grid of two points or more")
        if not numpy.all(numpy.isfinite(self.currents)):
            raise ModelError("a table holds a value that is not finite")

        self.flat = self.currents.ravel()
        self.strides = numpy.array(self.currents.strides) // self.currents.itemsize
        corners = numpy.array(numpy.meshgrid(*([0, 1],) * len(self.axes), indexing="ij"))
        self.corner_offsets = self.strides @ corners.reshape(len(self.axes), -1)

    def __call__(self, *points):
        base, fractions = 0, []
        for axis, point, stride in zip(self.axes, points, self.strides):
            position = (numpy.clip(point, axis[0], axis[-1]) - axis[0]) / (axis[1] - axis[0])
            low = numpy.minimum(position.astype(int), len(axis) - 2)
            base = base + low * stride
            fractions.append(position - low)
        shape = numpy.shape(base)
        values = self.flat[numpy.asarray(base)[..., None] + self.corner_offsets]
        values = values.reshape(*shape, *(2,) * len(self.axes))
        for dimension in reversed(range(len(self.axes))):
            fraction = numpy.reshape(fractions[dimension], shape + (1,) * dimension)
            values = values[..., 0] + (values[..., 1] - values[..., 0]) * fraction
        return values


# CELL

class Cell:
    """Charge balance of the cell's two nodes and its two write bit lines.

    C_Q dV_Q/dt = I_pul(V_QB) - I_pdl(V_QB) + I_pgl(V_WWL, V_WBL)
    C_QB dV_QB/dt = I_pur(V_Q) - I_pdr(V_Q) + I_pgr(V_WWL, V_WBLB)
    C_BL dV_WBL/dt = -I_pgl + I_keeper(V_WBLB) - I_driver(V_WBL) while driven low

    and the same for WBLB. Each core device's gate carries its skew offset. The
    pull-ups and the keeper take their current from VDD, the pull-downs and the
    driver sink theirs to VSS, and I_pg flows from the bit line into the node.
    """

    def __init__(self, tables, capacitance, vdd, drive_from):
        for name in (*CORE, "keeper", "driver"):
            if name not in tables:
                raise ModelError(f"no {name} table")
        for name in ("q", "qb", "wbl", "wblb"):
            if not capacitance.get(name, 0) > 0:
                raise ModelError(f"no positive capacitance for {name}")
        self.tables, self.capacitance, self.vdd = tables, capacitance, vdd
        self.drive_from = drive_from

    def derivative(self, state, wwl, offsets, driven_left, driven_right):
        q, qb, wbl, wblb = state
        tables, capacitance = self.tables, self.capacitance
        access_left = tables["pgl"](wwl + offsets["pgl"], wbl, q)
        access_right = tables["pgr"](wwl + offsets["pgr"], wblb, qb)
        node_q = tables["pul"](qb + offsets["pul"], q) - tables["pdl"](qb + offsets["pdl"], q) + access_left
        node_qb = tables["pur"](q + offsets["pur"], qb) - tables["pdr"](q + offsets["pdr"], qb) + access_right
        line_left = -access_left + tables["keeper"](wblb, wbl) - driven_left * tables["driver"](wbl)
        line_right = -access_right + tables["keeper"](wbl, wblb) - driven_right * tables["driver"](wblb)
        return numpy.array([node_q / capacitance["q"], node_qb / capacitance["qb"],
                            line_left / capacitance["wbl"], line_right / capacitance["wblb"]])

    def run(self, pulse, case, widths, offsets):
        """Final Q of every trajectory: a pulse width and a set of offsets each (broadcast)."""
        setup = CASES[case]
        widths = numpy.atleast_1d(numpy.asarray(widths, dtype=float))
        count = max(len(widths), *(numpy.size(value) for value in offsets.values()))
        widths = numpy.broadcast_to(widths, (count,))
        offsets = {name: numpy.broadcast_to(numpy.asarray(value, dtype=float), (count,))
                   for name, value in offsets.items()}
        stored = setup["stored"] * self.vdd
        state = numpy.array([numpy.full(count, stored), numpy.full(count, self.vdd - stored),
                             numpy.full(count, self.vdd), numpy.full(count, self.vdd)])
        data = setup["data"]
        driven_left = 1.0 if setup["written"] and data == 0 else 0.0
        driven_right = 1.0 if setup["written"] and data == 1 else 0.0

        stop = pulse.rise + widths.max() + SETTLE
        start = self.drive_from
        steps = int(math.ceil((stop - start) / TIME_STEP))
        for step in range(steps):
            time = start + step * TIME_STEP
            wwl_now = pulse.shaped(widths, numpy.full(count, time))
            wwl_next = pulse.shaped(widths, numpy.full(count, time + TIME_STEP))
            slope = self.derivative(state, wwl_now, offsets, driven_left, driven_right)
            guess = state + TIME_STEP * slope
            slope_next = self.derivative(guess, wwl_next, offsets, driven_left, driven_right)
            state = state + TIME_STEP / 2 * (slope + slope_next)
        return state[0]


def flipped(case, final_q, vdd):
    """Whether the cell ends on the other value from the one it held."""
    return (final_q > vdd / 2) if CASES[case]["stored"] == 0 else (final_q < vdd / 2)


# CRITICAL PULSES AND LIMITS OF THE CHARGE BALANCE

def succeeded(case, final_q, vdd):
    """A write case succeeds when the cell flips, a half case when it holds."""
    changed = flipped(case, final_q, vdd)
    return changed if CASES[case]["written"] else ~changed


def critical_widths(cell, pulse, case, offsets, low=10e-12, coarse=48, fine=32):
    """Shortest width that flips the cell for each set of offsets, inf where even the
    measured pulse does not.

    A geometric grid from low to the measured width brackets each, and a linear
    grid inside the bracket resolves it to about 0.5 ps. Flipping must be
    monotonic in the width.
    """
    count = max(numpy.size(value) for value in offsets.values())
    offsets = {name: numpy.broadcast_to(numpy.asarray(value, dtype=float), (count,))
               for name, value in offsets.items()}

    def first_flip(grids):
        points = grids.shape[1]
        repeated = {name: numpy.repeat(value, points) for name, value in offsets.items()}
        final = cell.run(pulse, case, grids.ravel(), repeated)
        flips = flipped(case, final, cell.vdd).reshape(count, points)
        return flips.any(axis=1), numpy.argmax(flips, axis=1)

    grid = numpy.geomspace(low, pulse.width, coarse)
    any_flip, index = first_flip(numpy.broadcast_to(grid, (count, coarse)))
    upper = grid[index]
    lower = numpy.where(index > 0, grid[numpy.maximum(index - 1, 0)], 0.0)
    steps = numpy.linspace(0.0, 1.0, fine + 1)[1:]
    fine_grids = lower[:, None] + (upper - lower)[:, None] * steps[None, :]
    fine_grids = numpy.where(any_flip[:, None], fine_grids, low)
    _, fine_index = first_flip(fine_grids)
    found = fine_grids[numpy.arange(count), fine_index]
    return numpy.where(any_flip, found, numpy.inf)


def skew_limit(cell, pulse, sizes, case, width, coarse=0.25):
    """Largest k on the K_STEP grid at which the case succeeds at this width.

    A coarse pass over 0 to K_TOP brackets the limit, and a fine pass inside the
    bracket resolves it. Success must fall monotonically with k.
    """
    grid = numpy.round(numpy.arange(0, K_TOP + coarse / 2, coarse), 6)
    passed = succeeded(case, cell.run(pulse, case, width, gate_offsets(sizes, case, grid)), cell.vdd)
    if not passed[0]:
        return 0.0
    if passed.all():
        return K_TOP
    first_failure = int(numpy.argmin(passed))
    fine = numpy.round(numpy.arange(grid[first_failure - 1], grid[first_failure] + K_STEP / 2, K_STEP), 6)
    passed = succeeded(case, cell.run(pulse, case, width, gate_offsets(sizes, case, fine)), cell.vdd)
    return float(fine[int(numpy.argmin(passed)) - 1])


# WINDOW

class Window:
    """Both critical pulses against k, anchored on the one-cell block simulation.

    T_crit,write(k) = a T_charge,write(k), with a = T_sim,write(0) / T_charge,write(0)
    T_crit,half(k) = T_charge,half(k - d), with d = k_sim,half - k_charge,half at T_WL(31)
    k_write(T) = largest k with T_crit,write(k) <= T, for both data values
    k_half(T) = largest k with T_crit,half(k) > T, for both stored values
    writability = min(k_write, k_half) at T = T_WL(code)

    T_charge is the charge balance of Cell on the measured code 31 waveform cut to
    the width, and k_sim,half is the one-cell simulation's half-select limit under
    the whole code 31 pulse, the static limit. The charge balance's own figures
    come first, as brackets for the block simulation, and anchor() then sets a
    and d.
    """

    def __init__(self, cell, word_line, sizes):
        self.cell, self.word_line, self.sizes = cell, word_line, sizes
        self.pulse = word_line.code31
        self.charge_write, self.charge_half = {}, {}
        for case in WRITE_CASES:
            self.charge_write[case] = float(critical_widths(cell, self.pulse, case,
                                                            gate_offsets(sizes, case, 0.0))[0])
            if not math.isfinite(self.charge_write[case]):
                raise ModelError(f"the charge balance does not write {case} at T_WL(31)")
        for case in HALF_CASES:
            self.charge_half[case] = skew_limit(cell, self.pulse, sizes, case, self.pulse.width)
        self.scale, self.shift = None, None

    def anchor(self, write_anchor, half_anchor):
        for case in WRITE_CASES:
            if not write_anchor.get(case, 0) > 0:
                raise ModelError(f"no anchor T_crit,write(0) for {case}")
        for case in HALF_CASES:
            if case not in half_anchor:
                raise ModelError(f"no anchor half-select limit for {case}")
        self.scale = {case: write_anchor[case] / self.charge_write[case] for case in WRITE_CASES}
        self.shift = {case: half_anchor[case] - self.charge_half[case] for case in HALF_CASES}

    def anchored(self):
        if self.scale is None:
            raise ModelError("the window is not anchored")

    def t_crit(self, case, k):
        """Critical pulse width of a case at each k, inf where no pulse up to T_WL(31) flips it."""
        self.anchored()
        k = numpy.atleast_1d(numpy.asarray(k, dtype=float))
        if case in WRITE_CASES:
            return self.scale[case] * critical_widths(self.cell, self.pulse, case,
                                                      gate_offsets(self.sizes, case, k))
        return critical_widths(self.cell, self.pulse, case, gate_offsets(self.sizes, case, k - self.shift[case]))

    def limit(self, case, width):
        self.anchored()
        if case in WRITE_CASES:
            # beyond the measured pulse the shaped one keeps the code 31 fall, a floor of the limit
            scaled = min(width / self.scale[case], self.pulse.width)
            return skew_limit(self.cell, self.pulse, self.sizes, case, scaled)
        return self.shift[case] + skew_limit(self.cell, self.pulse, self.sizes, case, width)

    def limits(self, code):
        width = self.word_line.width(code)
        return {case: self.limit(case, width) for case in CASES}

    def c_min(self, t_crit_write0):
        """Smallest code whose pulse writes a nominal cell both ways, None if none does."""
        needed = max(t_crit_write0.values())
        for code in range(CODES):
            if self.word_line.width(code) >= needed:
                return code
        return None


def search_code(c_min):
    """The code the start-up search sets: c_min plus the margin, or 31 when none writes."""
    return CODES - 1 if c_min is None else min(c_min + MARGIN, CODES - 1)


def writability(limits):
    """The smallest limit and the case that sets it."""
    if not limits:
        raise ModelError("no limits")
    case = min(limits, key=limits.get)
    return limits[case], case
