"""Every command fails, loudly and with no figure, on a missing or garbled input."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.io import write_wrdata  # noqa: E402

DT = 1e-6
BENCHES = {   # command: file, columns, length of a good file
    "chain": ("chain.txt", ("vout", "vs", "idd"), 7.1e-3),
    "quiet": ("quiet.txt", ("vout",), 3.1e-3),
    "zin": ("zin.txt", ("vpin", "iin"), 12.1e-3),
}


def good(bench, t_end=None):
    _, names, length = BENCHES[bench]
    t = np.arange(int(round((t_end or length) / DT)) + 1) * DT
    cols = {"time": t}
    f = 100 if bench == "zin" else 200
    for k, name in enumerate(names):
        cols[name] = 1e-3 * np.sin(2 * np.pi * f * t + k) + 1e-6 * (k + 1)
    return cols


def run(bench, folder):
    return subprocess.run([sys.executable, "-m", f"meas.{bench}", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def lines_of(tmp_path, bench):
    fname = BENCHES[bench][0]
    write_wrdata(tmp_path / fname, good(bench))
    if bench == "chain":   # its companion on the simulator's own points, left good
        t = np.cumsum(np.tile([0.3e-6, 0.9e-6], 3600))
        write_wrdata(tmp_path / "chain_raw.txt", {"time": t, "vg": 1e-4 + 0 * t, "vo": 1e-3 * np.sin(1e5 * t)})
    if bench == "quiet":
        t = np.cumsum(np.tile([0.3e-6, 0.9e-6], 2600))
        write_wrdata(tmp_path / "quiet_raw.txt", {"time": t, "vo": 1e-3 * np.sin(1e5 * t)})
    return tmp_path / fname, (tmp_path / fname).read_text().splitlines(keepends=True)


def garble(kind, path, lines, bench):
    if kind == "missing file":
        path.unlink()
    elif kind == "empty file":
        path.write_text("")
    elif kind == "header only":
        path.write_text(lines[0])
    elif kind == "non-number":
        row = lines[500].split()
        row[1] = "1.0e-03x"
        path.write_text("".join(lines[:500] + ["  ".join(row) + "\n"] + lines[501:]))
    elif kind == "short row":
        path.write_text("".join(lines[:500] + ["  ".join(lines[500].split()[:-1]) + "\n"] + lines[501:]))
    elif kind == "missing column":
        cols = good(bench)
        cols.pop(BENCHES[bench][1][-1])
        write_wrdata(path, cols)
    elif kind == "no header":
        path.write_text("".join(lines[1:]))
    elif kind in ("NaN", "inf"):
        cols = good(bench)
        cols[BENCHES[bench][1][0]][3000] = np.nan if kind == "NaN" else np.inf
        write_wrdata(path, cols)
    elif kind == "non-uniform":
        cols = good(bench)
        cols["time"][2000:] += 0.3 * DT
        write_wrdata(path, cols)
    elif kind == "window not covered":
        write_wrdata(path, good(bench, t_end=BENCHES[bench][2] - 0.5e-3))
    return path


MESSAGES = {"missing file": "no such file", "empty file": "empty file", "header only": "header only",
            "non-number": "garbled", "short row": "garbled", "missing column": "missing column",
            "no header": "expected 'time'", "NaN": "NaN or inf", "inf": "NaN or inf",
            "non-uniform": "non-uniform", "window not covered": "window not covered"}


@pytest.mark.parametrize("kind", list(MESSAGES))
@pytest.mark.parametrize("bench", list(BENCHES))
def test_garbled_input_fails(tmp_path, bench, kind):
    path, lines = lines_of(tmp_path, bench)
    garble(kind, path, lines, bench)
    r = run(bench, tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
    assert f"meas.{bench}: error:" in r.stderr and MESSAGES[kind] in r.stderr, r.stderr


@pytest.mark.parametrize("bench", list(BENCHES))
def test_good_file_passes(tmp_path, bench):
    lines_of(tmp_path, bench)
    if bench == "chain":   # chain needs vs to carry its 0.5 mV tone
        cols = good(bench)
        cols["vs"] = 0.5e-3 * np.sin(2 * np.pi * 200 * cols["time"])
        write_wrdata(tmp_path / "chain.txt", cols)
    r = run(bench, tmp_path)
    assert r.returncode == 0, r.stderr


def test_zin_without_a_100hz_current_fails(tmp_path):
    cols = good("zin")
    cols["iin"] = 1e-9 * np.sin(2 * np.pi * 200 * cols["time"]) + 1e-10
    write_wrdata(tmp_path / "zin.txt", cols)
    r = run("zin", tmp_path)
    assert r.returncode != 0 and "no 100 Hz component in iin" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("bench", list(BENCHES))
def test_no_run_folder_fails(tmp_path, bench):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", f"meas.{bench}"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "no run folder" in r.stderr and r.stdout == ""
    r = run(bench, tmp_path / "absent")
    assert r.returncode != 0 and "no such run folder" in r.stderr


def test_fold_garbled(tmp_path):
    path = tmp_path / "n.txt"
    f = np.geomspace(0.1, 1e6, 300)
    write_wrdata(path, {"frequency": f, "s_gm1": np.full_like(f, 1e-15)})
    r = subprocess.run([sys.executable, "-m", "model.fold", str(path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "missing column s_base" in r.stderr and r.stdout == ""
    r = subprocess.run([sys.executable, "-m", "model.fold", str(tmp_path / "absent.txt")], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "no such file" in r.stderr and r.stdout == ""
