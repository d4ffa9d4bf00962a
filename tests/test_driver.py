import numpy as np
import pytest

from naklock.driver import driver_pwl

UI = 800e-12


def parse(pwl):
    values = [float(x) for x in pwl.replace("\n+", " ").split()]
    assert len(values) % 2 == 0
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    return times, levels


def at(pwl, time):
    times, levels = parse(pwl)
    return np.interp(time, times, levels)


def differential_at_load(pwl_p, pwl_n, time):
    # 50 ohm source per leg into 100 ohm differential load halves the open-circuit difference
    return (at(pwl_p, time) - at(pwl_n, time)) / 2


PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def test_levels_at_bit_centres():
    (pwl_p, pwl_n), starts = driver_pwl(PATTERN, 2e-9)
    assert np.allclose(starts, 2e-9 + UI * np.arange(len(PATTERN)))
    for bit, start in zip(PATTERN, starts):
        centre = start + UI / 2
        expected = 0.4 if bit else -0.4
        assert at(pwl_p, centre) == pytest.approx(0.9 + expected, abs=1e-6)
        assert at(pwl_n, centre) == pytest.approx(0.9 - expected, abs=1e-6)
        assert differential_at_load(pwl_p, pwl_n, centre) == pytest.approx(expected, abs=1e-6)


def test_differential_into_100_ohm():
    (pwl_p, pwl_n), starts = driver_pwl([1, 0], 1e-9)
    assert differential_at_load(pwl_p, pwl_n, starts[0] + UI / 2) == pytest.approx(0.4, abs=1e-6)
    assert differential_at_load(pwl_p, pwl_n, starts[1] + UI / 2) == pytest.approx(-0.4, abs=1e-6)
    common = (at(pwl_p, starts[1] + UI / 2) + at(pwl_n, starts[1] + UI / 2)) / 2
    assert common == pytest.approx(0.9, abs=1e-6)


def test_edge_length_and_position():
    (pwl_p, _), starts = driver_pwl([0, 1], 1e-9)
    grid = np.linspace(starts[0] + UI / 2, starts[1] + UI / 2, 200001)
    wave = at(pwl_p, grid)
    low, high = 0.5, 1.3
    t20 = grid[np.argmax(wave >= low + 0.2 * (high - low))]
    t50 = grid[np.argmax(wave >= low + 0.5 * (high - low))]
    t80 = grid[np.argmax(wave >= low + 0.8 * (high - low))]
    assert t80 - t20 == pytest.approx(100e-12, abs=0.2e-12)
    assert t50 == pytest.approx(starts[1], abs=0.2e-12)


def test_common_mode_until_first_bit():
    t_start = 3e-9
    (pwl_p, pwl_n), _ = driver_pwl([1, 1, 0], t_start, vcm=1.0)
    grid = np.linspace(0, t_start, 1001)
    assert np.all(at(pwl_p, grid) == 1.0)
    assert np.all(at(pwl_n, grid) == 1.0)
    assert at(pwl_p, t_start + 1e-12) > 1.0
    assert at(pwl_n, t_start + 1e-12) < 1.0
    assert at(pwl_p, t_start + 100e-12 / 0.6 / 2) == pytest.approx(1.4, abs=1e-6)


def test_zero_start_and_options():
    (pwl_p, pwl_n), starts = driver_pwl("0110", 0.0, ui=400e-12, edge_20_80=60e-12, vcm=1.2, swing_ppd=0.5)
    assert starts[0] == 0.0
    assert at(pwl_p, 0.0) == pytest.approx(1.2)
    assert at(pwl_p, 200e-12) == pytest.approx(0.95)
    assert at(pwl_n, 600e-12) == pytest.approx(0.95)


def test_long_pattern_wraps_lines():
    (pwl_p, _), starts = driver_pwl([1, 0] * 100, 1e-9)
    assert "\n+ " in pwl_p
    times, _ = parse(pwl_p)
    assert times[-1] == pytest.approx(starts[-1] + UI)


@pytest.mark.parametrize("bits, t_start, kwargs, message", [
    ([1, 2, 0], 1e-9, {}, "bit 1"),
    ("10x1", 1e-9, {}, "bit 2"),
    ([1, 0.5], 1e-9, {}, "bit 1"),
    ([1, 0.0], 1e-9, {}, "bit 1"),
    ([], 1e-9, {}, "empty"),
    ([1, 0], -1e-9, {}, "t_start"),
    ([1, 0], 1e-9, {"ui": -800e-12}, "ui"),
    ([1, 0], 1e-9, {"edge_20_80": 600e-12}, "does not fit"),
    ([1, 0], 1e-9, {"swing_ppd": 0}, "swing_ppd"),
    ([1, 0], float("nan"), {}, "t_start"),
])
def test_garbled_input(bits, t_start, kwargs, message):
    with pytest.raises(ValueError, match=message):
        driver_pwl(bits, t_start, **kwargs)


def test_ngspice_reads_the_sources(tmp_path):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    pattern = [1, 1, 0, 1, 0, 0, 0, 1]
    (pwl_p, pwl_n), starts = driver_pwl(pattern, 1e-9)
    data = tmp_path / "out.txt"
    (tmp_path / "deck.sp").write_text("\n".join([
        "driver check",
        f"Vtxp txp_src 0 PWL({pwl_p})",
        "Rsrcp txp_src txp 50",
        f"Vtxn txn_src 0 PWL({pwl_n})",
        "Rsrcn txn_src txn 50",
        "Rload txp txn 100",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 5p {starts[-1] + UI:g}",
        f"wrdata {data} v(txp) v(txn)",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0 and data.exists(), result.stdout + result.stderr
    table = np.loadtxt(data)
    differential = table[:, 1] - table[:, 2]
    for bit, start in zip(pattern, starts):
        value = np.interp(start + UI / 2, table[:, 0], differential)
        assert value == pytest.approx(0.4 if bit else -0.4, abs=1e-3)
    assert np.interp(0.5e-9, table[:, 0], differential) == pytest.approx(0.0, abs=1e-6)
