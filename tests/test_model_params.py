"""model.params and the model bench's reading of simulations: known netlist, missing or garbled output."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from meas.io import MeasError, write_wrdata  # noqa: E402
from model import params, wake  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_core_caps_from_units_and_wiring():
    text = (CASES / "model_core_caps.spice").read_text()
    assert params.cap_sizes(text) == [(5.0, 5.0), (10.0, 10.0)]
    caps = params.core_caps(text, {(10.0, 10.0): 200e-15, (5.0, 5.0): 50e-15})
    assert caps["cin"] == pytest.approx(3 * 200e-15 + 20e-15 - 4e-15)    # cross wiring subtracts
    assert caps["cfb"] == pytest.approx(50e-15 + 3e-15)
    assert caps["chp"] == pytest.approx(200e-15)
    with pytest.raises(MeasError):                       # a size that was not simulated
        params.core_caps(text, {(10.0, 10.0): 200e-15})


def test_figures_are_read_and_a_garbled_or_missing_one_fails():
    got = params.read_figures("Circuit: x\ncu = 9.99698E-14\nrx   = 2.76e6\n")
    assert got == {"cu": pytest.approx(9.99698e-14), "rx": pytest.approx(2.76e6)}
    with pytest.raises(MeasError):
        params.read_figures("cu = 9.9x\n")
    with pytest.raises(MeasError):
        params.need({"cu": 1e-13}, ["cu", "rx"], "unitcap")
    with pytest.raises(MeasError):
        params.need({"cu": float("nan")}, ["cu"], "unitcap")


def test_a_failing_simulation_fails(tmp_path):
    deck = "* broken\nR1 a 0 1k\nXQ a b nosuchmodel\n.control\nop\necho \"v = 1\"\n.endc\n.end\n"
    with pytest.raises(MeasError):
        params.run_deck(tmp_path, "broken", deck)


def transient_file(path, rst_fall=0.425e-3, fast_fall=1.625e-3, t_end=7.1e-3, switch=1.625e-3):
    t = np.arange(0, t_end + 1e-9, 0.5e-6)
    vs = 0.5e-3 * np.where(t >= 0.1e-3, np.sin(2 * np.pi * 200 * (t - 0.1e-3)), 0)
    out = np.where(t < switch, 0.2, 1.0) * 100 * vs + 0.04
    integ = lambda x: np.concatenate(([0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))  # noqa: E731
    write_wrdata(path, {"time": t, "vo_i": integ(out), "vs_i": integ(vs),
                        "rst_v": np.where(t < rst_fall, 1.8, 0.0), "fast_v": np.where(t < fast_fall, 1.8, 0.0)})


def test_transient_wake_up_of_a_known_waveform(tmp_path):
    path = tmp_path / "model_tran.txt"
    transient_file(path)
    assert bench.wake_of_file(path, wake.Timing()) == pytest.approx(1.625 + 0.1 - 0.1, abs=2e-3)


def test_transient_with_a_wrong_sequencer_fails(tmp_path):
    path = tmp_path / "model_tran.txt"
    transient_file(path, rst_fall=0.325e-3)
    with pytest.raises(MeasError):
        bench.wake_of_file(path, wake.Timing())


def test_transient_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(MeasError):
        bench.wake_of_file(tmp_path / "absent.txt", wake.Timing())
    short = tmp_path / "short.txt"
    transient_file(short, t_end=4e-3)
    with pytest.raises(MeasError):
        bench.wake_of_file(short, wake.Timing())
    garbled = tmp_path / "garbled.txt"
    transient_file(garbled)
    lines = garbled.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        bench.wake_of_file(garbled, wake.Timing())


def test_fixture_names_the_sequencer_image_relative_to_the_run(tmp_path, monkeypatch):
    # ngspice lowercases d_cosim's sim_args: a run folder with capitals must not reach the deck
    root = tmp_path / "Root.CASE"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "build" / "rtl" / "commuta_seq_cosim.vvp").write_text("image")
    (root / "benches" / "bench_fixture.inc").write_text((ROOT / "benches" / "bench_fixture.inc").read_text())
    monkeypatch.setattr(bench, "ROOT", root)
    work = tmp_path / "Run" / "tran"
    work.mkdir(parents=True)
    text = bench.fixture_text(work)
    assert 'sim_args=["commuta_seq_cosim.vvp"]' in text
    assert "Root.CASE" not in text and "$ROOT" not in text
    assert (work / "commuta_seq_cosim.vvp").read_text() == "image"
    bench.fixture_text(work)                      # a second call replaces the link


def test_fixture_fails_without_the_image(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(MeasError, match="make rtl"):
        bench.fixture_text(tmp_path)
