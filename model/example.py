"""S21 of the example deck beside the sparam bench's: python3 -m model.example LOG VALUES_CSV --corner NAME"""

import argparse
import csv
import re
import sys

from meas.raw import finite_number

S21_LINE = re.compile(r"^\s*s21_db\s*=\s*(\S+)\s*$")


def example_s21(text):
    """The one s21_db that the example deck printed."""
    found = [match.group(1) for match in map(S21_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"the example's log holds {len(found)} lines of s21_db, expected 1")
    return finite_number(found[0], "the example's s21_db")


def bench_s21(rows, corner):
    """Row s21 of signoff's values.csv at one corner."""
    found = [row["value"] for row in rows if row.get("row") == "s21" and row.get("where") == corner]
    if len(found) != 1:
        raise ValueError(f"values.csv holds {len(found)} figures of row s21 at {corner}, expected 1")
    return finite_number(found[0], f"row s21 at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.example")
    parser.add_argument("log")
    parser.add_argument("values")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as stream:
            example = example_s21(stream.read())
        with open(args.values, newline="") as stream:
            bench = bench_s21(list(csv.DictReader(stream)), args.corner)
    except (OSError, ValueError) as error:
        print(f"model example: {error}", file=sys.stderr)
        return 1
    print(f"s21_example_db = {example:.4f}")
    print(f"s21_sparam_db = {bench:.4f}")
    print(f"s21_example_less_sparam_db = {example - bench:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
