# ------------------------------------------------------------------------------------------
# test_spice_progress.py  Progress read from a growing raw file
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from hurdle import spice

HEADER = ("Title: * progress case\nPlotname: Transient Analysis\nFlags: real\n"
          "No. Variables: 3\nNo. Points: 0\nVariables:\n\t0\ttime\ttime\n"
          "\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n")


def test_tran_stop(tmp_path: Path):
    deck = tmp_path / "case.sp"
    deck.write_text("* case\nV1 a 0 1\n.tran 1p 4.018399e-07 0 3.3333e-12\n.end\n")
    assert abs(spice.tran_stop(deck) - 4.018399e-07) < 1e-18
    deck.write_text("* case\n.TRAN 1p 17n 8.2n uic\n.end\n")
    assert abs(spice.tran_stop(deck) - 17e-9) < 1e-20
    deck.write_text("* case\n.op\n.end\n")
    assert spice.tran_stop(deck) == 0.0


def test_raw_time_last_whole_point(tmp_path: Path):
    raw = tmp_path / "case.raw"
    assert spice.raw_time(raw) is None

    raw.write_bytes(HEADER.encode())
    assert spice.raw_time(raw) is None

    # three whole points and half of a fourth, as ngspice leaves the file between writes
    points = np.array([[0.0, 0.1, 0.2], [1e-9, 0.3, 0.4], [2.5e-9, 0.5, 0.6]], dtype="<f8")
    raw.write_bytes(HEADER.encode() + points.tobytes() + np.array([3e-9, 0.7], "<f8").tobytes())
    assert spice.raw_time(raw) == 2.5e-9
