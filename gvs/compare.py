#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py   largest S-parameter change between two runs of a bench
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from gvs.measure import read_records, read_wrdata


def log_values(path, tag, keys):
    """Complex values of 'tag k1 .. kn re im' log records, by their key fields."""
    rows = read_records(path, tag, keys + 2)
    values = {}
    for row in rows:
        key = tuple(float(field) for field in row[:keys])
        if key in values:
            raise ValueError(f"{path}: two '{tag}' records for {key}")
        values[key] = complex(row[keys], row[keys + 1])
    return values


def wrdata_values(folder, vectors, pattern="*.txt"):
    """Complex values of the named vectors at every point of the wrdata files in folder."""
    folder = Path(folder)
    files = sorted(folder.glob(pattern))
    if not files:
        raise ValueError(f"{folder}: no wrdata files match {pattern}")
    values = {}
    for path in files:
        data = read_wrdata(path, ["frequency"] + list(vectors), complex_names=list(vectors))
        for vector in vectors:
            for frequency, value in zip(np.real(data["frequency"]), data[vector]):
                values[(path.name, vector, float(frequency))] = complex(value)
    return values


def changes(before, after):
    """Gain change in dB and phase change in degrees of each key, after against before."""
    if set(before) != set(after):
        missing = sorted(set(before) ^ set(after), key=str)[:5]
        raise ValueError(f"the two runs hold different records, for example {missing}")
    if not before:
        raise ValueError("no records to compare")
    result = {}
    for key, old in before.items():
        new = after[key]
        if old == 0 or new == 0 or not (np.isfinite(old) and np.isfinite(new)):
            raise ValueError(f"record {key} is zero or not finite in one run")
        ratio = new / old
        result[key] = (20 * np.log10(abs(ratio)), float(np.degrees(np.angle(ratio))))
    return result


def largest(result, index):
    """Signed change of largest magnitude in column index (0 dB, 1 deg) and its key."""
    key = max(sorted(result, key=str), key=lambda item: abs(result[item][index]))
    return result[key][index], key


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest change between two runs of a bench")
    parser.add_argument("kind", choices=["log", "wrdata"])
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("--tag", default="s21", help="record tag in a log")
    parser.add_argument("--keys", type=int, default=2, help="key fields before re and im")
    parser.add_argument("--vectors", nargs="+", default=["S_2_1"], help="wrdata vectors")
    parser.add_argument("--files", default="*.txt", help="wrdata file pattern")
    args = parser.parse_args(argv)
    try:
        if args.kind == "log":
            if args.keys < 1:
                raise ValueError(f"--keys must be at least 1, got {args.keys}")
            before = log_values(args.before, args.tag, args.keys)
            after = log_values(args.after, args.tag, args.keys)
        else:
            before = wrdata_values(args.before, args.vectors, args.files)
            after = wrdata_values(args.after, args.vectors, args.files)
        result = changes(before, after)
    except ValueError as error:
        sys.exit(f"compare.py: {error}")

    db, db_key = largest(result, 0)
    deg, deg_key = largest(result, 1)
    print(f"records = {len(result)}")
    print(f"largest_db = {db:.6f} at {db_key}")
    print(f"largest_deg = {deg:.6f} at {deg_key}")


if __name__ == "__main__":
    main()
