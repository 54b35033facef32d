"""Raw files for the tests"""

import numpy as np


def write_binary(path, names, columns):
    """Write a binary ngspice raw file of real vectors."""
    points = len(columns[0])
    lines = [
        "Title: test waveform",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Binary:")
    body = np.column_stack(columns).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii") + body)


def write_ascii(path, names, columns):
    """Write an ASCII ngspice raw file of real vectors."""
    points = len(columns[0])
    lines = [
        "Title: test waveform",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
