#!/usr/bin/env python3
# Box-method temperature coefficient of VREF from the tc bench's table

import argparse
import csv
import math
import re
import sys

import numpy as np

ROOM_C = 27.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TC_ROW = "tc_box"
TC_UNIT = "ppm/C"

# float() alone would also take nan, inf and 1_000
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class CheckError(Exception):
    pass


def parse_number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"'{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None

    temps = []
    vrefs = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"{path}: line {number}: {len(fields)} columns, expected 2")
        try:
            temp, vref = (parse_number(field) for field in fields)
        except ValueError as error:
            raise CheckError(f"{path}: line {number}: {error}") from None
        temps.append(temp)
        vrefs.append(vref)

    if not temps:
        raise CheckError(f"{path}: empty table")
    return np.array(temps), np.array(vrefs)


def vref_at(temps, vrefs, temp):
    if temp < temps[0] or temp > temps[-1]:
        raise CheckError(f"{temp:g} C is outside the table, {temps[0]:g} C to {temps[-1]:g} C")
    return float(np.interp(temp, temps, vrefs))


def box_tc_ppm(temps, vrefs):
    temps = np.asarray(temps, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    if temps.shape != vrefs.shape or temps.ndim != 1:
        raise CheckError("temperature and VREF lists differ in length")
    if len(temps) < 3:
        raise CheckError(f"{len(temps)} rows, at least 3 needed")
    if not np.all(np.diff(temps) > 0):
        raise CheckError("temperatures are not strictly increasing")

    vref_room = vref_at(temps, vrefs, ROOM_C)
    if vref_room <= 0:
        raise CheckError(f"VREF at {ROOM_C:g} C is {vref_room:g} V, not positive")

    box = float(np.max(vrefs) - np.min(vrefs))
    span = float(temps[-1] - temps[0])
    return box / (vref_room * span) * 1e6


def read_values(path, corner, row=TC_ROW):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None

    if not records:
        raise CheckError(f"{path}: empty file")
    if records[0] != VALUES_HEADER:
        raise CheckError(f"{path}: header is {','.join(records[0])}, expected {','.join(VALUES_HEADER)}")

    found = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise CheckError(f"{path}: line {number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = record
        if name != row or where != corner:
            continue
        if unit != TC_UNIT:
            raise CheckError(f"{path}: line {number}: unit {unit}, expected {TC_UNIT}")
        try:
            found.append(parse_number(text))
        except ValueError as error:
            raise CheckError(f"{path}: line {number}: {error}") from None

    if not found:
        raise CheckError(f"{path}: no {row} row for corner {corner}")
    if len(set(found)) > 1:
        listed = ", ".join(f"{value:g}" for value in sorted(set(found)))
        raise CheckError(f"{path}: {row} for corner {corner} has conflicting values {listed}")
    return found[0]


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Box-method TC of VREF from the tc bench's table")
    parser.add_argument("table", help="wrdata table: temperature in C, VREF in V")
    parser.add_argument("--limit", type=float, metavar="PPM", help="fail above this tc_ppm")
    reference = parser.add_mutually_exclusive_group()
    reference.add_argument("--compare", type=float, metavar="VALUE", help="tc_ppm from elsewhere")
    reference.add_argument("--values", metavar="CSV", help="signoff values.csv holding the tc_box row")
    parser.add_argument("--corner", help="corner of the tc_box row in --values")
    parser.add_argument("--tolerance", type=float, default=0.01, metavar="PPM",
                        help="allowed difference from the compared figure (default 0.01)")
    args = parser.parse_args(argv)

    if args.values is not None and args.corner is None:
        parser.error("--values needs --corner")
    if args.corner is not None and args.values is None:
        parser.error("--corner needs --values")
    for name in ("limit", "compare", "tolerance"):
        value = getattr(args, name)
        if value is not None and not math.isfinite(value):
            parser.error(f"--{name} must be finite")
    if args.tolerance < 0:
        parser.error("--tolerance must not be negative")
    return args


def main(argv=None):
    args = parse_args(argv)

    try:
        temps, vrefs = read_table(args.table)
        try:
            tc_ppm = box_tc_ppm(temps, vrefs)
        except CheckError as error:
            raise CheckError(f"{args.table}: {error}") from None
        reference = args.compare
        if args.values is not None:
            reference = read_values(args.values, args.corner)
    except CheckError as error:
        print(f"box_tc: {error}", file=sys.stderr)
        return 2

    print(f"tc_ppm = {tc_ppm:.6g}")
    status = 0

    if args.limit is not None and tc_ppm > args.limit:
        print(f"tc_ppm {tc_ppm:.6g} exceeds the limit of {args.limit:g} ppm/C")
        status = 1

    if reference is not None:
        difference = abs(tc_ppm - reference)
        if difference > args.tolerance:
            print(f"tc_ppm {tc_ppm:.6g} differs from {reference:g} by {difference:.3g} ppm/C,"
                  f" more than the tolerance of {args.tolerance:g}")
            status = 1
        else:
            print(f"tc_ppm agrees with {reference:g} within {args.tolerance:g} ppm/C")

    return status


if __name__ == "__main__":
    sys.exit(main())
