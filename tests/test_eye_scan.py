import numpy as np
import pytest

from naklock import eye_scan, model
from naklock.eye_scan import EyeScanError

CLOSED = 60


def known_map(codes=range(-20, 21)):
    """D0 eye open at phase 7 from -12 to 6 and at 6 and 0 from -5 to 3, D180 eye at 3 from -8 to 8
    and at 2 and 4 from -2 to 2, edges closed."""
    codes = list(codes)
    counts = np.full((len(codes), 8), CLOSED)
    for row, code in enumerate(codes):
        for phase, low, high in ((7, -12, 6), (6, -5, 3), (0, -5, 3), (3, -8, 8), (2, -2, 2), (4, -2, 2)):
            if low <= code <= high:
                counts[row, phase] = 0
    return counts, codes


# ALIGNMENT

def test_compared_bits_include_the_phase_mux_delay():
    assert [eye_scan.compared_bit(phase, 0) for phase in range(8)] == [0, 1, 1, 1, 1, 2, 0, 0]
    assert [eye_scan.compared_bit(phase, 3) for phase in range(8)] == [6, 7, 7, 7, 7, 8, 6, 6]
    assert eye_scan.SCAN_POSITION_UI[1] == pytest.approx(0.61)
    assert eye_scan.SCAN_POSITION_UI[5] == pytest.approx(1.61)
    assert eye_scan.SCAN_POSITION_UI[6] == pytest.approx(-0.14)


def test_compared_bit_is_the_nearest_data_sample():
    for phase in range(8):
        position = eye_scan.SCAN_POSITION_UI[phase]
        nearest = min(range(-2, 4), key=lambda bit: abs(position - bit))
        assert eye_scan.compared_bit(phase, 0) == nearest
        assert abs(position - nearest) < 0.4


def test_nominal_phases_would_compare_other_bits():
    # without the mux delay phase 1 sits nearest D0, phase 5 nearest D180 and phase 2 between two bits
    nominal = {phase: phase * eye_scan.STEP_UI - 2 * (phase >= 6) for phase in range(8)}
    moved = [phase for phase in range(8)
             if round(nominal[phase]) != eye_scan.compared_bit(phase, 0) and abs(nominal[phase] % 1 - 0.5) > 1e-9]
    assert moved == [1, 5]


def test_eye_phases_follow_their_samples():
    for eye, phases in eye_scan.EYE_PHASES.items():
        lags = {eye_scan.compared_bit(phase, 0) % 2 for phase in phases}
        assert lags == {0 if eye == "d0" else 1}
        places = [eye_scan.SCAN_POSITION_UI[phase] - eye_scan.compared_bit(phase, 0) for phase in phases]
        assert places == sorted(places)
        assert np.diff(places) == pytest.approx([eye_scan.STEP_UI] * 3)
    assert sorted(eye_scan.EYE_PHASES["d0"] + eye_scan.EYE_PHASES["d180"]) == list(range(8))


def test_capture_select_matches_the_rtl_rule():
    # scan_cap is scan_sel[2] == scan_sel[1] in the logic
    assert [int(eye_scan.captured_on_ck4(phase)) for phase in range(8)] == \
        [int(((phase >> 2) & 1) == ((phase >> 1) & 1)) for phase in range(8)]
    assert [phase for phase in range(8) if eye_scan.captured_on_ck4(phase)] == [0, 1, 6, 7]


def test_compared_bit_out_of_range_fails():
    for phase, slot in ((8, 0), (-1, 0), (0, 4), (0, -1), (True, 0), (1.0, 0), (0, True)):
        with pytest.raises(EyeScanError):
            eye_scan.compared_bit(phase, slot)
    for phase in (8, -1, "3", None):
        with pytest.raises(EyeScanError):
            eye_scan.captured_on_ck4(phase)


def test_range_word_and_codes():
    assert eye_scan.range_word(-60, 8, 16) == 0xF844
    assert eye_scan.offset_codes(-60, 8, 16) == list(range(-60, 61, 8))
    assert eye_scan.offset_codes(60, 15, 3) == [60, 63, 63]
    assert eye_scan.offset_codes(-64, 1, 2) == [-63, -62]
    for arguments in ((-65, 1, 1), (64, 1, 1), (0, 16, 1), (0, 1, 0), (0, 1, 17)):
        with pytest.raises(EyeScanError):
            eye_scan.range_word(*arguments)


# WIDTH AND HEIGHT

def test_known_eyes():
    counts, codes = known_map()
    d0 = eye_scan.scan_eye(counts, codes, "d0")
    assert (d0.centre_phase, d0.low_code, d0.high_code, d0.height_codes) == (7, -12, 6, 19)
    assert d0.centre_code == -3.0 and d0.row_code == -3
    assert d0.height_mv == pytest.approx(19 * 182.9 / 63)
    assert d0.open_phases == (6, 7, 0) and d0.width_steps == 3 and d0.width_ui == 0.75
    d180 = eye_scan.scan_eye(counts, codes, "d180")
    assert (d180.centre_phase, d180.low_code, d180.high_code, d180.height_codes) == (3, -8, 8, 17)
    assert d180.open_phases == (2, 3, 4) and d180.width_ui == 0.75


def test_mirrored_map_moves_the_centre_sign():
    counts, codes = known_map()
    d0 = eye_scan.scan_eye(counts[::-1], [-code for code in codes[::-1]], "d0")
    assert (d0.low_code, d0.high_code, d0.centre_code) == (-6, 12, 3.0)


def test_coarse_codes_count_their_step():
    counts, codes = known_map(range(-20, 21, 4))
    d0 = eye_scan.scan_eye(counts, codes, "d0")
    assert (d0.low_code, d0.high_code, d0.height_codes) == (-12, 4, 20)


def test_tallest_column_in_either_order():
    counts, codes = known_map()
    counts[:, 7] = CLOSED
    for taller, shorter in ((0, 6), (6, 0)):
        changed = counts.copy()
        changed[[row for row, code in enumerate(codes) if -9 <= code <= 9], taller] = 0
        eye = eye_scan.scan_eye(changed, codes, "d0")
        assert eye.centre_phase == taller and eye.height_codes == 19 and eye.width_steps == 1
    assert eye_scan.scan_eye(counts, codes, "d0").centre_phase == 6


def test_limit_opens_points_with_few_errors():
    counts, codes = known_map()
    counts[counts == 0] = 2
    assert eye_scan.scan_eye(counts, codes, "d0").height_codes == 0
    assert eye_scan.scan_eye(counts, codes, "d0", limit=2).height_codes == 19


def test_closed_eye_gives_zero():
    eye = eye_scan.scan_eye(np.full((5, 8), 255), [-2, -1, 0, 1, 2], "d180")
    assert eye.height_codes == 0 and eye.width_steps == 0 and np.isnan(eye.centre_code)


def test_garbled_maps_fail():
    counts, codes = known_map()
    bad = [
        (counts[:, :7], codes),
        (counts, codes[:-1]),
        (counts[:0], []),
        (np.where(counts == 0, -1, counts), codes),
        (np.where(counts == 0, 256, counts), codes),
        (np.where(counts == 0, np.nan, counts), codes),
        (counts + 0.5, codes),
        (counts, codes[::-1]),
        (counts, [code * 2 if code > 0 else code for code in codes]),
        (counts, [code + 50 for code in codes]),
        (counts.ravel(), codes),
    ]
    for map_counts, map_codes in bad:
        with pytest.raises(EyeScanError):
            eye_scan.scan_eye(map_counts, map_codes)
    with pytest.raises(EyeScanError):
        eye_scan.scan_eye(counts, codes, "e90")
    with pytest.raises(EyeScanError):
        eye_scan.scan_eye(counts, codes, limit=-1)


# REGISTERS

def test_scan_status_fields():
    assert eye_scan.scan_status(0x2005) == {"active": 1, "done": 0, "ready": 1, "point": 0x20}
    assert eye_scan.scan_status(0x8002) == {"active": 0, "done": 1, "ready": 0, "point": 0x80}
    assert eye_scan.scan_status(0x0104) == {"active": 0, "done": 0, "ready": 1, "point": 1}


def test_garbled_scan_status_fails():
    for value in (-1, 0x10000, 0x0008, 0x0080, 1.0, "5", None, True):
        with pytest.raises(EyeScanError):
            eye_scan.scan_status(value)


def test_count_map_rows_follow_the_sequencer():
    # points run through the eight phases of one offset code before the next code
    sequence = [10 * row + phase for row in range(3) for phase in range(8)]
    counts = eye_scan.count_map(sequence, 3)
    assert counts[0] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert counts[2][1] == 21 and counts[1][2] == 12
    assert eye_scan.count_map([255] * 8, 1) == [[255] * 8]


def test_garbled_count_sequences_fail():
    good = list(range(16))
    for sequence, points in ((good[:-1], 2), (good + [0], 2), (good, 3), ([], 0), (good * 9, 18),
                             (good[:15] + [256], 2), (good[:15] + [-1], 2), (good[:15] + [1.5], 2),
                             (good[:15] + [None], 2), (good[:15] + [True], 2)):
        with pytest.raises(EyeScanError):
            eye_scan.count_map(sequence, points)


def test_model_dac_matches_the_logic_twin():
    # both convert codes with the measured DAC's code 63 at typical
    assert model.SCAN_FULL_SCALE_V * 1e3 == pytest.approx(eye_scan.OFFSET_FULL_SCALE_MV)
    assert model.SCAN_CODES == eye_scan.OFFSET_CODES
