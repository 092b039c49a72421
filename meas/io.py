"""ngspice wrdata files in, `name = number` figures out."""
import argparse
import math
import os
import sys
import warnings

import numpy as np


class MeasError(Exception):
    """A file, column or argument that cannot give a figure."""


def read_wrdata(path, columns, scale="time"):
    """The scale and the named columns (None: all) of a wrdata file (wr_singlescale, wr_vecnames).

    Line 1 holds the names, the scale first; every further line holds one number per name.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path) as fh:
        header = fh.readline().split()
        if not header:
            raise MeasError(f"{path}: empty file (no header line)")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")          # loadtxt warns on an empty body
                data = np.loadtxt(fh, ndmin=2)
        except ValueError as err:
            raise MeasError(f"{path}: garbled data: {err}") from None
    if header[0] != scale:
        raise MeasError(f"{path}: first column is '{header[0]}', expected '{scale}' "
                        "(a header line of vector names from wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasError(f"{path}: repeated column name in header: {' '.join(header)}")
    if data.size == 0:
        raise MeasError(f"{path}: header only, no data rows")
    if data.shape[1] != len(header):
        raise MeasError(f"{path}: {data.shape[1]} numbers a row but {len(header)} names in the header")
    if columns is None:                                  # every column the file holds
        columns = header[1:]
    missing = [c for c in columns if c not in header]
    if missing:
        raise MeasError(f"{path}: missing column {', '.join(missing)} (has {' '.join(header)})")
    out = {}
    for name in (scale, *columns):
        col = data[:, header.index(name)]
        bad = np.flatnonzero(~np.isfinite(col))
        if bad.size:
            raise MeasError(f"{path}: NaN or inf in column {name} at data row {bad[0] + 1}")
        out[name] = col
    return out


def write_wrdata(path, columns):
    """Write {name: array} (scale first) in the layout that read_wrdata reads."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], float) for n in names])
    np.savetxt(path, data, fmt="% .8e", delimiter="  ", header="  ".join(names), comments=" ")


def uniform_step(t, path):
    """The time step of a linearized file; fails if time does not rise in equal steps."""
    if t.size < 2:
        raise MeasError(f"{path}: {t.size} row, too short for a time step")
    steps = np.diff(t)
    dt = (t[-1] - t[0]) / (t.size - 1)
    tol = 1e-3 * dt + 1e-8 * np.abs(t).max()   # wrdata prints 9 significant digits
    if dt <= 0 or steps.min() <= 0:
        raise MeasError(f"{path}: time does not rise at data row {int(np.argmin(steps)) + 2}")
    worst = int(np.argmax(np.abs(steps - dt)))
    if abs(steps[worst] - dt) > tol:
        raise MeasError(f"{path}: non-uniform time step ({steps[worst]:.4g} s at data row "
                        f"{worst + 2}, mean {dt:.4g} s): linearize before wrdata")
    return dt


def samples_per(period, dt, what, path):
    """Whole number of samples in one period; fails if the step does not divide it."""
    n = period / dt
    if abs(n - round(n)) > 1e-3 * n or round(n) < 4:
        raise MeasError(f"{path}: time step {dt:.6g} s does not divide the {what} period "
                        f"{period:.6g} s into a whole number (>= 4) of samples")
    return int(round(n))


def run_dir(args):
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    d = args.dir or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("no run folder: give DIR or set SIGNOFF_DIR")
    if not os.path.isdir(d):
        raise MeasError(f"{d}: no such run folder")
    return d


def parser(prog, doc):
    p = argparse.ArgumentParser(prog=f"python3 -m meas.{prog}", description=doc.strip().splitlines()[0])
    p.add_argument("dir", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    return p


def emit(prog, measure, args):
    """Run measure(args) -> [(name, value)], print the figures; exit status 2 on any failure."""
    try:
        figures = measure(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"figure {name} is not a finite number ({value})")
    except MeasError as err:
        print(f"meas.{prog}: error: {err}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0
