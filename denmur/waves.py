import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """The named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script: print its figures, or say why not and exit non-zero."""
    try:
        for name, value in measure(run_folder()).items():
            figure(name, value)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
