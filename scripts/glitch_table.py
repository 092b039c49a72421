"""Per-corner table of OUT's edge glitch from the quiet bench's run folders.

    python3 scripts/glitch_table.py SPEC_QUIET_DIR LABEL > table.md

SPEC_QUIET_DIR is a signoff run's spec/quiet folder (build/signoff/commuta/spec/quiet after .ci/run):
one folder a case, named CORNER_voff_V[_sample_N], each with the post.log that meas/glitch.py
writes into. One line a corner and electrode offset: the number of runs (nominal and samples), and
over them the least and greatest out_glitch_mv (largest OUT less its period mean), each edge's
signed glitch area and the greatest difference of the two. A folder without its post.log, or a
post.log without one of the figures, fails the table.
"""
import re
import sys
from pathlib import Path

CASE = re.compile(r"^(?P<corner>.+?)_voff_(?P<voff>-?[0-9.]+)(?:_sample_(?P<sample>\d+))?$")
FIGURES = ("out_glitch_mv", "glitch_rise_signed_mvus", "glitch_fall_signed_mvus", "glitch_diff_mvus")
LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def read_case(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise TableError(f"{folder.name}: no post.log")
    found = {}
    for line in log.read_text().splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in FIGURES:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise TableError(f"{folder.name}: {m.group(1)} = {m.group(2)!r} is not a number")
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise TableError(f"{folder.name}: post.log lacks {', '.join(missing)}")
    return found


def read_runs(spec_dir):
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TableError(f"{spec_dir}: not found")
    groups = {}
    for folder in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        m = CASE.match(folder.name)
        if not m:
            raise TableError(f"{folder.name}: not a CORNER_voff_V[_sample_N] case")
        key = (m.group("corner"), float(m.group("voff")))
        groups.setdefault(key, []).append(read_case(folder))
    if not groups:
        raise TableError(f"{spec_dir}: no runs")
    return groups


def span(values):
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} to {hi:.4g}"


def table(groups, label):
    lines = ["| corner | offset (mV) | runs | out_glitch_mv | rising edge (mV·µs) | falling edge (mV·µs) "
             "| greatest difference (mV·µs) | source |", "|---|---|---|---|---|---|---|---|"]
    for (corner, voff), runs in sorted(groups.items()):
        col = {f: [r[f] for r in runs] for f in FIGURES}
        lines.append(f"| {corner} | {1000 * voff:+.0f} | {len(runs)} | {span(col['out_glitch_mv'])} | "
                     f"{span(col['glitch_rise_signed_mvus'])} | {span(col['glitch_fall_signed_mvus'])} | "
                     f"{max(col['glitch_diff_mvus']):.4g} | {label} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        print(table(read_runs(argv[1]), argv[2]))
    except TableError as e:
        sys.exit(f"glitch_table: {e}")


if __name__ == "__main__":
    main(sys.argv)
