import numpy as np
import pytest

from naklock import eye_scan, figures, prbs
from naklock.figures import FigureError

UI = 800e-12


def dac_log(slope_mv=2.8, zero_mv=2.0, skip=None, extra=""):
    lines = ["common_mode_v = 1.37436", "ngspice 12 -> echo done"]
    for code in range(-63, 64):
        if code == skip:
            continue
        label = "0" if code == 0 else f"{'p' if code > 0 else 'm'}{abs(code)}"
        lines.append(f"scan_offset_{label}_mv = {zero_mv + slope_mv * code:.5f}")
    lines += ["scan_offset_m0_mv = 999", "scan_dac_min_step_mv = 2.8", "scan_offset_decisions = 1270"]
    return "\n".join(lines) + "\n" + extra


# SCAN DAC

def test_scan_dac_known_answer():
    dac = figures.scan_dac(dac_log())
    assert len(dac) == 127
    assert dac[0] == pytest.approx(2.0e-3)
    assert dac[10] == pytest.approx(30.0e-3)
    assert dac[-10] == pytest.approx(-26.0e-3)


def test_scan_dac_reads_past_the_prompt():
    text = dac_log().replace("scan_offset_p7_mv", "ngspice 40 -> scan_offset_p7_mv")
    assert figures.scan_dac(text)[7] == pytest.approx(21.6e-3)


def test_scan_dac_missing_code():
    with pytest.raises(FigureError, match=r"no threshold for 1 codes \(-5\)"):
        figures.scan_dac(dac_log(skip=-5))
    with pytest.raises(FigureError, match="no threshold for 127 codes"):
        figures.scan_dac("")


def test_scan_dac_garbled():
    with pytest.raises(FigureError, match="not a number"):
        figures.scan_dac(dac_log().replace("scan_offset_p3_mv = 10.40000", "scan_offset_p3_mv = 10.4O"))
    with pytest.raises(FigureError, match="not finite"):
        figures.scan_dac(dac_log().replace("scan_offset_p3_mv = 10.40000", "scan_offset_p3_mv = nan"))


def test_scan_dac_twice_or_out_of_range():
    with pytest.raises(FigureError, match="twice"):
        figures.scan_dac(dac_log(extra="scan_offset_p3_mv = 10.4\n"))
    with pytest.raises(FigureError, match="outside"):
        figures.scan_dac(dac_log(extra="scan_offset_p64_mv = 180\n"))


def test_scan_thresholds_follow_the_sign():
    codes, thresholds = figures.scan_thresholds(figures.scan_dac(dac_log()), 5e-3)
    assert codes[0] == -63 and codes[-1] == 63
    assert thresholds[codes == 0][0] == pytest.approx(5e-3)
    assert thresholds[codes == 10][0] == pytest.approx(33e-3)
    assert thresholds[codes == -10][0] == pytest.approx(-23e-3)


# KIT CELLS

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cells_adds_only_the_missing():
    deck = "Xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1\nXb b 0 0 vdd vdd c sky130_fd_sc_hd__inv_2\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    blocks = figures.kit_cells(deck, netlist, LIBRARY)
    assert len(blocks) == 1
    assert blocks[0].startswith(".subckt sky130_fd_sc_hd__inv_2 ")
    assert blocks[0].count("\nX") == 2 and blocks[0].endswith(".ends")


def test_kit_cells_unknown_cell():
    with pytest.raises(FigureError, match="no sky130_fd_sc_hd__inv_16"):
        figures.kit_cells("Xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_16\n", "", LIBRARY)


# SYNTHETIC SLICER INPUT
# Bit k holds +-amplitude from k UI on, with linear edges of 2 * half_ui centred delay_ui after
# each boundary.

def ramps(bits, amplitude, delay_ui=0.0, half_ui=0.125):
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    knots, values = [-10 * UI], [levels[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = (k + delay_ui) * UI
            knots += [centre - half_ui * UI, centre + half_ui * UI]
            values += [levels[k - 1], levels[k]]
    knots.append((len(bits) + 10) * UI)
    values.append(levels[-1])
    return lambda t: np.interp(np.asarray(t, dtype=float), knots, values)


BITS = prbs.prbs7(300)
BIT_START = np.arange(len(BITS)) * UI


# RECOVERED CLOCK

def test_crossing_delay_known_answer():
    evaluate = ramps(BITS, 0.1, delay_ui=0.1)
    assert figures.crossing_delay(evaluate, BITS, BIT_START, UI, (0.0, 0.0)) == pytest.approx(0.1 * UI, abs=2e-3 * UI)
    evaluate = ramps(BITS, 0.1, delay_ui=-0.2)
    assert figures.crossing_delay(evaluate, BITS, BIT_START, UI, (0.0, 0.0)) == pytest.approx(-0.2 * UI, abs=2e-3 * UI)


def test_crossing_delay_follows_the_edge_threshold():
    # Alternate bits: E90 sees the rising edges and E270 the falling ones. Each threshold 0.05 V
    # against the edge's 0.8 V a UI moves its crossing by 0.0625 UI.
    bits = [0, 1] * 40
    evaluate = ramps(bits, 0.1)
    start = np.arange(80) * UI
    assert figures.crossing_delay(evaluate, bits, start, UI, (0.05, -0.05)) == pytest.approx(0.0625 * UI, abs=2e-3 * UI)
    assert figures.crossing_delay(evaluate, bits, start, UI, (-0.05, 0.05)) == pytest.approx(-0.0625 * UI, abs=2e-3 * UI)
    assert figures.crossing_delay(evaluate, bits, start, UI, (0.0, 0.0)) == pytest.approx(0.0, abs=2e-3 * UI)


def test_crossing_delay_without_crossings():
    with pytest.raises(FigureError, match="no transition"):
        figures.crossing_delay(ramps([1] * 20, 0.1), [1] * 20, np.arange(20) * UI, UI, (0.0, 0.0))
    with pytest.raises(FigureError, match="cross the edge thresholds"):
        figures.crossing_delay(ramps(BITS, 0.1), BITS, BIT_START, UI, (0.2, 0.2))


# COUNT MAP

CODES = np.arange(-63, 64)
THRESHOLDS = CODES * 1e-3
POSITIONS = [0.0, 0.25, 0.5, 1.0, 1.25]


def counts(data_thresholds, amplitude=0.0205):
    return figures.scan_counts(ramps(BITS, amplitude), BITS, BIT_START, UI, 0.0, THRESHOLDS,
                               data_thresholds, POSITIONS)


def open_codes(column):
    return CODES[column == 0]


def test_scan_counts_known_answer():
    result = counts({"d0": 0.0, "d180": 0.0})
    assert result.shape == (127, len(POSITIONS))
    slots = np.arange(2, len(BITS) - 4, 2)
    for index in (0, 1, 3, 4):
        assert list(open_codes(result[:, index])) == list(range(-20, 21))

    # above the eye the scan reads 0, so every compared 1 is a mismatch
    assert result[CODES == 63, 0][0] == sum(BITS[slot] for slot in slots)
    assert result[CODES == 63, 3][0] == sum(BITS[slot + 1] for slot in slots)
    assert result[CODES == -63, 3][0] == sum(1 - BITS[slot + 1] for slot in slots)

    # on the boundary the scan meets the transitions
    assert result[CODES == 0, 2][0] > 0


def test_scan_counts_compare_with_the_right_eye():
    # A data sampler that always reads 0 agrees only with a scan threshold above the eye, in its own
    # columns alone
    result = counts({"d0": 0.05, "d180": 0.0})
    assert list(open_codes(result[:, 0])) == list(range(21, 64))
    assert list(open_codes(result[:, 3])) == list(range(-20, 21))
    result = counts({"d0": 0.0, "d180": 0.05})
    assert list(open_codes(result[:, 0])) == list(range(-20, 21))
    assert list(open_codes(result[:, 3])) == list(range(21, 64))


def test_scan_counts_scale_with_the_eye():
    result = counts({"d0": 0.0, "d180": 0.0}, amplitude=0.0405)
    assert list(open_codes(result[:, 0])) == list(range(-40, 41))


def test_compared_lag():
    assert [figures.compared_lag(x) for x in (-0.14, 0.11, 0.36, 0.49, 0.61, 1.36, 1.61)] == [0, 0, 0, 0, 1, 1, 2]


def test_wrapped_positions():
    assert figures.wrapped(1.61) == pytest.approx((-0.39, 2.0))
    assert figures.wrapped(-0.14) == pytest.approx((-0.14, 0.0))
    assert figures.wrapped(1.49) == pytest.approx((1.49, 0.0))


def test_sequencer_columns_on_the_scan_grid():
    positions = figures.scan_positions()
    assert positions[0] >= -0.5 and positions[-1] < 1.5 and len(positions) == 64
    columns = figures.sequencer_columns(positions)
    assert len(set(columns)) == eye_scan.PHASES
    for phase, column in enumerate(columns):
        assert positions[column] == pytest.approx(figures.wrapped(eye_scan.SCAN_POSITION_UI[phase])[0])


def test_sequencer_columns_missing_phase():
    with pytest.raises(FigureError, match="no column"):
        figures.sequencer_columns(figures.scan_positions() + 0.01)


def test_sequencer_columns_against_a_disagreeing_twin(monkeypatch):
    monkeypatch.setattr(eye_scan, "compared_bit", lambda phase, slot: 0)
    with pytest.raises(FigureError, match="not the nearest"):
        figures.sequencer_columns(figures.scan_positions())


def test_open_width_known_answer():
    positions = np.arange(16) / 8 - 0.5
    codes = np.array([-1, 0, 1])
    counts = np.ones((3, 16), dtype=int)
    counts[1, 2:9] = 0          # -0.25 to 0.5 UI, seven steps of 1/8 UI
    counts[1, 11:14] = 0        # 0.875 to 1.125 UI
    assert figures.open_width_ui(counts, codes, positions, 0, 0.0) == pytest.approx(7 / 8)
    assert figures.open_width_ui(counts, codes, positions, 0, 1.0) == pytest.approx(3 / 8)
    assert figures.open_width_ui(counts, codes, positions, 1, 0.0) == 0.0


def test_open_width_cannot_be_read():
    positions = np.arange(16) / 8 - 0.5
    counts = np.zeros((1, 16), dtype=int)
    with pytest.raises(FigureError, match="edge of the map"):
        figures.open_width_ui(counts, [0], positions, 0, 0.0)
    with pytest.raises(FigureError, match="no row at code 5"):
        figures.open_width_ui(counts, [0], positions, 5, 0.0)


# BATHTUB

PHASE = (np.arange(64) + 0.5) / 64 - 0.5


def tub(width_ui):
    """log10 BER of -30 at the centre, rising 60 a UI, so -12 lies width_ui / 2 from the centre."""
    return 10.0 ** (-30 + 60 * (0.3 / (width_ui / 2)) * np.abs(PHASE))


def test_opening_known_answer():
    assert figures.opening_ui(PHASE, {"d0": tub(0.6)}) == pytest.approx(0.6, abs=0.01)
    assert figures.opening_ui(PHASE, {"d0": tub(0.3)}) == pytest.approx(0.3, abs=0.01)


def test_opening_takes_the_worse_sampler_in_either_order():
    assert figures.opening_ui(PHASE, {"d0": tub(0.6), "d180": tub(0.4)}) == pytest.approx(0.4, abs=0.01)
    assert figures.opening_ui(PHASE, {"d0": tub(0.4), "d180": tub(0.6)}) == pytest.approx(0.4, abs=0.01)


def test_opening_closed_eye():
    assert figures.opening_ui(PHASE, {"d0": np.full(64, 1e-3)}) == 0.0


def test_opening_garbled():
    rates = tub(0.6)
    rates[10] = np.nan
    with pytest.raises(FigureError, match="not finite"):
        figures.opening_ui(PHASE, {"d0": rates})
    with pytest.raises(FigureError, match="rates for"):
        figures.opening_ui(PHASE[:-1], {"d0": tub(0.6)})
    with pytest.raises(FigureError, match="no sampler"):
        figures.opening_ui(PHASE, {})
    with pytest.raises(FigureError, match="stays below"):
        figures.opening_ui(PHASE, {"d0": np.full(64, 1e-20)})

