# ------------------------------------------------------------------------------------------
# rawfile.py  ngspice binary raw files: read, and write for test cases
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import numpy as np


def read_raw(path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary raw file (real data), by name in lower case."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: no binary section")
    head = data[:mark].decode("ascii", "replace").splitlines()
    n_var = n_pts = None
    names: list[str] = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            n_var = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_pts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if n_var is None or n_pts is None or len(names) != n_var:
        raise ValueError(f"{path}: header gives {n_var} variables, {len(names)} names")
    body = data[mark + len(b"Binary:\n"):]
    n_pts = min(n_pts, len(body) // (8 * n_var))
    arr = np.frombuffer(body[:8 * n_var * n_pts], dtype="<f8").reshape(n_pts, n_var)
    return {name: arr[:, k] for k, name in enumerate(names)}


def write_raw(path, vectors: dict[str, np.ndarray]) -> None:
    """A binary raw file in ngspice's form (for the tests' own cases)."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if k == 0 else ("current" if "#branch" in name else "voltage")
        head.append(f"\t{k}\t{name}\t{kind}")
    data = np.column_stack([np.asarray(vectors[k], float) for k in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def final_state(w: dict[str, np.ndarray], skip: set[str]) -> dict[str, float]:
    """Node voltages at a run's last time point, by node name, leaving out device-internal
    nodes (with '#') and the nodes in skip (those held by sources)."""
    return {k[2:-1]: float(v[-1]) for k, v in w.items()
            if k.startswith("v(") and "#" not in k and k[2:-1] not in skip}
