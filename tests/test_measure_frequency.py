# S-parameter, stability, noise and supply rejection figures

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

from measure import post, spectrum  # noqa: E402
from measure.data import write_scalars, write_table  # noqa: E402

NGSPICE_TIMEOUT_S = 30
GRID = np.linspace(0.5e9, 20e9, 781)


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S
    )
    assert result.returncode == 0, result.stdout + result.stderr


def figures_of(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    if status != 0:
        assert figures == {}, "a failing bench printed figures"
    print(earlier, end="")
    print(f"{bench}: status {status}, {figures or captured.err.strip().splitlines()[-1]}")
    return status, figures, captured.err


def run_post(monkeypatch, capsys, folder, bench):
    status, figures, error = figures_of(monkeypatch, capsys, folder, bench)

    # Give the gain-switched testbench's low-gain run the same sweep, so each of its figures must
    # equal the amplifier's.
    if bench in ("stab", "noise") and status == 0:
        shutil.copy(folder / f"{bench}.dat", folder / f"{bench}_lg.dat")
        gs_status, gs_figures, _ = figures_of(monkeypatch, capsys, folder, f"{bench}_gs")
        assert gs_status == 0
        for name, value in gs_figures.items():
            assert value == figures[name.split("_", 1)[1]]
    return status, figures, error


def write_op(folder, iref=4e-4, **extra):
    write_scalars(folder / "op.dat", {"iref": iref, "iref_target": 4e-4, **extra})


def write_sparameters(folder, name, frequency, s11, s21, s12=None, s22=None):
    size = len(frequency)
    s12 = np.full(size, 0.01 + 0j) if s12 is None else s12
    s22 = np.full(size, 0.2 + 0j) if s22 is None else s22
    columns = {"frequency": frequency, "s11": s11 + 0j, "s21": s21 + 0j, "s12": s12 + 0j, "s22": s22 + 0j}
    write_table(folder / name, "frequency", columns)


def from_db(values):
    return 10 ** (np.asarray(values, dtype=float) / 20)


def t_pad(loss_db, z0):
    k = 10 ** (loss_db / 20)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


def pad_sparameters(series, shunt, z0=50.0):
    parallel = shunt * (series + z0) / (shunt + series + z0)
    zin = series + parallel
    v1 = zin / (zin + z0)
    v2 = v1 * parallel / zin * z0 / (series + z0)
    return (zin - z0) / (zin + z0), 2 * v2


SP_PAD_DECK = """resistive pad
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 m {series}
R2 m 0 {shunt}
R3 m p2 {series}
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 781 0.5g 20g
let s11 = S_1_1
let s21 = S_2_1
let s12 = S_1_2
let s22 = S_2_2
wrdata {name} s11 s21 s12 s22
.endc
.end
"""


# S-parameters

def test_sp_of_mismatched_pad_from_ngspice(tmp_path, monkeypatch, capsys):
    # a 6 dB pad for 75 ohm, placed between 50 ohm ports
    series, shunt = t_pad(6.0, 75.0)
    run_ngspice(tmp_path, SP_PAD_DECK.format(series=series, shunt=shunt, name="sp.dat"))
    write_op(tmp_path)
    s11, s21 = pad_sparameters(series, shunt)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sp")
    print(f"expected S11 {20 * math.log10(abs(s11)):.4f} dB, S21 {20 * math.log10(abs(s21)):.4f} dB")
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(s21), abs=1e-5)
    assert figures["s21_min_9g25_db"] == pytest.approx(20 * math.log10(s21), abs=1e-5)
    assert figures["s21_1575_db"] == pytest.approx(20 * math.log10(s21), abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=1e-4)
    assert figures["notch_rejection_db"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("early, late", [(11.0, 12.0), (12.0, 11.0)])
def test_sp_picks_worst_gain_and_match_in_either_order(tmp_path, monkeypatch, capsys, early, late):
    s21_db = np.full(len(GRID), 15.0)
    s11_db = np.full(len(GRID), -15.0)
    s21_db[np.isclose(GRID, 4e9)] = early
    s21_db[np.isclose(GRID, 7.5e9)] = late
    s11_db[np.isclose(GRID, 4e9)] = -early
    s11_db[np.isclose(GRID, 7.5e9)] = -late
    write_sparameters(tmp_path, "sp.dat", GRID, from_db(s11_db), from_db(s21_db))
    write_op(tmp_path)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(11.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-11.0, abs=1e-6)


@pytest.mark.parametrize(
    "frequency, counted_main, counted_wide",
    [(3.475e9, False, False), (3.5e9, True, True), (8e9, True, True), (8.025e9, False, True),
     (9.25e9, False, True), (9.275e9, False, False)],
)
def test_sp_band_edges(tmp_path, monkeypatch, capsys, frequency, counted_main, counted_wide):
    s21_db = np.full(len(GRID), 15.0)
    s11_db = np.full(len(GRID), -15.0)
    s21_db[np.isclose(GRID, frequency)] = 5.0
    s11_db[np.isclose(GRID, frequency)] = -2.0
    write_sparameters(tmp_path, "sp.dat", GRID, from_db(s11_db), from_db(s21_db))
    write_op(tmp_path)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(5.0 if counted_main else 15.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-2.0 if counted_main else -15.0, abs=1e-6)
    assert figures["s21_min_9g25_db"] == pytest.approx(5.0 if counted_wide else 15.0, abs=1e-6)


def test_band_edge_tolerance_is_relative_1e_9():
    frequency = np.array([3.5e9 * (1 - 2e-9), 3.5e9 * (1 - 5e-10), 4e9, 5e9, 6e9, 8e9 * (1 + 5e-10), 8e9 * (1 + 2e-9)])
    inside = spectrum.band(frequency, 3.5e9, 8e9)
    print(f"band membership {inside.tolist()}")
    assert inside.tolist() == [False, True, True, True, True, True, False]


def test_notch_rejection_against_in_band_minimum(tmp_path, monkeypatch, capsys):
    s21_db = np.full(len(GRID), 14.0)
    s21_db[np.isclose(GRID, 1.575e9)] = -20.0
    s21_db[np.isclose(GRID, 6e9)] = 12.5
    write_sparameters(tmp_path, "sp.dat", GRID, np.full(len(GRID), 0.1), from_db(s21_db))
    write_op(tmp_path)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 0
    assert figures["s21_1575_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["notch_rejection_db"] == pytest.approx(32.5, abs=1e-6)


def test_1575_is_interpolated_in_db_off_grid():
    frequency = np.array([1.5e9, 1.57e9, 1.58e9, 1.6e9])
    values = np.array([-10.0, -20.0, -30.0, -40.0])
    # Interpolating the magnitude instead would give -23.6 dB.
    assert spectrum.at_frequency(frequency, values, 1.575e9) == pytest.approx(-25.0, abs=1e-9)
    assert spectrum.at_frequency(frequency, values, 1.58e9) == pytest.approx(-30.0, abs=1e-12)


@pytest.mark.parametrize("low, high", [(1.525e9, 20e9), (0.5e9, 9.225e9)])
def test_sp_sweep_must_cover_notch_and_wide_band(tmp_path, monkeypatch, capsys, low, high):
    frequency = GRID[(GRID >= low - 1) & (GRID <= high + 1)]
    write_sparameters(tmp_path, "sp.dat", frequency, np.full(len(frequency), 0.1), np.full(len(frequency), 5.0))
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "does not cover" in error


def test_sp_band_with_four_points_fails(tmp_path, monkeypatch, capsys):
    frequency = np.arange(0.5e9, 10.1e9, 1.5e9)
    write_sparameters(tmp_path, "sp.dat", frequency, np.full(len(frequency), 0.1), np.full(len(frequency), 5.0))
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "fewer than 5" in error


@pytest.mark.parametrize("case, message", [("measure_sp_word.dat", "not a number"), ("measure_sp_nan.dat", "nan")])
def test_sp_garbled_file_fails(tmp_path, monkeypatch, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "sp.dat")
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert message in error


def test_sp_missing_vector_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sp.dat", "frequency", {"frequency": GRID, "s11": GRID * 0 + 0.1j, "s21": GRID * 0 + 4j})
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "lacks s12, s22" in error


def test_sp_zero_gain_fails(tmp_path, monkeypatch, capsys):
    s21 = np.full(len(GRID), 4.0)
    s21[np.isclose(GRID, 5e9)] = 0
    write_sparameters(tmp_path, "sp.dat", GRID, np.full(len(GRID), 0.1), s21)
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "S21 is zero at 5 GHz" in error


# stability

def test_stab_of_matched_pad_from_ngspice(tmp_path, monkeypatch, capsys):
    series, shunt = t_pad(6.0, 50.0)
    run_ngspice(tmp_path, SP_PAD_DECK.format(series=series, shunt=shunt, name="stab.dat"))
    write_op(tmp_path)

    # matched, so K = (1 + |S21|^4) / (2 |S21|^2) and |delta| = |S21|^2
    gain = 10 ** (-6 / 20)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 0
    assert figures["k_min"] == pytest.approx((1 + gain ** 4) / (2 * gain ** 2), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(gain ** 2, rel=1e-6)


def test_rollett_against_hand_values_and_scikit_rf():
    s11, s21, s12, s22 = 0.6j, 3.0, 0.1, -0.5
    # delta = 0.6j * -0.5 - 0.3 = -0.3 - 0.3j, |delta|^2 = 0.18
    # K = (1 - 0.36 - 0.25 + 0.18) / (2 * 0.3) = 0.95
    k, delta = spectrum.rollett(*(np.array([value], dtype=complex) for value in (s11, s21, s12, s22)))
    print(f"K {k[0]:.6f}, |delta| {delta[0]:.6f}")
    assert k[0] == pytest.approx(0.95, rel=1e-12)
    assert delta[0] == pytest.approx(math.sqrt(0.18), rel=1e-12)

    import skrf

    network = skrf.Network(frequency=skrf.Frequency(1, 1, 1, unit="GHz"), s=np.array([[[s11, s12], [s21, s22]]]))
    assert network.stability[0] == pytest.approx(k[0], rel=1e-12)


@pytest.mark.parametrize("worst", [0.5e9, 0.75e9, 19.75e9, 20e9])
def test_stab_picks_least_k_early_or_late(tmp_path, monkeypatch, capsys, worst):
    # S11 = S22 = 0, so K = (1 + |S12 S21|^2) / (2 |S12 S21|)
    product = np.full(len(GRID), 0.1)
    product[np.isclose(GRID, worst)] = 0.5
    product[np.isclose(GRID, 20.5e9 - worst)] = 0.3
    zero = np.zeros(len(GRID))
    write_sparameters(tmp_path, "stab.dat", GRID, zero, product / 0.05, np.full(len(GRID), 0.05), zero)
    write_op(tmp_path)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 0
    assert figures["k_min"] == pytest.approx((1 + 0.25) / 1.0, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.5, rel=1e-6)


def test_stab_zero_reverse_gain_fails(tmp_path, monkeypatch, capsys):
    s12 = np.full(len(GRID), 0.05 + 0j)
    s12[-1] = 0
    write_sparameters(tmp_path, "stab.dat", GRID, np.full(len(GRID), 0.1), np.full(len(GRID), 4.0), s12)
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 1
    assert "K is not defined" in error


def test_stab_sweep_short_of_20ghz_fails(tmp_path, monkeypatch, capsys):
    frequency = GRID[:-1]
    size = len(frequency)
    write_sparameters(tmp_path, "stab.dat", frequency, np.full(size, 0.1), np.full(size, 4.0))
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 1
    assert "does not cover" in error


# noise

NOISE_PAD_DECK = """resistive pad noise
.options sparse
.temp 16.85
V1 in 0 dc 0 ac 1
RS in p1 50
R1 p1 m {series}
R2 m 0 {shunt}
R3 m p2 {series}
RL p2 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) V1 lin 46 3.5g 8g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_noise_figure_of_pad_equals_its_loss(tmp_path, monkeypatch, capsys, loss_db):
    series, shunt = t_pad(loss_db, 50.0)
    run_ngspice(tmp_path, NOISE_PAD_DECK.format(series=series, shunt=shunt))
    write_op(tmp_path, rsource=50.0)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(loss_db, abs=0.05)


def source_noise(factor):
    return np.sqrt(np.asarray(factor) * 4 * spectrum.BOLTZMANN * 290 * 50)


@pytest.mark.parametrize("early, late", [(2.0, 1.5), (1.5, 2.0)])
def test_noise_picks_worst_early_or_late(tmp_path, monkeypatch, capsys, early, late):
    frequency = np.linspace(3e9, 9e9, 61)
    factor = np.full(len(frequency), 1.2)
    factor[np.isclose(frequency, 3.5e9)] = early
    factor[np.isclose(frequency, 8e9)] = late
    factor[np.isclose(frequency, 3.4e9)] = 5.0
    factor[np.isclose(frequency, 8.1e9)] = 5.0
    write_table(tmp_path / "noise.dat", "frequency", {"frequency": frequency, "inoise_spectrum": source_noise(factor)})
    write_op(tmp_path, rsource=50.0)

    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_noise_uses_written_source_resistance(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3.5e9, 8e9, 10)
    write_table(tmp_path / "noise.dat", "frequency", {"frequency": frequency, "inoise_spectrum": source_noise([4.0] * 10)})
    write_op(tmp_path, rsource=25.0)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(8.0), abs=1e-6)


def test_noise_below_source_fails(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3.5e9, 8e9, 10)
    factor = np.full(10, 2.0)
    factor[4] = 0.9
    write_table(tmp_path / "noise.dat", "frequency", {"frequency": frequency, "inoise_spectrum": source_noise(factor)})
    write_op(tmp_path, rsource=50.0)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "below 1" in error


def test_noise_short_sweep_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "measure_noise_short.dat", tmp_path / "noise.dat")
    write_op(tmp_path, rsource=50.0)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "does not cover" in error


def test_noise_without_rsource_fails(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(3.5e9, 8e9, 10)
    write_table(tmp_path / "noise.dat", "frequency", {"frequency": frequency, "inoise_spectrum": source_noise([2.0] * 10)})
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "lacks rsource" in error


# supply rejection

PSRR_DECK = """supply to gate {kind}
VS supply 0 dc 1.2 ac 1
{network}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100k 1g
let vgate = v(gate)
let vsupply = v(supply)
wrdata psrr.dat vgate vsupply
.endc
.end
"""

# Each network has its pole on one edge of the band, so the worst rejection there is 3.01 dB.
PSRR_NETWORKS = {
    "low-pass at 1 MHz": "R1 supply gate 1k\nC1 gate 0 {:.6e}".format(1 / (2 * math.pi * 1e3 * 1e6)),
    "high-pass at 100 MHz": "C1 supply gate {:.6e}\nR1 gate 0 1k".format(1 / (2 * math.pi * 1e3 * 100e6)),
}


@pytest.mark.parametrize("kind", PSRR_NETWORKS)
def test_psrr_of_rc_at_band_edge(tmp_path, monkeypatch, capsys, kind):
    run_ngspice(tmp_path, PSRR_DECK.format(kind=kind, network=PSRR_NETWORKS[kind]))
    write_op(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "psrr")
    assert status == 0
    assert figures["psrr_min_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_psrr_sweep_starting_above_1mhz_fails(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(6.1, 9, 30)
    write_table(tmp_path / "psrr.dat", "frequency",
                {"frequency": frequency, "vgate": frequency * 0 + 0.1j, "vsupply": frequency * 0 + 1 + 0j})
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "psrr")
    assert status == 1
    assert "does not cover" in error


def test_psrr_real_vectors_fail(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(5, 9, 41)
    write_table(tmp_path / "psrr.dat", "frequency", {"frequency": frequency, "vgate": frequency * 0 + 0.1, "vsupply": frequency * 0 + 1})
    write_op(tmp_path)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "psrr")
    assert status == 1
    assert "must be complex" in error
