#!/usr/bin/env python3
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

KINDS = [
    ("inverting", "single-stage inverting"),
    ("buffer", "buffer"),
    ("isolation_data", "isolation data"),
    ("isolation_enable", "isolation enable"),
    ("register", "register clock to output"),
]
COLUMNS = [("delay", "rise"), ("delay", "fall"), ("transition", "rise"), ("transition", "fall")]
FIELDS = ["kind", "quantity", "edge", "error_percent"]


def fail(message):
    sys.exit(f"histograms: {message}")


def read_errors(path):
    errors = {(kind, quantity, edge): [] for kind, _ in KINDS for quantity, edge in COLUMNS}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [field for field in FIELDS if field not in (reader.fieldnames or [])]
            if missing:
                fail(f"{path}: no column {', '.join(missing)}")
            for row in reader:
                key = (row["kind"], row["quantity"], row["edge"])
                if key not in errors:
                    fail(f"{path} line {reader.line_num}: class {' '.join(key)} has no panel")
                try:
                    errors[key].append(float(row["error_percent"]))
                except (TypeError, ValueError):
                    fail(f"{path} line {reader.line_num}: error_percent '{row['error_percent']}' is not a number")
    except OSError as error:
        fail(str(error))
    if not any(errors.values()):
        fail(f"{path}: no rows")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Histograms of the reference errors, one panel per arc class")
    parser.add_argument("--errors", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    errors = read_errors(args.errors)

    # PANELS
    figure, axes = plt.subplots(len(KINDS), len(COLUMNS), figsize=(16, 16), squeeze=False)
    for row, (kind, title) in enumerate(KINDS):
        for column, (quantity, edge) in enumerate(COLUMNS):
            axis = axes[row][column]
            values = errors[(kind, quantity, edge)]
            axis.set_title(f"{title}, {quantity}, {edge} ({len(values)} rows)", fontsize=10)
            if not values:
                axis.text(0.5, 0.5, "no rows", ha="center", va="center", transform=axis.transAxes, color="grey")
                axis.set_xticks([])
                axis.set_yticks([])
                continue
            axis.hist(values, bins=40, color="tab:blue", edgecolor="white", linewidth=0.3)
            axis.axvline(0.0, color="black", linewidth=0.8)
            axis.tick_params(labelsize=8)
            axis.set_xlabel("(own − kit) / kit, %", fontsize=9)
            if column == 0:
                axis.set_ylabel("table points", fontsize=9)

    figure.suptitle(f"Error of our tt tables against the kit's tt tables, {args.run}", fontsize=13)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    try:
        figure.savefig(args.out, dpi=100)
    except OSError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
