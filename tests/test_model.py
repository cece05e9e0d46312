import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fossa_model as model  # noqa: E402
import window  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
SIZES = {"pul": ("p", 0.15, 0.30), "pur": ("p", 0.15, 0.30), "pdl": ("n", 0.25, 0.13),
         "pdr": ("n", 0.25, 0.13), "pgl": ("n", 0.15, 0.13), "pgr": ("n", 0.15, 0.13)}


# SKEW

def test_gate_offsets_follow_the_case_directions():
    sigma_access = 3.9e-3 / math.sqrt(0.15 * 0.13)
    sigma_up = 2.2e-3 / math.sqrt(0.15 * 0.30)
    offsets = model.gate_offsets(SIZES, "write1", 2.0)
    # a weaker access NMOS sees its gate lowered, a stronger pull-up PMOS its gate lowered
    assert offsets["pgl"] == pytest.approx(-2.0 * sigma_access)
    assert offsets["pur"] == pytest.approx(-2.0 * sigma_up)
    assert offsets["pul"] == pytest.approx(+2.0 * sigma_up)
    mirrored = model.gate_offsets(SIZES, "write0", 2.0)
    assert mirrored["pul"] == pytest.approx(offsets["pur"])
    assert mirrored["pdr"] == pytest.approx(offsets["pdl"])
    assert model.gate_offsets(SIZES, "half1", 2.0)["pgl"] == pytest.approx(+2.0 * sigma_access)


# WORD-LINE PULSE

def trapezoid(width, rise=100e-12, start=0.5e-9, high=1.3, step=1e-12):
    """A pulse through VDD/2 at start and at start + width, edges of rise each way."""
    time = numpy.arange(0, start + width + 1e-9, step)
    up = numpy.clip((time - start + rise * VDD / 2 / high) / rise * high, 0, high)
    down = numpy.clip((start + width + rise * VDD / 2 / high - time) / rise * high, 0, high)
    return time, numpy.minimum(up, down)


def test_pulse_width_is_taken_at_half_the_supply():
    pulse = model.Pulse(*trapezoid(2e-9), VDD)
    assert pulse.rise == pytest.approx(0.5e-9, abs=1e-13)
    assert pulse.width == pytest.approx(2e-9, abs=1e-13)
    assert pulse.peak == pytest.approx(1.3)


def test_a_shaped_pulse_has_the_asked_width_and_the_measured_edges():
    pulse = model.Pulse(*trapezoid(2e-9), VDD)
    time = numpy.arange(0, 2e-9, 0.5e-12)
    shaped = model.Pulse(time, pulse.shaped(400e-12, time), VDD)
    assert shaped.width == pytest.approx(400e-12, abs=1e-12)
    assert shaped.rise == pytest.approx(pulse.rise, abs=1e-12)
    assert pulse.level(400e-12) == pytest.approx(1.3)
    # 40 ps of a 100 ps edge reach 0.52 V above the half crossing's 0.6 V start
    assert pulse.level(60e-12) == pytest.approx(VDD / 2 + 1.3 * 30e-12 / 100e-12, abs=2e-3)


def test_the_falling_edge_starts_where_it_is_told():
    time, volts = trapezoid(2e-9)
    # a 100 mV step 200 ps before the fall, as the booster's rail drops first
    volts = numpy.where((time > 2.3e-9) & (volts > 1.2), 1.2, volts)
    pulse = model.Pulse(time, volts, VDD, edge_from=2.3e-9)
    shaped = pulse.shaped(1e-9, numpy.array([1.3e-9, 1.45e-9]))
    assert shaped == pytest.approx([1.3, 1.2], abs=1e-3)
    with pytest.raises(model.ModelError, match="inside the pulse"):
        model.Pulse(time, volts, VDD, edge_from=3e-9)


def test_a_pulse_that_never_falls_fails():
    time = numpy.linspace(0, 1e-9, 50)
    with pytest.raises(model.ModelError, match="rise and fall"):
        model.Pulse(time, numpy.minimum(time / 0.2e-9, 1.3), VDD)
    with pytest.raises(model.ModelError, match="longer than"):
        model.Pulse(*trapezoid(1e-9), VDD).level(2e-9)


def test_word_line_width_is_linear_in_the_code():
    word_line = model.WordLine(model.Pulse(*trapezoid(300e-12), VDD), model.Pulse(*trapezoid(2.16e-9), VDD))
    assert word_line.t0 == pytest.approx(300e-12, abs=1e-13)
    assert word_line.step == pytest.approx(60e-12, abs=1e-13)
    assert word_line.width(3) == pytest.approx(480e-12, abs=1e-13)
    with pytest.raises(model.ModelError, match="outside"):
        word_line.width(32)
    with pytest.raises(model.ModelError, match="not longer"):
        model.WordLine(model.Pulse(*trapezoid(2.16e-9), VDD), model.Pulse(*trapezoid(300e-12), VDD))


# TABLES

def test_a_table_interpolates_in_every_axis_and_holds_its_edges():
    axes = (numpy.array([0.0, 1.0, 2.0]), numpy.array([0.0, 0.5]))
    table = model.Table(axes, [[0.0, 1.0], [2.0, 3.0], [4.0, 5.0]])
    assert table(numpy.array([0.5]), numpy.array([0.25])) == pytest.approx([1.5])
    assert table(numpy.array([1.5]), numpy.array([0.5])) == pytest.approx([4.0])
    assert table(numpy.array([9.0]), numpy.array([-1.0])) == pytest.approx([4.0])


def test_a_cell_without_a_table_or_a_capacitance_fails():
    cell = known_cell()
    tables = dict(cell.tables)
    del tables["keeper"]
    with pytest.raises(model.ModelError, match="no keeper table"):
        model.Cell(tables, cell.capacitance, VDD, 0.2e-9)
    for capacitance in ({"q": 2e-15, "qb": 2e-15, "wbl": 1.0},
                        {"q": 2e-15, "qb": 0.0, "wbl": 1.0, "wblb": 1.0}):
        with pytest.raises(model.ModelError, match="capacitance"):
            model.Cell(cell.tables, capacitance, VDD, 0.2e-9)


def test_a_bad_table_fails():
    with pytest.raises(model.ModelError, match="shape"):
        model.Table((numpy.array([0.0, 1.0]),), [1.0, 2.0, 3.0])
    with pytest.raises(model.ModelError, match="regular"):
        model.Table((numpy.array([0.0, 1.0, 3.0]),), [1.0, 2.0, 3.0])
    with pytest.raises(model.ModelError, match="not finite"):
        model.Table((numpy.array([0.0, 1.0]),), [1.0, math.nan])


# CHARGE BALANCE
# Cells of known currents. In the first only the left access device conducts, a
# fixed current into Q while its gate is above half the supply, so Q rises by
# I T / C_Q in a pulse of width T measured at half the supply. In the second both
# access devices are conductances G while their gate is above half the supply,
# and a strong driver holds the written line at 0, so a node follows its line
# with tau = C_Q / G and crosses half the supply after tau ln 2.

ACCESS_AMPS = 20e-6
ACCESS_SIEMENS = 20e-6
GATE = numpy.round(numpy.arange(-1.0, 3.0001, 0.001), 6)
CHANNEL = numpy.array([-0.1, 1.5])
ON = GATE >= VDD / 2


def known_cell(access_amps=ACCESS_AMPS, pull_down_siemens=0.0, resistive=False, hold_siemens=0.0):
    if resistive:
        difference = CHANNEL[:, None] - CHANNEL[None, :]
        access = ON[:, None, None] * ACCESS_SIEMENS * difference[None, :, :]
    else:
        access = numpy.broadcast_to(numpy.where(ON, access_amps, 0.0)[:, None, None], (len(GATE), 2, 2))
    zero_gate = model.Table((GATE, CHANNEL), numpy.zeros((len(GATE), 2)))
    pull_down = model.Table((GATE, CHANNEL), numpy.broadcast_to(CHANNEL * pull_down_siemens, (len(GATE), 2)))
    hold = model.Table((GATE, CHANNEL), (GATE[:, None] > VDD / 2) * CHANNEL[None, :] * hold_siemens)
    if hold_siemens:
        pull_down = hold
    right = access if resistive else numpy.zeros((len(GATE), 2, 2))
    tables = {"pgl": model.Table((GATE, CHANNEL, CHANNEL), access),
              "pgr": model.Table((GATE, CHANNEL, CHANNEL), right),
              "pul": zero_gate, "pur": zero_gate, "pdl": pull_down, "pdr": hold if hold_siemens else zero_gate,
              "keeper": model.Table((CHANNEL, CHANNEL), numpy.zeros((2, 2))),
              # lines of 1 F, so only the driver moves them, with tau = 10 ps
              "driver": model.Table((CHANNEL,), CHANNEL * 1e11)}
    return model.Cell(tables, {"q": 2e-15, "qb": 2e-15, "wbl": 1.0, "wblb": 1.0}, VDD, 0.2e-9)


def test_charge_balance_integrates_a_known_current():
    pulse = model.Pulse(*trapezoid(400e-12, rise=20e-12), VDD)
    final = known_cell().run(pulse, "write1", [100e-12, 200e-12], model.gate_offsets(SIZES, "write1", 0.0))
    assert final == pytest.approx([ACCESS_AMPS * 100e-12 / 2e-15, ACCESS_AMPS * 200e-12 / 2e-15], rel=0.02)


def test_charge_balance_decays_through_a_known_conductance():
    # a 10 uS pull-down drains Q with tau = C / g = 200 ps, during and after the pulse
    pulse = model.Pulse(*trapezoid(1e-9, rise=1e-12), VDD)
    final = known_cell(pull_down_siemens=10e-6).run(pulse, "write1", [40e-12],
                                                    model.gate_offsets(SIZES, "write1", 0.0))
    peak = ACCESS_AMPS / 10e-6 * (1 - math.exp(-40e-12 / 200e-12))
    assert final == pytest.approx([peak * math.exp(-model.SETTLE / 200e-12)], rel=0.03)


def test_critical_width_is_the_charge_to_half_the_supply():
    pulse = model.Pulse(*trapezoid(400e-12, rise=20e-12), VDD)
    width = model.critical_widths(known_cell(), pulse, "write1", model.gate_offsets(SIZES, "write1", 0.0))
    assert width == pytest.approx([VDD / 2 * 2e-15 / ACCESS_AMPS], rel=0.01)
    never = model.critical_widths(known_cell(access_amps=0.1e-6), pulse, "write1",
                                  model.gate_offsets(SIZES, "write1", 0.0))
    assert never == [math.inf]


def test_both_data_values_write_through_the_driven_line():
    pulse = model.Pulse(*trapezoid(400e-12, rise=2e-12), VDD)
    tau = 2e-15 / ACCESS_SIEMENS
    for case in ("write1", "write0"):
        width = model.critical_widths(known_cell(resistive=True), pulse, case,
                                      model.gate_offsets(SIZES, case, 0.0))
        assert width == pytest.approx([tau * math.log(2)], rel=0.03)


def test_a_weaker_access_device_needs_a_longer_pulse():
    # the write skew lowers the access gate, so it spends less of the edges above VDD / 2
    pulse = model.Pulse(*trapezoid(500e-12, rise=100e-12, high=1.3), VDD)
    offsets = model.gate_offsets(SIZES, "write1", numpy.array([0.0, 4.0]))
    shift = -offsets["pgl"][1]
    widths = model.critical_widths(known_cell(), pulse, "write1", offsets)
    # each edge loses shift / slope of conduction
    assert widths[1] - widths[0] == pytest.approx(2 * shift * 100e-12 / 1.3, rel=0.05)


def test_skew_limit_finds_the_largest_k_that_still_writes():
    pulse = model.Pulse(*trapezoid(500e-12, rise=100e-12, high=1.3), VDD)
    critical = VDD / 2 * 2e-15 / ACCESS_AMPS
    sigma = 3.9e-3 / math.sqrt(0.15 * 0.13)
    # with 20 ps to spare the lowered gate may lose 10 ps on each edge
    expected = 10e-12 * 1.3 / 100e-12 / sigma
    limit = model.skew_limit(known_cell(), pulse, SIZES, "write1", critical + 20e-12)
    assert limit == pytest.approx(expected, abs=2 * model.K_STEP)


def test_window_scales_write_pulses_by_their_anchors():
    # each node held by a 40 uS pull-down while its partner is high, so a half case holds
    code31 = model.Pulse(*trapezoid(600e-12, rise=2e-12), VDD)
    word_line = model.WordLine(model.Pulse(*trapezoid(300e-12, rise=2e-12), VDD), code31)
    window_model = model.Window(known_cell(resistive=True, hold_siemens=40e-6), word_line, SIZES)
    with pytest.raises(model.ModelError, match="not anchored"):
        window_model.limit("half1", 300e-12)
    charge = window_model.charge_write
    anchor = {"write1": 1.5 * charge["write1"], "write0": 2.0 * charge["write0"]}
    window_model.anchor(anchor, window_model.charge_peak)
    assert window_model.scale == pytest.approx({"write1": 1.5, "write0": 2.0})
    assert window_model.t_crit("write0", 0.0) == pytest.approx([2.0 * charge["write0"]], rel=0.01)
    with pytest.raises(model.ModelError, match="no anchor"):
        window_model.anchor({"write1": 1e-10}, window_model.charge_peak)
    with pytest.raises(model.ModelError, match="no anchor peak"):
        window_model.anchor(anchor, {"half1": VDD / 4})


# HALF-SELECT ANCHOR
# The left access device passes HALF_AMPS into Q while its gate is above VDD / 2, on
# a pulse of edges RISE to HIGH, so a gate raised by d conducts for
# W + 2 d RISE / HIGH and Q peaks at I (W + 2 d RISE / HIGH) / C_Q. Nothing pulls Q
# down, so a half-selected 0 flips once that peak passes VDD / 2, and the half
# limit is the k at which the skewed access gate (k sigma_pg higher) gets there.
# The slow edges make one 1 ps step of the charge balance worth under 1 mV of gate.

RISE, HIGH, WIDTH, HALF_AMPS = 1e-9, 1.3, 50e-12, 5e-6
SIGMA_ACCESS = 3.9e-3 / math.sqrt(0.15 * 0.13)


def peak_at(gate, access_amps=HALF_AMPS):
    return access_amps * (WIDTH + 2 * gate * RISE / HIGH) / 2e-15


def half_limit(correction, access_amps=HALF_AMPS):
    """k at which the skewed access gate lifts the peak to VDD / 2."""
    gate = (VDD / 2 * 2e-15 / access_amps - WIDTH) * HIGH / (2 * RISE)
    return (gate - correction) / SIGMA_ACCESS


def anchored_half_limit(access_amps, block_peak):
    cell = known_cell(access_amps=access_amps)
    pulse = model.Pulse(*trapezoid(WIDTH, rise=RISE, high=HIGH, start=1.5e-9), VDD)
    peaks = model.disturb_peaks(cell, pulse, SIZES, "half1")
    correction = model.peak_correction(peaks, block_peak, "half1", VDD)
    return correction, peaks, model.skew_limit(cell, pulse, SIZES, "half1", WIDTH, correction=correction)


def test_the_peak_anchor_moves_the_disturbing_access_gate():
    correction, peaks, limit = anchored_half_limit(HALF_AMPS, peak_at(0.020))
    assert peaks[len(peaks) // 2] == pytest.approx(peak_at(0.0), rel=0.02)
    assert correction == pytest.approx(0.020, abs=0.002)
    assert limit == pytest.approx(half_limit(0.020), abs=0.1)


def test_the_half_limit_follows_a_stronger_access_table():
    # the access table 20 % stronger, against the same block peak: the anchored
    # gate comes down, and the limit falls as (VDD / 2 - peak) / 1.2
    block_peak = peak_at(0.020)
    expected = (VDD / 2 - block_peak) * 2e-15 * HIGH / (2 * RISE * HALF_AMPS * SIGMA_ACCESS)
    limits = {}
    for scale in (1.0, 1.2):
        correction, _, limits[scale] = anchored_half_limit(HALF_AMPS * scale, block_peak)
        assert correction == pytest.approx((block_peak * 2e-15 / (HALF_AMPS * scale) - WIDTH) * HIGH
                                           / (2 * RISE), abs=0.002)
    assert limits[1.0] == pytest.approx(expected, abs=0.1)
    assert limits[1.2] == pytest.approx(expected / 1.2, abs=0.1)
    assert limits[1.2] < limits[1.0] - 0.5


def test_a_block_peak_outside_the_charge_balance_fails():
    with pytest.raises(model.ModelError, match="outside"):
        model.peak_correction(numpy.linspace(0.1, 0.3, len(model.CORRECTIONS)), 0.35, "half1", VDD)
    with pytest.raises(model.ModelError, match="below half the supply"):
        anchored_half_limit(HALF_AMPS, 0.7)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.peak_correction(numpy.linspace(0.3, 0.1, len(model.CORRECTIONS)), 0.2, "half1", VDD)


# NODE CAPACITANCE
# Two nodes coupled by C_M, each with C to ground as well: a current I into Q alone
# moves Q at I C_QB / (C_Q C_QB - C_M^2) and QB at I C_M / (C_Q C_QB - C_M^2), and a
# word line that rises by dV lifts a node of coupling c by c dV / C_Q.

def coupled(c_q=2e-15, c_m=0.6e-15, c_word_line=0.15e-15):
    matrix = numpy.diag([c_q, c_q, 1.0, 1.0])
    matrix[0, 1] = matrix[1, 0] = -c_m
    word_line = numpy.array([-c_word_line, 0.0, 0.0, 0.0])
    axes = ([0.0, 1.3], [0.0, 1.2], [0.0, 1.2])
    return model.Capacitance(axes, numpy.broadcast_to(matrix, (2, 2, 2, 4, 4)),
                             numpy.broadcast_to(word_line, (2, 2, 2, 4)))


def test_coupled_nodes_share_a_current_by_the_inverse_matrix():
    cell = known_cell()
    cell = model.Cell(cell.tables, coupled(), VDD, 0.2e-9)
    offsets = model.gate_offsets(SIZES, "half1", 0.0)
    state = numpy.array([[0.0], [VDD], [VDD], [VDD]])
    slope = cell.derivative("half1", state, numpy.array([1.3]), numpy.array([0.0]), offsets, 0.0, 0.0)
    determinant = 2e-15 ** 2 - 0.6e-15 ** 2
    assert slope[0, 0] == pytest.approx(ACCESS_AMPS * 2e-15 / determinant, rel=1e-6)
    assert slope[1, 0] == pytest.approx(ACCESS_AMPS * 0.6e-15 / determinant, rel=1e-6)
    # no coupling, and the node moves at I / C_Q alone
    plain = model.Cell(known_cell().tables, coupled(c_m=0.0), VDD, 0.2e-9)
    slope = plain.derivative("half1", state, numpy.array([1.3]), numpy.array([0.0]), offsets, 0.0, 0.0)
    assert slope[0, 0] == pytest.approx(ACCESS_AMPS / 2e-15, rel=1e-6)


def test_the_word_line_lifts_a_coupled_node():
    cell = model.Cell(known_cell(access_amps=0.0).tables, coupled(c_m=0.0), VDD, 0.2e-9)
    pulse = model.Pulse(*trapezoid(400e-12, rise=100e-12), VDD)
    offsets = model.gate_offsets(SIZES, "half1", 0.0)
    _, highest = cell.run(pulse, "half1", [400e-12], offsets, peak=True)
    assert highest == pytest.approx([0.15e-15 * 1.3 / 2e-15], rel=0.02)


def test_a_line_capacitance_follows_the_line_level():
    line_axis = numpy.array([0.0, 0.5, 1.0, 1.5])
    lines = numpy.array([[3e-15, 1e-15], [3e-15, 1e-15], [1e-15, 1e-15], [1e-15, 1e-15]])
    capacitance = model.Capacitance(([0.0, 1.3], [0.0, 1.2], [0.0, 1.2]),
                                    numpy.broadcast_to(numpy.eye(4) * 2e-15, (2, 2, 2, 4, 4)),
                                    numpy.zeros((2, 2, 2, 4)), line_axis, lines)
    matrix, _ = capacitance(numpy.array([0.0, 0.0]), numpy.array([0.0, 0.0]), numpy.array([1.2, 1.2]),
                            numpy.array([1.2, 0.25]), numpy.array([1.2, 1.2]))
    assert matrix[:, 2, 2] == pytest.approx([1e-15, 3e-15])
    assert matrix[:, 0, 0] == pytest.approx([2e-15, 2e-15])
    with pytest.raises(model.ModelError, match="positive"):
        model.Capacitance(([0.0, 1.3], [0.0, 1.2], [0.0, 1.2]),
                          numpy.broadcast_to(numpy.eye(4) * 2e-15, (2, 2, 2, 4, 4)),
                          numpy.zeros((2, 2, 2, 4)), line_axis, -lines)


def test_a_capacitance_of_the_wrong_shape_fails():
    with pytest.raises(model.ModelError, match="shapes"):
        model.Capacitance(([0.0, 1.3], [0.0, 1.2], [0.0, 1.2]), numpy.eye(4), numpy.zeros(4))


# WRITABILITY

def test_writability_is_the_smaller_limit_in_either_order():
    assert model.writability({"write1": 9.0, "half1": 7.5}) == (7.5, "half1")
    assert model.writability({"half1": 7.5, "write1": 9.0}) == (7.5, "half1")
    assert model.writability({"half1": 9.0, "write1": 7.5}) == (7.5, "write1")
    with pytest.raises(model.ModelError):
        model.writability({})


def test_the_search_code_adds_the_margin_up_to_31():
    assert model.search_code(0) == 3
    assert model.search_code(30) == 31
    assert model.search_code(None) == 31


# BLOCK DECKS

def test_the_cell_block_keeps_the_critical_cell_and_its_line_capacitors():
    lines = window.cell_lines((CASES / "writability_cut_extracted.spice").read_text())
    names = [line.split()[0] for line in lines]
    assert names == ["X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "C1", "C2"]
    # the read lines idle, a neighbour's net tied to VSS
    assert lines[names.index("X8")].split()[1:5] == ["xc15_15_rmid", "vss", "vdd", "vss"]
    assert lines[names.index("C2")].split()[1:3] == ["vss", "wblb15"]


def test_garbled_or_short_tables_fail(tmp_path):
    with pytest.raises(window.BenchError):
        window.load_tables(tmp_path)
    (tmp_path / "driver.txt").write_text("0 1e-6\n0.1 garbled\n")
    with pytest.raises(window.BenchError):
        window.read_columns(tmp_path / "driver.txt", 2)


# ANCHORS
# A stand-in for the cell block with a known edge, so the bracketing and bisection
# of the anchors can be checked from either side of the charge balance's guess.

class KnownBlock:
    def __init__(self, half_limit=7.33, critical=123.4e-12):
        self.half_limit, self.critical, self.trials = half_limit, critical, 0

    def flipped(self, case, k, width):
        self.trials += 1
        if case.startswith("half"):
            return k > self.half_limit
        return width >= self.critical


@pytest.mark.parametrize("guess", [7.3, 5.0, 11.0, 0.2])
def test_half_anchor_finds_the_limit_from_any_guess(guess):
    assert window.block_half_limit(KnownBlock(), "half1", guess, 2e-9) == pytest.approx(7.32)


def test_half_anchor_at_the_ends_of_the_range():
    assert window.block_half_limit(KnownBlock(half_limit=-1), "half1", 3.0, 2e-9) == 0.0
    assert window.block_half_limit(KnownBlock(half_limit=99), "half1", 3.0, 2e-9) == model.K_TOP


@pytest.mark.parametrize("guess", [120e-12, 60e-12, 400e-12])
def test_write_anchor_finds_the_critical_width_from_any_guess(guess):
    pulse = model.Pulse(*trapezoid(2e-9), VDD)
    found = window.anchor_write(KnownBlock(), "write1", guess, pulse)
    assert 123.4e-12 <= found <= 123.4e-12 + window.WIDTH_RESOLUTION


def test_write_anchor_fails_when_no_pulse_writes():
    pulse = model.Pulse(*trapezoid(100e-12), VDD)
    with pytest.raises(window.BenchError, match="does not write"):
        window.anchor_write(KnownBlock(), "write1", 50e-12, pulse)


# CELL BLOCK COMMANDS

class RecordingSession:
    """Answers every trial with the cell still holding its value."""

    def __init__(self, stored):
        self.commands, self.q_end = [], stored * VDD

    def command(self, *lines):
        self.commands.append(lines)
        return [f"qend = {self.q_end:.3e}", "peak = 0.185", "wblstart = 1.22", "wblbstart = 1.21"]


def recording_block():
    block = window.CellBlock.__new__(window.CellBlock)
    block.sessions = {0: RecordingSession(0), 1: RecordingSession(1)}
    block.pulse = model.Pulse(*trapezoid(2e-9), VDD)
    block.sizes, block.vdd, block.trials = SIZES, VDD, 0
    return block


@pytest.mark.parametrize("case, written, data", [("half1", 0, 0), ("half0", 0, VDD), ("write1", VDD, VDD),
                                                 ("write0", VDD, 0)])
def test_the_cell_block_sets_the_driver_data_of_each_case(case, written, data):
    block = recording_block()
    block.final_q(case, 0.0, 1e-9)
    sent = block.sessions[model.CASES[case]["stored"]].commands[0]
    assert f"alter vwrite dc = {written:g}" in sent
    assert f"alter vdata dc = {data:g}" in sent


def test_the_cell_block_reads_its_peak_and_line_levels():
    block = recording_block()
    assert block.peak("half1") == pytest.approx(0.185)
    assert block.peak("half0") == pytest.approx(0.185)
    assert block.line_levels("half0") == pytest.approx((1.22, 1.21))
    assert any("max v(xc15_15_q) " in line for line in block.sessions[0].commands[0])
    assert any("max v(xc15_15_qb) " in line for line in block.sessions[1].commands[0])


def test_a_trial_without_its_measure_fails():
    block = recording_block()
    block.sessions[0].command = lambda *lines: ["qend = 1.0e-03"]
    with pytest.raises(window.BenchError, match="gave no peak"):
        block.peak("half1")
