#!/usr/bin/env python3
"""Scan candidate domain multiples on the training half of the delay-table grid."""
import argparse
import csv
import math
import sys

import numpy as np

ZETA_NODES = np.array([-1.05, -0.75, -0.5, -0.25, 0, 0.15, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0])
SLEW_NODES = np.array([0, 0.03, 0.1, 0.25, 0.45, 0.6, 0.75, 0.9, 0.97, 1])
OUTPUTS = ("delay", "transition", "delay90")


def read_rows(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["role"] == "train" and row["step"] == "0"]
    if not rows:
        sys.exit(f"{path}: no training ramps")
    for row in rows:
        for key in ("transition", "b1", "b2", "zeta", "flight_time", "inductive_b2", "lumped_b2", "slew"):
            row[key] = float(row[key])
        for output in OUTPUTS:
            row["ref_" + output] = float(row["ref_" + output])
            row["core_" + output] = float(row["core_" + output])
        row["ramp"] = row["transition"] / 0.6
    return rows


def weights(nodes, value):
    index = min(max(np.searchsorted(nodes, value, side="right") - 1, 0), len(nodes) - 2)
    fraction = (value - nodes[index]) / (nodes[index + 1] - nodes[index])
    return ((index, 1 - fraction), (index + 1, fraction))


def worst_error(rows, output):
    # Fit the free nodes and read the training figures' worst error
    matrix = np.zeros((len(rows), len(ZETA_NODES) * len(SLEW_NODES)))
    for number, row in enumerate(rows):
        for zeta_index, zeta_weight in weights(ZETA_NODES, math.log10(row["zeta"])):
            for slew_index, slew_weight in weights(SLEW_NODES, row["slew"]):
                matrix[number, zeta_index * len(SLEW_NODES) + slew_index] += zeta_weight * slew_weight
    free = [column for column in range(matrix.shape[1])
            if matrix[:, column].any() and column % len(SLEW_NODES) != len(SLEW_NODES) - 1]
    target = np.array([row["ref_" + output] / row["core_" + output] - 1 for row in rows])
    solution = np.linalg.lstsq(matrix[:, free], target, rcond=None)[0]
    fitted = matrix[:, free] @ solution
    return max(abs(row["core_" + output] * (1 + q) / row["ref_" + output] - 1) for row, q in zip(rows, fitted))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dump", help="CSV written by kept fit --dump")
    arguments = parser.parse_args()
    rows = [row for row in read_rows(arguments.dump) if row["lumped_b2"] <= 0.05 * row["b2"]]
    under = [row for row in rows if row["zeta"] < 1]
    over = [row for row in rows if row["zeta"] >= 1]

    def rings(row, times):
        return row["ramp"] / 2 >= times * 2 * row["b2"] / row["b1"]

    def flies(row, share, times):
        return row["inductive_b2"] <= share * row["b2"] or row["ramp"] >= times * row["flight_time"]

    # Scan the underdamped multiples with the overdamped rule fixed
    print("underdamped: flight times, ringing time constants, nets kept, worst error by output")
    over_inside = [row for row in over if flies(row, 0.05, 4)]
    for flight, ringing in ((0, 0), (0, 1), (0, 2), (0, 4), (0, 8), (30, 4), (30, 8)):
        kept = [row for row in under if rings(row, ringing) and row["ramp"] >= flight * row["flight_time"]]
        errors = " ".join(f"{output} {100 * worst_error(kept + over_inside, output):.2f}%" for output in OUTPUTS)
        print(f"  {flight:3} {ringing:3} {len(kept):4} of {len(under)}  {errors}")

    # Scan the overdamped multiples with the underdamped rule fixed
    print("overdamped: inductive share, flight times, nets kept, worst error by output")
    under_inside = [row for row in under if rings(row, 4)]
    for share, times in ((0.05, 0), (0.05, 2), (0.05, 4), (0.05, 8), (0.1, 4), (0.2, 4)):
        kept = [row for row in over if flies(row, share, times)]
        errors = " ".join(f"{output} {100 * worst_error(kept + under_inside, output):.2f}%" for output in OUTPUTS)
        print(f"  {share:4} {times:3} {len(kept):4} of {len(over)}  {errors}")


if __name__ == "__main__":
    main()
