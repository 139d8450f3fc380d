from pathlib import Path

import numpy as np


def write_raw(path, names, columns, ascii=False, flags="real", points=None, tail=b""):
    """Write a transient raw file the way ngspice does; points and tail can spoil it."""
    columns = [np.asarray(c, dtype=float) for c in columns]
    count = len(columns[0]) if points is None else points
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    kinds = ["time"] + ["current" if n.startswith("i(") else "voltage" for n in names[1:]]
    header += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack(columns)
    if ascii:
        lines = []
        for k, row in enumerate(table):
            lines.append(f" {k}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        body = ("\n".join(lines) + "\n").encode()
        marker = "Values:"
    else:
        body = table.astype("<f8").tobytes()
        marker = "Binary:"
    Path(path).write_bytes(("\n".join(header + [marker]) + "\n").encode() + body + tail)
    return Path(path)
