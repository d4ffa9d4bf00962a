import shutil
import subprocess

import numpy as np
import pytest

from naklock import channel

UI = 800e-12
EDGE_RAMP = 100e-12 / 0.6      # 0 to 100 % of a 100 ps 20-80 % edge


def run_ngspice(tmp_path, body, analysis, vectors):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    data = tmp_path / "out.txt"
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "channel check",
        f".include {channel.NETLIST}",
        body,
        "Rsp sp txp 50",
        "Rsn sn txn 50",
        "Xchannel txp txn rxp rxn channel",
        "Rlp rxp 0 50",
        "Rln rxn 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {data} {vectors}",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert data.exists(), "ngspice wrote no data\n" + result.stdout + result.stderr
    rows = data.read_text().splitlines()[1:]
    table = np.array([[float(x) for x in row.split()] for row in rows])
    assert table.ndim == 2 and len(table) > 0, "ngspice data unreadable"
    return table


# COMPUTED LOSS

def test_loss_at_625_mhz():
    loss = -20 * np.log10(abs(channel.s21([625e6])[0]))
    assert abs(loss - 15.0) <= 0.2


def test_loss_rises_with_frequency():
    frequency = np.array([10e6, 100e6, 625e6, 1.25e9, 3e9])
    loss = -20 * np.log10(abs(channel.s21(frequency)))
    assert np.all(np.diff(loss) > 0)
    assert 1.0 < loss[0] < 4.0         # trace DC resistance of about 8 ohm a leg
    assert 20.0 < loss[3] < 30.0


def test_ladder_fits_follow_targets():
    frequency = np.logspace(7, np.log10(5e9), 50)
    omega = 2 * np.pi * frequency
    resistance, inductance = channel.skin_cells()
    cells = [("RL", r, l) for r, l in zip(resistance, inductance)]
    skin = channel._parts_impedance(cells, omega)
    assert np.max(np.abs(skin.real / np.sqrt(frequency) - 1)) < 0.05
    _, capacitance, _, _ = channel.line_constants()
    branches = [("RC", r, c) for r, c in zip(*channel.dielectric_branches(capacitance))]
    conductance = channel._parts_admittance(branches, omega).real
    tangent = conductance / (omega * capacitance)
    assert np.max(np.abs(tangent / channel.LOSS_TANGENT - 1)) < 0.1


# NETLIST

def test_committed_netlist_is_current():
    assert channel.NETLIST.read_text() == channel.netlist_text()


def test_netlist_form():
    text = channel.NETLIST.read_text()
    lines = text.splitlines()
    assert "python3 -m naklock.channel" in lines[0] and "Do not edit" in lines[0]
    assert ".subckt channel txp txn rxp rxn" in lines
    for banned in ("ltra", "txl", "cpl"):
        assert banned not in text.lower()
    tlines = [line for line in lines if line.startswith("T")]
    assert len(tlines) == 1 and "z0=50" in tlines[0] and "rel=10" in tlines[0]


# NGSPICE AGAINST THE COMPUTED S21

def test_spice_ac_matches_computed(tmp_path):
    body = "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac -1"
    table = run_ngspice(tmp_path, body, "ac lin 80 25e6 2e9", "v(rxp) v(rxn)")
    # wrdata gives frequency, then real and imaginary parts of each vector
    frequency = table[:, 0]
    assert len(frequency) == 80 and abs(frequency[-1] - 2e9) < 1
    spice = (table[:, 1] + 1j * table[:, 2]) - (table[:, 3] + 1j * table[:, 4])
    computed = channel.s21(frequency)
    error_db = 20 * np.log10(np.abs(spice)) - 20 * np.log10(np.abs(computed))
    assert np.max(np.abs(error_db)) < 0.1, error_db
    error_phase = np.degrees(np.angle(spice / computed))
    assert np.max(np.abs(error_phase)) < 2.0, error_phase


def trapezoid_spectrum(frequency, amplitude, width, ramp, centre):
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * ramp)
            * np.exp(-2j * np.pi * frequency * centre))


def fft_pulse_response(step, points, amplitude, width, ramp, centre):
    frequency = np.fft.rfftfreq(points, step)
    response = np.empty(frequency.size, dtype=complex)
    response[1:] = channel.s21(frequency[1:])
    # The board capacitors' 10 us droop is far below this window's resolution, so the
    # DC bin takes the DC-coupled limit rather than zero.
    response[0] = channel.s21([1e3], coupling=False)[0].real
    spectrum = trapezoid_spectrum(frequency, amplitude, width, ramp, centre) * response / 2
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def test_spice_pulse_matches_fft(tmp_path):
    start = 0.5e-9
    ramp = EDGE_RAMP
    width = UI
    centre = start + ramp / 2 + width / 2
    times = [0, start, start + ramp, start + width, start + width + ramp]
    levels = [0, 0, 1, 1, 0]
    pwl_p = " ".join(f"{t:g} {0.5 * v:g}" for t, v in zip(times, levels))
    pwl_n = " ".join(f"{t:g} {-0.5 * v:g}" for t, v in zip(times, levels))
    body = f"Vp sp 0 PWL({pwl_p})\nVn sn 0 PWL({pwl_n})"
    stop = 20e-9
    table = run_ngspice(tmp_path, body, f"tran 2p {stop:g} 0 2p", "v(rxp) v(rxn)")
    spice_time = table[:, 0]
    spice = table[:, 1] - table[:, 2]

    step = 2e-12
    fft_time, fft = fft_pulse_response(step, 2**15, 1.0, width, ramp, centre)
    window = fft_time <= stop
    fft_time, fft = fft_time[window], fft[window]
    spice_on_grid = np.interp(fft_time, spice_time, spice)

    peak = fft.max()
    assert peak > 0.05
    assert abs(spice_on_grid.max() - peak) < 0.02 * peak
    assert abs(fft_time[np.argmax(spice_on_grid)] - fft_time[np.argmax(fft)]) < 20e-12
    rms = np.sqrt(np.mean((spice_on_grid - fft) ** 2))
    assert rms < 0.02 * peak
