"""Tests of the bench plumbing that needs no simulation."""

import numpy as np
import pytest

from shelf_ladder import bench, measure, spice


def test_code_pins():
    print("code 18 on the five pins")
    assert spice.code_params(18) == {"code0": 0, "code1": 1, "code2": 0, "code3": 0, "code4": 1}
    with pytest.raises(ValueError):
        spice.code_params(32)


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spice.SimulationError):
        spice.RunFolder(tmp_path / "run", tmp_path / "absent.spice", netlist)


def test_probed_cells_break_every_loop(tmp_path):
    print("probes at the seven OTRA outputs and the buffer's feedback")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run = spice.RunFolder(tmp_path / "run", header, netlist)
    bench.probe_cells(run.folder)
    for name, (cell, instance, port, _, _) in bench.PROBES.items():
        text = (run.folder / f"probed_{cell}.spice").read_text()
        line = next(line for line in text.splitlines() if line.startswith(instance + " "))
        assert line.split()[3] == f"{port}_drv"
        assert f"vinj_{name} {port} {port}_drv" in text
    top = (run.folder / "probed_shelf_ladder.spice").read_text()
    assert "xbuffer y3 buffer_fb vout" in top


def test_unsettled_power_up_fails():
    print("a supply current still rising at the end of the run")
    time = np.linspace(0, 40e-6, 4001)
    rising = 1e-3 * (1 + time / 40e-6)
    with pytest.raises(measure.MeasurementError):
        bench.settled_mean(time, rising, 1e-6, "supply current")
    assert bench.settled_mean(time, np.full_like(time, 2e-3), 1e-6, "supply current") == pytest.approx(2e-3)
    with pytest.raises(measure.MeasurementError):
        bench.settled_mean(time, rising, 0.01, "supply current", relative=True)
