"""benches/dsl.sp: its own measurement lines run on waveforms with a known step and drift."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "dsl_bench_stub.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block(end=None):
    deck = (ROOT / "benches" / "dsl.sp").read_text()
    block = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    if end is not None:
        block = block.replace("tran 0.2u 6.8m", f"tran 0.2u {end}")
    return block


def run(tmp_path, step, drift, end=None, stub=None):
    text = (stub or STUB.read_text()).replace("STEP", repr(step)).replace("DRIFT", repr(drift))
    deck = tmp_path / "stub.sp"
    deck.write_text(text + "\n" + control_block(end) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    out = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(mode_step_mv|drift_uv) = (\S+)$", out, re.M)}
    return figures, out


def test_known_step_and_drift(tmp_path):
    figures, _ = run(tmp_path, 50e-6, 2e-6)
    assert figures["mode_step_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["drift_uv"] == pytest.approx(2.0, rel=0.02)


def test_negative_step_and_drift_print_magnitudes(tmp_path):
    figures, _ = run(tmp_path, -50e-6, -0.5e-6)
    assert figures["mode_step_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["drift_uv"] == pytest.approx(0.5, rel=0.02)


def test_run_ending_before_the_drift_window_gives_no_drift(tmp_path):
    figures, out = run(tmp_path, 50e-6, 2e-6, end="1m")
    assert "drift_uv" not in figures
    assert "the drift measures failed" in out
    assert figures["mode_step_mv"] == pytest.approx(0.5, rel=0.02)


def test_run_ending_before_the_switch_gives_nothing(tmp_path):
    figures, out = run(tmp_path, 50e-6, 2e-6, end="0.25m")
    assert figures == {}
    assert "the mode-step measures failed" in out


def test_missing_output_node_gives_no_drift(tmp_path):
    stub = STUB.read_text().replace("VDP vdp 0", "VDQ vdq 0")
    figures, _ = run(tmp_path, 50e-6, 2e-6, stub=stub)
    assert "drift_uv" not in figures
