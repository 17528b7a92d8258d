"""The transient benches' peak reading, run in ngspice on waveforms whose true peaks are known."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
PEAK_BENCHES = ("glo_change.spice", "mode_change.spice", "compression.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def peak_block(name):
    """The control lines that read every probe's peak: from their comment to the loop's end."""
    deck = (BENCHES / name).read_text()
    start = deck.index("* each peak is the vertex")
    end = deck.index("\nend\n", start) + len("\nend\n")
    return deck[start:end]


def device_block(name):
    """The control lines that take the device peak from the probes' peaks."""
    deck = (BENCHES / name).read_text()
    start = deck.index("let device_peak_v = 0")
    end = deck.index("\n", deck.index("print device_peak_v", start)) + 1
    return deck[start:end]


def run_block(tmp_path, probes, breakpoints=(), step="30p", stop="5n", device=False):
    """Runs the block on probes given as ngspice expressions of time, after a transient of a deck whose only
    source is a PWL at the breakpoints, which sets the time points there; returns the printed figures."""
    pwl = " ".join(f"{t:.9e} {i % 2}" for i, t in enumerate(breakpoints)) or "0 0"
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    deck = f"""peak block on known waveforms
VBRK brk 0 pwl({pwl})
RBRK brk 0 1k
.control
tran {step} {stop} 0 {step}
{lets}
set peaks = ( {" ".join(probes)} )
{peak_block("glo_change.spice")}{device_block("glo_change.spice") if device else ""}foreach probe $peaks
  print {{$probe}}_sample {{$probe}}_at
end
.endc
.end
"""
    (tmp_path / "peaks.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", "peaks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def test_the_benches_read_peaks_alike():
    blocks = {name: peak_block(name) for name in PEAK_BENCHES}
    assert len(set(blocks.values())) == 1, "the peak blocks of the benches differ"
    assert device_block("glo_change.spice") == device_block("mode_change.spice")


def test_a_parabola_on_unequal_points(tmp_path):
    # the three time points 10, 20 and 25 ps around the top: a parabola's own vertex comes back exactly
    top = 1.234567e-9
    breakpoints = [1.2e-9, top - 10e-12, top + 20e-12, top + 25e-12, 1.3e-9]
    figures = run_block(tmp_path, {"bowl": f"1.9 - 1e18*(time - {top})^2"}, breakpoints)
    assert figures["bowl_peak"] == pytest.approx(1.9, abs=1e-9)
    assert figures["bowl_sample"] < 1.9 - 1e-5
    assert figures["bowl_at"] == pytest.approx(top, abs=1e-15)


def test_a_cosine_and_its_second_harmonic(tmp_path):
    # the transients' kind of swing: 2 GHz and its in-phase second harmonic, one top of 1.8 V in the record,
    # midway between two 30 ps samples (ngspice steps 30 ps on from 40.96 ps), where they lie 30 mV under it
    t0 = 0.20596e-9
    swing = f"1 + 0.5*cos(2*pi*2g*(time - {t0})) + 0.3*cos(2*pi*4g*(time - {t0}))"
    figures = run_block(tmp_path, {"swing": swing}, stop="0.4n")
    raw_error = 1.8 - figures["swing_sample"]
    assert raw_error > 0.02
    # midway is the parabola's worst offset too: 2.4 mV under the top, a twelfth of the samples' 30 mV
    assert 0 < 1.8 - figures["swing_peak"] < raw_error / 10
    assert figures["swing_at"] == pytest.approx(t0, abs=1e-15)


def test_a_top_at_the_record_end_keeps_its_sample(tmp_path):
    figures = run_block(tmp_path, {"ramp": "time*1e9", "first": "1 - time*1e9"})
    assert figures["ramp_peak"] == pytest.approx(5.0, abs=1e-9)
    assert figures["ramp_peak"] == figures["ramp_sample"]
    assert figures["first_peak"] == pytest.approx(1.0, abs=1e-12)
    assert figures["first_at"] == 0


def test_a_flat_top_keeps_its_sample(tmp_path):
    figures = run_block(tmp_path, {"flat": "0*time + 0.7"})
    assert figures["flat_peak"] == pytest.approx(0.7, abs=1e-12)
    assert not math.isnan(figures["flat_at"])


def test_the_device_peak_is_the_greatest_vertex_with_the_margin(tmp_path):
    # the higher top midway between two samples, 22.5 mV above them; the lower on a sample
    high, low = 0.20596e-9, 0.19096e-9
    probes = {
        "high": f"1.8 - 1e20*(time - {high})^2",
        "low": f"1.79 - 1e20*(time - {low})^2",
    }
    figures = run_block(tmp_path, probes, stop="0.4n", device=True)
    assert figures["low_sample"] > figures["high_sample"]
    assert figures["device_peak_v"] == pytest.approx(1.8 + 4e-3, abs=1e-9)
    assert figures["device_peak_sample_v"] == figures["low_sample"]
    assert figures["device_peak_ns"] == pytest.approx(high * 1e9, abs=1e-6)
