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
# data on its column's write driver. A half-selected column's driver is off but
# its data still sets which of its inner nodes hangs on a line, so each half
# case takes the data that loads its disturbing line (half1 disturbs from WBL,
# which xnw joins at D = 0; half0 from WBLB, which xnb joins at D = 1).
CASES = {
    "write1": {"stored": 0, "written": True, "data": 1},
    "write0": {"stored": 1, "written": True, "data": 0},
    "half1": {"stored": 0, "written": False, "data": 0},
    "half0": {"stored": 1, "written": False, "data": 1},
}
# the access device on the side of the stored 0, which disturbs a half-selected cell
DISTURBING = {"half1": "pgl", "half0": "pgr"}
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

    def c_min(self, t_crit_write0):
        """Smallest code whose pulse writes a nominal cell both ways, None if none does."""
        needed = max(t_crit_write0.values())
        for code in range(CODES):
            if self.width(code) >= needed:
                return code
        return None


# DEVICE TABLES

class Table:
    """Values on a regular grid, interpolated linearly in every axis.

    Each grid point may hold an array (a capacitance matrix, for example), which
    is interpolated element by element. Coordinates outside the grid are held
    at its edge.
    """

    def __init__(self, axes, values):
        self.axes = [numpy.asarray(axis, dtype=float) for axis in axes]
        self.values = numpy.ascontiguousarray(values, dtype=float)
        shape = tuple(len(axis) for axis in self.axes)
        if self.values.shape[:len(shape)] != shape:
            raise ModelError(f"table of shape {self.values.shape} for axes of "
                             f"{[len(axis) for axis in self.axes]} points")
        for axis in self.axes:
            if len(axis) < 2 or numpy.any(numpy.abs(numpy.diff(axis) - (axis[1] - axis[0])) > 1e-9):
                raise ModelError("a table axis is not a regular grid of two points or more")
        if not numpy.all(numpy.isfinite(self.values)):
            raise ModelError("a table holds a value that is not finite")

        self.element = self.values.shape[len(shape):]
        self.flat = self.values.reshape(int(numpy.prod(shape)), -1)
        if not self.element:
            self.flat = self.flat[:, 0]
        self.strides = numpy.array([int(numpy.prod(shape[index + 1:])) for index in range(len(shape))])
        self.grid = [(axis[0], axis[1] - axis[0], len(axis) - 1) for axis in self.axes]
        corners = numpy.array(numpy.meshgrid(*([0, 1],) * len(self.axes), indexing="ij"))
        self.corner_offsets = self.strides @ corners.reshape(len(self.axes), -1)

    def __call__(self, *points):
        base, fractions = 0, []
        for (start, step, top), point, stride in zip(self.grid, points, self.strides):
            position = numpy.minimum(numpy.maximum((point - start) / step, 0.0), top)
            low = numpy.minimum(position.astype(numpy.intp), top - 1)
            base = base + low * stride
            fractions.append(position - low)
        shape = numpy.shape(base)
        tail = (-1,) if self.element else ()
        values = self.flat[numpy.asarray(base)[..., None] + self.corner_offsets]
        values = values.reshape(*shape, *(2,) * len(self.axes), *tail)
        for dimension in reversed(range(len(self.axes))):
            fraction = numpy.reshape(fractions[dimension], shape + (1,) * (dimension + len(tail)))
            low_side = values[(..., 0) + (slice(None),) * len(tail)]
            high_side = values[(..., 1) + (slice(None),) * len(tail)]
            values = low_side + (high_side - low_side) * fraction
        return values.reshape(*shape, *self.element)


# NODE CAPACITANCE

NODES = ("q", "qb", "wbl", "wblb")


class Capacitance:
    """Capacitance of the cell's nodes and its write bit lines, against their bias.

    matrix[i, j] = dQ_i / dV_j over NODES and word_line[i] = dQ_i / dV_WWL, each
    tabulated on the axes (V_WWL, V_Q, V_QB). The coupling between Q and QB (a
    third of C_Q, most of it the gate-drain overlap of the other inverter) and
    the word line's own coupling into the nodes both move the cell in a pulse,
    so a capacitance to ground alone writes too fast and flips a half-selected
    cell too early. Each line's own capacitance comes from lines[:, 0] (WBL) and
    lines[:, 1] (WBLB) against that line's level on line_axis, because the write
    driver's inner node joins its line only once the line has fallen a threshold
    below the node.
    """

    def __init__(self, axes, matrix, word_line, line_axis=None, lines=None):
        shape = tuple(len(axis) for axis in axes)
        matrix = numpy.asarray(matrix, dtype=float)
        word_line = numpy.asarray(word_line, dtype=float)
        if matrix.shape != shape + (4, 4) or word_line.shape != shape + (4,):
            raise ModelError(f"capacitance of shapes {matrix.shape} and {word_line.shape} "
                             f"for axes of {list(shape)} points")
        if not numpy.all(numpy.diagonal(matrix, axis1=-2, axis2=-1) > 0):
            raise ModelError("a node capacitance is not positive")
        self.table = Table(axes, numpy.concatenate([matrix, word_line[..., None]], axis=-1))
        self.lines = None
        if lines is not None:
            lines = numpy.asarray(lines, dtype=float)
            if lines.shape != (len(line_axis), 2) or not numpy.all(lines > 0):
                raise ModelError("line capacitance needs a positive WBL and WBLB value at each level")
            self.lines = Table((line_axis,), lines)

    @classmethod
    def grounded(cls, values):
        """Fixed capacitances to ground, one for each of NODES, with no coupling."""
        for name in NODES:
            if not values.get(name, 0) > 0:
                raise ModelError(f"no positive capacitance for {name}")
        axes = ([0.0, 1.0],) * 3
        matrix = numpy.broadcast_to(numpy.diag([values[name] for name in NODES]), (2, 2, 2, 4, 4))
        return cls(axes, matrix, numpy.zeros((2, 2, 2, 4)))

    def __call__(self, wwl, q, qb, wbl=None, wblb=None):
        values = self.table(wwl, q, qb)
        matrix, word_line = values[..., :4], values[..., 4]
        if self.lines is not None:
            matrix = matrix.copy()
            matrix[..., 2, 2] = self.lines(wbl)[..., 0]
            matrix[..., 3, 3] = self.lines(wblb)[..., 1]
        return matrix, word_line


# CELL

class Cell:
    """Charge balance of the cell's two nodes and its two write bit lines.

    C(V) dV/dt = I(V) - c_WWL(V) dV_WWL/dt, over V = (V_Q, V_QB, V_WBL, V_WBLB), with

    I_Q = I_pul(V_QB) - I_pdl(V_QB) + I_pgl(V_WWL, V_WBL)
    I_QB = I_pur(V_Q) - I_pdr(V_Q) + I_pgr(V_WWL, V_WBLB)
    I_WBL = -I_pgl + I_keeper(V_WBLB) - I_driver(V_WBL) while driven low

    and the same for WBLB. Each core device's gate carries its skew offset. The
    pull-ups and the keeper take their current from VDD, the pull-downs and the
    driver sink theirs to VSS, and I_pg flows from the bit line into the node.
    The run starts at drive_from, after the precharge has let go of the lines,
    with each case's line levels at that time from line_start.
    """

    def __init__(self, tables, capacitance, vdd, drive_from, line_start=None):
        for name in (*CORE, "keeper", "driver"):
            if name not in tables:
                raise ModelError(f"no {name} table")
        if isinstance(capacitance, dict) and set(capacitance) == set(NODES):
            capacitance = Capacitance.grounded(capacitance)
        if isinstance(capacitance, Capacitance):
            capacitance = {case: capacitance for case in CASES}
        for case in CASES:
            if not isinstance(capacitance.get(case), Capacitance):
                raise ModelError(f"no capacitance for {case}")
        line_start = line_start or {case: (vdd, vdd) for case in CASES}
        for case in CASES:
            levels = line_start.get(case)
            if levels is None or len(levels) != 2 or not all(-0.2 < level < 1.5 * vdd for level in levels):
                raise ModelError(f"no line levels for {case} at the start of the run")
        self.tables, self.capacitance, self.vdd = tables, capacitance, vdd
        self.drive_from, self.line_start = drive_from, line_start

    def currents(self, state, wwl, offsets, driven_left, driven_right):
        q, qb, wbl, wblb = state
        tables = self.tables
        access_left = tables["pgl"](wwl + offsets["pgl"], wbl, q)
        access_right = tables["pgr"](wwl + offsets["pgr"], wblb, qb)
        node_q = tables["pul"](qb + offsets["pul"], q) - tables["pdl"](qb + offsets["pdl"], q) + access_left
        node_qb = tables["pur"](q + offsets["pur"], qb) - tables["pdr"](q + offsets["pdr"], qb) + access_right
        line_left = -access_left + tables["keeper"](wblb, wbl) - driven_left * tables["driver"](wbl)
        line_right = -access_right + tables["keeper"](wbl, wblb) - driven_right * tables["driver"](wblb)
        return numpy.array([node_q, node_qb, line_left, line_right])

    def derivative(self, case, state, wwl, wwl_slope, offsets, driven_left, driven_right):
        matrix, word_line = self.capacitance[case](wwl, *state)
        charge = self.currents(state, wwl, offsets, driven_left, driven_right).T - word_line * wwl_slope[:, None]
        return numpy.linalg.solve(matrix, charge[..., None])[..., 0].T

    def run(self, pulse, case, widths, offsets, peak=False):
        """Final Q of every trajectory: a pulse width and a set of offsets each (broadcast).

        With peak, also the highest level of the node that holds 0.
        """
        setup = CASES[case]
        widths = numpy.atleast_1d(numpy.asarray(widths, dtype=float))
        count = max(len(widths), *(numpy.size(value) for value in offsets.values()))
        widths = numpy.broadcast_to(widths, (count,))
        offsets = {name: numpy.broadcast_to(numpy.asarray(value, dtype=float), (count,))
                   for name, value in offsets.items()}
        stored = setup["stored"] * self.vdd
        left, right = self.line_start[case]
        state = numpy.array([numpy.full(count, stored), numpy.full(count, self.vdd - stored),
                             numpy.full(count, left), numpy.full(count, right)])
        low_node = 0 if setup["stored"] == 0 else 1
        highest = state[low_node].copy()
        data = setup["data"]
        driven_left = 1.0 if setup["written"] and data == 0 else 0.0
        driven_right = 1.0 if setup["written"] and data == 1 else 0.0

        stop = pulse.rise + widths.max() + SETTLE
        start = self.drive_from
        steps = int(math.ceil((stop - start) / TIME_STEP))
        wwl_next = pulse.shaped(widths, numpy.full(count, start))
        for step in range(steps):
            time = start + step * TIME_STEP
            wwl_now = wwl_next
            wwl_next = pulse.shaped(widths, numpy.full(count, time + TIME_STEP))
            wwl_slope = (wwl_next - wwl_now) / TIME_STEP
            slope = self.derivative(case, state, wwl_now, wwl_slope, offsets, driven_left, driven_right)
            guess = state + TIME_STEP * slope
            slope_next = self.derivative(case, guess, wwl_next, wwl_slope, offsets, driven_left, driven_right)
            state = state + TIME_STEP / 2 * (slope + slope_next)
            numpy.maximum(highest, state[low_node], out=highest)
        return (state[0], highest) if peak else state[0]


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


def skew_limit(cell, pulse, sizes, case, width, coarse=0.25, correction=0.0):
    """Largest k on the K_STEP grid at which the case succeeds at this width.

    A coarse pass over 0 to K_TOP brackets the limit, and a fine pass inside the
    bracket resolves it. Success must fall monotonically with k. correction is
    added to the gate of a half case's disturbing access device.
    """
    def passing(k):
        offsets = corrected_offsets(sizes, case, k, correction)
        return succeeded(case, cell.run(pulse, case, width, offsets), cell.vdd)

    grid = numpy.round(numpy.arange(0, K_TOP + coarse / 2, coarse), 6)
    passed = passing(grid)
    if not passed[0]:
        return 0.0
    if passed.all():
        return K_TOP
    first_failure = int(numpy.argmin(passed))
    fine = numpy.round(numpy.arange(grid[first_failure - 1], grid[first_failure] + K_STEP / 2, K_STEP), 6)
    passed = passing(fine)
    return float(fine[int(numpy.argmin(passed)) - 1])


def corrected_offsets(sizes, case, k, correction=0.0):
    offsets = gate_offsets(sizes, case, k)
    if case in DISTURBING:
        offsets[DISTURBING[case]] = offsets[DISTURBING[case]] + correction
    return offsets


# WINDOW

CORRECTION_SPAN = 0.08              # V each side, for the disturbing access device's gate
CORRECTION_STEP = 0.002
CORRECTIONS = numpy.round(numpy.arange(-CORRECTION_SPAN, CORRECTION_SPAN + CORRECTION_STEP / 2,
                                       CORRECTION_STEP), 6)


def disturb_peaks(cell, pulse, sizes, case):
    """Peak of a half case's disturbed node at k = 0 under the whole pulse, for each
    gate correction of CORRECTIONS, inf where the cell flips."""
    offsets = corrected_offsets(sizes, case, 0.0, CORRECTIONS)
    final, highest = cell.run(pulse, case, pulse.width, offsets, peak=True)
    return numpy.where(succeeded(case, final, cell.vdd), highest, numpy.inf)


def peak_correction(peaks, block_peak, case, vdd):
    """The gate correction at which the charge balance's peak meets the block's."""
    if not 0 < block_peak < vdd / 2:
        raise ModelError(f"no anchor peak below half the supply for {case}")
    held = numpy.isfinite(peaks)
    peaks, corrections = peaks[held], CORRECTIONS[held]
    if len(peaks) < 2 or numpy.any(numpy.diff(peaks) < -1e-6):
        raise ModelError(f"the disturbed node's peak of {case} does not rise with its access gate")
    if not peaks[0] <= block_peak <= peaks[-1]:
        raise ModelError(f"the block's peak of {case}, {block_peak:.3f} V, is outside the charge "
                         f"balance's {peaks[0]:.3f} to {peaks[-1]:.3f} V within {CORRECTION_SPAN:g} V "
                         "of access gate either way")
    return float(numpy.interp(block_peak, peaks, corrections))


class Window:
    """Both critical pulses against k, anchored on the one-cell block simulation at k = 0.

    T_crit,write(k) = a T_charge,write(k), with a = T_sim,write(0) / T_charge,write(0)
    T_crit,half(k) = T_charge,half(k) with the disturbing access device's gate moved
        by d, where d makes the charge balance's peak of the disturbed node at k = 0
        under the whole code 31 pulse equal to the block simulation's
    k_write(T) = largest k with T_crit,write(k) <= T, for both data values
    k_half(T) = largest k with T_crit,half(k) > T, for both stored values
    writability = min(k_write, k_half) at T = T_WL(code)

    T_charge is the charge balance of Cell on the measured code 31 waveform cut to
    the width. Both anchors are taken at k = 0, so each limit in k, static or
    within the pulse, comes from the charge balance itself.
    """

    def __init__(self, cell, word_line, sizes):
        self.cell, self.word_line, self.sizes = cell, word_line, sizes
        self.pulse = word_line.code31
        self.charge_write, self.charge_peak = {}, {}
        for case in WRITE_CASES:
            self.charge_write[case] = float(critical_widths(cell, self.pulse, case,
                                                            gate_offsets(sizes, case, 0.0))[0])
            if not math.isfinite(self.charge_write[case]):
                raise ModelError(f"the charge balance does not write {case} at T_WL(31)")
        self.peaks = {case: disturb_peaks(cell, self.pulse, sizes, case) for case in HALF_CASES}
        for case in HALF_CASES:
            self.charge_peak[case] = float(self.peaks[case][len(CORRECTIONS) // 2])
        self.scale, self.correction = None, None

    def anchor(self, write_anchor, peak_anchor):
        """Sets a from the block's T_crit,write(0) and d from its disturbed node's peak."""
        for case in WRITE_CASES:
            if not write_anchor.get(case, 0) > 0:
                raise ModelError(f"no anchor T_crit,write(0) for {case}")
        for case in HALF_CASES:
            if case not in peak_anchor:
                raise ModelError(f"no anchor peak for {case}")
        self.scale = {case: write_anchor[case] / self.charge_write[case] for case in WRITE_CASES}
        self.correction = {case: peak_correction(self.peaks[case], peak_anchor[case], case, self.cell.vdd)
                           for case in HALF_CASES}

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
        return critical_widths(self.cell, self.pulse, case,
                               corrected_offsets(self.sizes, case, k, self.correction[case]))

    def limit(self, case, width):
        self.anchored()
        if case in WRITE_CASES:
            # beyond the measured pulse the shaped one keeps the code 31 fall, a floor of the limit
            scaled = min(width / self.scale[case], self.pulse.width)
            return skew_limit(self.cell, self.pulse, self.sizes, case, scaled)
        return skew_limit(self.cell, self.pulse, self.sizes, case, width, correction=self.correction[case])

    def limits(self, code):
        width = self.word_line.width(code)
        return {case: self.limit(case, width) for case in CASES}

    def c_min(self, t_crit_write0):
        return self.word_line.c_min(t_crit_write0)


def search_code(c_min):
    """The code the start-up search sets: c_min plus the margin, or 31 when none writes."""
    return CODES - 1 if c_min is None else min(c_min + MARGIN, CODES - 1)


def writability(limits):
    """The smallest limit and the case that sets it."""
    if not limits:
        raise ModelError("no limits")
    case = min(limits, key=limits.get)
    return limits[case], case
