import math
from pathlib import Path

import pytest

from naklock import regeneration
from naklock.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "det_flop"
DISTANCES_FS = (1000, 300, 100)


def deck_output(constants, offset_ps=200.0, found=1, unsettled=0):
    """Deck lines whose latch settling grows by tau * ln(10) for every tenfold step closer."""
    lines = [f"balance_found = {found}", f"unsettled = {unsettled}"]
    for pair, tau in constants.items():
        for side, extra in (("early", 0.0), ("late", 40.0)):
            for femtoseconds in DISTANCES_FS:
                settle = offset_ps + extra + tau * math.log(1000 / femtoseconds)
                lines.append(f"latch_{pair}_{side}_{femtoseconds} = {settle:.4f}")
                lines.append(f"settle_{pair}_{side}_{femtoseconds} = 0")
    return "\n".join(lines) + "\n"


def run_main(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    status = regeneration.main(["--dir", str(tmp_path)])
    return status, capsys.readouterr()


# KNOWN ANSWERS

def test_time_constant_of_a_logarithmic_settle():
    points = {1.0: 300.0, 0.1: 300.0 + 30 * math.log(10), 0.01: 300.0 + 60 * math.log(10)}
    assert regeneration.time_constant(points) == pytest.approx(30.0, rel=1e-9)


def test_constants_and_worst_from_deck_lines(tmp_path, capsys):
    constants = {"rr": 28.0, "rf": 31.0, "fr": 26.5, "ff": 29.0}
    status, out = run_main(tmp_path, deck_output(constants), capsys)
    assert status == 0, out.err
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    for pair, tau in constants.items():
        assert float(figures[f"tau_{pair}_ps"]) == pytest.approx(tau, abs=0.01)
    assert float(figures["tau_ps"]) == pytest.approx(31.0, abs=0.01)


def test_slower_side_sets_the_pair():
    text = deck_output({"rr": 30.0, "rf": 30.0, "fr": 30.0, "ff": 30.0})
    for femtoseconds in DISTANCES_FS:
        old = f"latch_fr_late_{femtoseconds} = {240.0 + 30.0 * math.log(1000 / femtoseconds):.4f}"
        new = f"latch_fr_late_{femtoseconds} = {240.0 + 36.0 * math.log(1000 / femtoseconds):.4f}"
        assert old in text
        text = text.replace(old, new)
    constants = regeneration.pair_constants(regeneration.read_settles(text))
    assert constants["fr"] == pytest.approx(36.0, abs=0.01)
    assert constants["rr"] == pytest.approx(30.0, abs=0.01)


def test_each_pair_at_its_own_distances(tmp_path, capsys):
    distances = {"rr": (20, 60, 200), "rf": (100, 300, 1000), "fr": (35, 105, 350), "ff": (100, 300, 1000)}
    constants = {"rr": 24.0, "rf": 31.0, "fr": 27.0, "ff": 29.0}
    lines = ["balance_found = 1", "unsettled = 0"]
    for pair, tau in constants.items():
        for side in ("early", "late"):
            lines.append(f"settle_{pair}_{side}_1ps = 280")
            for femtoseconds in distances[pair]:
                lines.append(f"latch_{pair}_{side}_{femtoseconds} = {150 + tau * math.log(1000 / femtoseconds):.4f}")
    status, out = run_main(tmp_path, "\n".join(lines) + "\n", capsys)
    assert status == 0, out.err
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    for pair, tau in constants.items():
        assert float(figures[f"tau_{pair}_ps"]) == pytest.approx(tau, abs=0.01)
    assert float(figures["tau_ps"]) == pytest.approx(31.0, abs=0.01)


def test_recorded_run(capsys):
    status = regeneration.main(["--dir", str(CASES)])
    out = capsys.readouterr()
    assert status == 0, out.err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    # det_flop deck at fast, 125 C (schematic)
    assert figures["tau_rr_ps"] == pytest.approx(32.620, abs=0.001)
    assert figures["tau_rf_ps"] == pytest.approx(27.969, abs=0.001)
    assert figures["tau_ps"] == figures["tau_rr_ps"]
    assert figures["tau_fit_ok"] == 1


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("slow, fast", [("rr", "ff"), ("ff", "rr")])
def test_worst_in_both_orders(slow, fast):
    constants = {"rf": 20.0, "fr": 21.0, slow: 45.0, fast: 25.0}
    assert regeneration.worst(constants) == (slow, 45.0)


# BAD INPUT

def test_missing_run_log(tmp_path, capsys):
    status = regeneration.main(["--dir", str(tmp_path)])
    assert status == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("latch_ff_early_100 = ", "latch_ff_early_100 = x"),
    lambda text: text.replace("latch_rf_late_100 = ", "latch_rf_late_100 = nan"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("latch_rr_early")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("latch_ff_late_1000")),
    lambda text: text + "latch_rr_early_100 = 300\n",
    lambda text: text.replace("balance_found = 1", "balance_found = 0"),
    lambda text: text.replace("unsettled = 0", "unsettled = 2"),
    lambda text: text.replace("balance_found = 1\n", ""),
    lambda text: text + "latch_rx_early_100 = 300\n",
])
def test_garbled_output_fails(tmp_path, capsys, change):
    text = change(deck_output({"rr": 30.0, "rf": 30.0, "fr": 30.0, "ff": 30.0}))
    status, out = run_main(tmp_path, text, capsys)
    assert status == 1
    assert out.out == ""


@pytest.mark.parametrize("change", [
    lambda text: text.replace("latch_fr_early_1000 = ", "latch_fr_early_1000 = 9"),
    lambda text: text.replace("latch_ff_late_300 = ", "latch_ff_late_300 = 1"),
    lambda text: text.replace("latch_rf_early_100 = ", "latch_rf_early_100 = -"),
])
def test_failed_fit_prints_no_time_constant(tmp_path, capsys, change):
    text = change(deck_output({"rr": 30.0, "rf": 30.0, "fr": 30.0, "ff": 30.0}))
    status, out = run_main(tmp_path, text, capsys)
    assert status == 0
    assert out.out == "tau_fit_ok = 0\n"
    assert "regeneration:" in out.err


def test_too_few_distances():
    with pytest.raises(MeasureError):
        regeneration.time_constant({1.0: 300.0, 0.1: 370.0})


def test_settling_off_the_logarithm_fails():
    with pytest.raises(MeasureError):
        regeneration.time_constant({1.0: 152.6, 0.1: 155.9, 0.01: 155.0 + 20.0})
    with pytest.raises(MeasureError):
        regeneration.time_constant({1.0: 157.3, 0.1: 155.9, 0.01: 428.8})


def test_zero_settle_has_no_slope():
    with pytest.raises(MeasureError):
        regeneration.time_constant({1.0: 0.0, 0.1: 370.0, 0.01: 440.0})
