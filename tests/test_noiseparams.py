import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towba import noiseparams
from towba.__main__ import main
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "noise_params.spice"


def bench_set():
    """The bench's frequencies and source reflections, read from its deck."""
    deck = BENCH.read_text()
    frequencies = [float(field) for field in re.search(r"^\s*foreach f (.+)$", deck, re.M).group(1).split()]
    magnitude = re.search(r"^compose magnitude values (.+)$", deck, re.M).group(1).split()
    angle = re.search(r"^compose angle values (.+)$", deck, re.M).group(1).split()
    reflections = [float(m) * np.exp(1j * np.radians(float(a))) for m, a in zip(magnitude, angle, strict=True)]
    return frequencies, np.array(reflections)


def bench_elements(frequency, reflection):
    """Series R, L and C as the deck sets them for one reflection."""
    omega = 2 * np.pi * frequency
    impedance = 50 * (1 + reflection) / (1 - reflection)
    reactance = impedance.imag
    if reactance < -1:
        return impedance.real, 0.0, -1 / (omega * reactance)
    return impedance.real, (reactance + 1) / omega, 1 / omega


def bench_admittances(frequency):
    _, reflections = bench_set()
    elements = np.array([bench_elements(frequency, reflection) for reflection in reflections])
    return noiseparams.source_admittance(frequency, *elements.T)


# a two-port of noise voltage and current, correlated: Rn, the uncorrelated part's Gu and the
# correlation admittance Yc give F = 1 + (Gu + Rn |Ys + Yc|^2) / Gs, and in closed form
# Gopt = sqrt(Gu / Rn + Gc^2), Bopt = -Bc and Fmin = 1 + 2 Rn (Gc + Gopt)
RN, GU, YC = 35.0, 2.0e-3, complex(4.0e-3, -9.0e-3)


def correlated_factor(source_admittance):
    ys = np.asarray(source_admittance)
    return 1 + (GU + RN * np.abs(ys + YC) ** 2) / ys.real


def correlated_parameters():
    g_opt = math.sqrt(GU / RN + YC.real**2)
    y_opt = complex(g_opt, -YC.imag)
    return 10 * math.log10(1 + 2 * RN * (YC.real + g_opt)), noiseparams.gamma(y_opt), RN


def test_bench_set_is_the_centre_and_five_off_a_circle():
    frequencies, reflections = bench_set()
    assert len(frequencies) == 8 and frequencies[0] == 100e6 and frequencies[-1] == 3e9 and 1e9 in frequencies
    assert reflections[0] == 0 and reflections.size == 6
    for frequency in frequencies:
        # the elements give the reflections at every frequency, as fixed L and C would not
        assert np.allclose(noiseparams.gamma(bench_admittances(frequency)), reflections, atol=1e-12)


@pytest.mark.parametrize("frequency", bench_set()[0])
def test_correlated_two_port_at_the_bench_set(frequency):
    ys = bench_admittances(frequency)
    fit = noiseparams.fit(ys, correlated_factor(ys), frequency)
    nfmin_db, gamma_opt, rn = correlated_parameters()
    assert fit.nfmin_db == pytest.approx(nfmin_db, abs=1e-9)
    assert abs(fit.gamma_opt - gamma_opt) < 1e-9
    assert fit.rn_ohm == pytest.approx(rn, rel=1e-9)
    assert fit.rn == pytest.approx(rn / 50, rel=1e-9)
    assert fit.rank == 4 and fit.condition < 30 and fit.residual_db < 1e-9 and fit.sources == 6
    # the closed form itself, which a direct search of F over Ys finds too
    assert nfmin_db == pytest.approx(2.7385, abs=1e-4)
    assert abs(gamma_opt) == pytest.approx(0.4864, abs=1e-4)
    assert fit.gamma_opt_deg == pytest.approx(-55.67, abs=0.01)


def test_closed_form_is_the_least_noise_factor():
    nfmin_db, gamma_opt, _ = correlated_parameters()
    y_opt = noiseparams.admittance(gamma_opt)
    assert correlated_factor([y_opt]) == pytest.approx(10 ** (nfmin_db / 10), rel=1e-12)
    steps = y_opt + 1e-4 * np.exp(1j * np.linspace(0, 2 * np.pi, 12, endpoint=False))
    assert (correlated_factor(steps) > 10 ** (nfmin_db / 10)).all()


def test_sign_and_scale_are_seen():
    ys = bench_admittances(1e9)
    fit = noiseparams.fit(ys, correlated_factor(ys), 1e9)
    # Yc's susceptance the other way turns Gamma_opt's angle over, and twice Rn is not the fit
    mirrored = 1 + (GU + RN * np.abs(ys + np.conj(YC)) ** 2) / ys.real
    assert noiseparams.fit(ys, mirrored, 1e9).gamma_opt_deg == pytest.approx(-fit.gamma_opt_deg, abs=1e-6)
    doubled = 1 + (GU + 2 * RN * np.abs(ys + YC) ** 2) / ys.real
    assert noiseparams.fit(ys, doubled, 1e9).rn_ohm == pytest.approx(2 * RN, rel=1e-9)


def test_form_round_trip():
    ys = bench_admittances(2e9)
    factor = noiseparams.noise_factor(1.7, 0.35 * np.exp(1j * np.radians(-60)), 22.0, ys)
    fit = noiseparams.fit(ys, factor, 2e9)
    assert fit.nfmin_db == pytest.approx(1.7, abs=1e-9)
    assert fit.gamma_opt_mag == pytest.approx(0.35, abs=1e-9)
    assert fit.gamma_opt_deg == pytest.approx(-60, abs=1e-7)
    assert fit.rn_ohm == pytest.approx(22.0, rel=1e-9)
    assert fit.y_opt == pytest.approx(noiseparams.admittance(fit.gamma_opt))


def ring(magnitude, count=5, turn=0):
    return magnitude * np.exp(1j * np.radians(turn + 360 * np.arange(count) / count))


@pytest.mark.parametrize(
    "reflections",
    [
        ring(0.4),
        ring(0.3, 6, 15),
        # resistors alone: the line Bs = 0
        np.array([0, 0.3, -0.3, 0.5, -0.5]),
        # 50 ohm with series reactances: the circle Re(Zs) = 50 ohm
        np.array([(z - 50) / (z + 50) for z in (50, 50 + 20j, 50 - 20j, 50 + 60j, 50 - 70j)]),
    ],
    ids=["ring of five", "ring of six", "resistors", "50 ohm with reactances"],
)
def test_sources_on_one_circle_or_line_are_refused(reflections):
    ys = noiseparams.admittance(reflections)
    with pytest.raises(MeasurementError, match="rank 3 of 4"):
        noiseparams.fit(ys, correlated_factor(ys), 1e9)


def test_near_singular_set_is_refused():
    reflections = ring(0.4)
    reflections[-1] *= 1.0025
    ys = noiseparams.admittance(reflections)
    with pytest.raises(MeasurementError, match=r"condition number .* is over 1000"):
        noiseparams.fit(ys, correlated_factor(ys), 1e9)


def test_ring_with_its_centre_is_fitted():
    ys = noiseparams.admittance(np.concatenate([[0], ring(0.4, 4)]))
    fit = noiseparams.fit(ys, correlated_factor(ys), 1e9)
    assert fit.rn_ohm == pytest.approx(RN, rel=1e-9)


@pytest.mark.parametrize("step_db, refused", [(0.001, False), (0.05, True)])
def test_residual_over_the_bound_is_refused(step_db, refused):
    ys = bench_admittances(1e9)
    factor = correlated_factor(ys)
    factor[3] *= 10 ** (step_db / 10)
    if refused:
        with pytest.raises(MeasurementError, match="largest residual .* over 0.01 dB"):
            noiseparams.fit(ys, factor, 1e9)
    else:
        assert noiseparams.fit(ys, factor, 1e9).residual_db < 0.001


@pytest.mark.parametrize(
    "ys, factor, fault",
    [
        (np.full(4, 0.02), np.full(4, 2.0), "4 sources"),
        (np.full(5, 0.02), np.full(6, 2.0), "one noise factor"),
        (np.array([0.02, 0.01, np.nan, 0.03, 0.04]), np.full(5, 2.0), "finite"),
        (np.array([0.02, -0.01, 0.01j, 0.03, 0.04]), np.full(5, 2.0), "conductance"),
        (bench_admittances(1e9), np.array([2, 2, 2, 0.5, 2, 2.0]), "below 1"),
    ],
)
def test_refuses_bad_input(ys, factor, fault):
    with pytest.raises(MeasurementError, match=fault):
        noiseparams.fit(ys, factor, 1e9)


def test_unphysical_fit_is_refused():
    # a noise factor that falls as the source moves away from 50 ohm in every direction has Rn below 0
    ys = bench_admittances(1e9)
    factor = 4 - np.abs(noiseparams.gamma(ys)) ** 2
    with pytest.raises(MeasurementError, match="Rn comes out"):
        noiseparams.fit(ys, factor, 1e9)


# the pad of tests/cases/noise_params_pad.spice: Z = 20 ohm + 3 nH in series, then 40 ohm to ground,
# whose input noise is en = en1 + Z in2 and in = in2, so that Rn = R1 + |Z|^2 G2, Yc = G2 Z* / Rn
# and Gu = G2 R1 / Rn
def pad_parameters(frequency, r1=20.0, inductance=3e-9, r2=40.0):
    z = r1 + 2j * np.pi * frequency * inductance
    g2 = 1 / r2
    rn = r1 + abs(z) ** 2 * g2
    yc = g2 * np.conj(z) / rn
    gu = g2 * r1 / rn
    g_opt = math.sqrt(gu / rn + yc.real**2)
    fmin = 1 + 2 * rn * (yc.real + g_opt)
    return 10 * math.log10(fmin), noiseparams.gamma(complex(g_opt, -yc.imag)), rn


def check_pad(fits):
    assert [fit.frequency for fit in fits] == bench_set()[0]
    for fit in fits:
        nfmin_db, gamma_opt, rn = pad_parameters(fit.frequency)
        # ngspice's Boltzmann constant differs from CODATA 2018's in the seventh digit
        assert fit.nfmin_db == pytest.approx(nfmin_db, abs=1e-5)
        assert abs(fit.gamma_opt - gamma_opt) < 1e-5
        assert fit.rn_ohm == pytest.approx(rn, rel=1e-5)
        assert fit.rank == 4 and fit.residual_db < 1e-6


def test_pad_table():
    # the table the bench wrote in ngspice 45 on the pad
    check_pad(noiseparams.fit_table(CASES / "noise_params_pad.txt"))


def test_bench_in_ngspice_on_the_pad(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(BENCH, tmp_path / "noise_params.spice")
    shutil.copy(CASES / "noise_params_pad.spice", tmp_path / "towba_amp.spice")
    run = subprocess.run(
        ["ngspice", "-b", "noise_params.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()
    check_pad(noiseparams.fit_table(tmp_path / "noise_params.txt"))


def test_source_admittance():
    # 50 ohm with 1 nH and 10 pF at their resonance
    resonance = 1 / (2 * math.pi * math.sqrt(1e-9 * 10e-12))
    assert noiseparams.source_admittance(resonance, 50.0, 1e-9, 10e-12) == pytest.approx(0.02)
    assert noiseparams.gamma(noiseparams.source_admittance(1e9, 50.0, 0.0, 1 / (2 * math.pi * 1e9 * 50))) == (
        pytest.approx(complex(0.2, -0.4))
    )


@pytest.mark.parametrize(
    "name, fault",
    [
        ("noise_params_ring.txt", "1 GHz: the sources give rank 3 of 4"),
        ("noise_params_bench_error.txt", "1 GHz: largest residual"),
        ("noise_params_four_sources.txt", "1.5 GHz: 4 sources, 5 or more needed"),
        ("noise_params_no_capacitance.txt", "no column capacitance"),
        ("noise_params_short_row.txt", "line 5: 5 fields"),
        ("table_nan.txt", "too few data rows"),
        ("noise_1g.txt", "too few data rows"),
        ("no_such_table.txt", "no such file"),
    ],
)
def test_garbled_table(name, fault):
    with pytest.raises(MeasurementError, match=fault) as error:
        noiseparams.fit_table(CASES / name)
    assert name in str(error.value)


def figures(capsys, *argv):
    status = main(["noiseparams", *map(str, argv)])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_command(capsys):
    status, printed, err = figures(capsys, CASES / "noise_params_pad.txt")
    assert status == 0 and err == ""
    for label in ("100mhz", "200mhz", "500mhz", "1g", "1500mhz", "2g", "2500mhz", "3g"):
        for name in (
            f"nfmin_{label}_db", f"gamma_opt_mag_{label}", f"gamma_opt_deg_{label}", f"rn_{label}_ohm",
            f"rn_{label}", f"fit_rank_{label}", f"fit_condition_{label}", f"fit_residual_{label}_db",
        ):
            assert name in printed
    nfmin_db, gamma_opt, rn = pad_parameters(1e9)
    assert float(printed["nfmin_1g_db"]) == pytest.approx(nfmin_db, abs=1e-4)
    assert float(printed["gamma_opt_deg_1g"]) == pytest.approx(math.degrees(np.angle(gamma_opt)), abs=1e-3)
    assert float(printed["rn_1g_ohm"]) == pytest.approx(rn, rel=1e-5)
    assert printed["fit_rank_min"] == "4" and printed["fit_frequencies"] == "8"
    assert float(printed["fit_residual_max_db"]) < 1e-6


@pytest.mark.parametrize("name", ["noise_params_ring.txt", "noise_params_bench_error.txt", "no_such_table.txt"])
def test_command_refuses(capsys, name):
    status, printed, err = figures(capsys, CASES / name)
    assert status == 2 and printed == {}
    assert err.startswith("error: ") and err.count("\n") == 1
