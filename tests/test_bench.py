"""Tests of the bench plumbing that needs no simulation."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from shelf_ladder import bench, loops, measure, rawfile, spice

CASES = Path(__file__).parent / "cases"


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
    print("probes at the seven OTRA outputs, the buffer's feedback and the gates of tune_gen's two loops")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run = spice.RunFolder(tmp_path / "run", header, netlist)
    loops.write_cells(run)
    for name, loop in loops.OUTPUT_LOOPS.items():
        text = (run.folder / f"probed_{loop.cell}.spice").read_text()
        line = next(line for line in text.splitlines() if line.startswith(loop.instance + " "))
        assert line.split()[3] == f"{loop.port}_drv"
        assert f"vinj_{name} {loop.port} {loop.port}_drv" in text
    top = (run.folder / "probed_shelf_ladder.spice").read_text()
    assert "xbuffer y3 buffer_fb vout" in top
    assert "tune_gen_xtune_probed" in top
    copy = (run.folder / "looped_0.spice").read_text()
    assert copy.count(".subckt tune_gen_xtune_probed") == 1
    assert "vinj_gb_buffer gbbuf_fb gbbuf" in copy
    assert "vinj_replica ctl_fb ctl" in copy
    source = next(line for line in copy.splitlines() if line.startswith("xrep_set "))
    assert source.split()[2] == "ctl_fb"
    assert not (run.folder / "looped_1.spice").exists()
    deck = loops.deck(run.folder / "cells_probed.spice")
    assert deck.count("ac dec 20 1e4 3e9") == 2 * 8
    assert deck.count("ac dec 20 1e4 1e9") == 2


def extracted_run(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return spice.RunFolder(tmp_path / "run", header, netlist)


def test_extracted_core_breaks_every_output(tmp_path):
    print("probes at the seven OTRA outputs of an extracted core")
    run = extracted_run(tmp_path, (CASES / "extracted_core.spice").read_text())
    assert "wave_core" not in run.higher and "shelf_ladder" in run.higher
    loops.write_cells(run)
    core = (run.folder / "probed_wave_core_probed.spice").read_text()
    lines = core.splitlines()
    assert lines[0].startswith(".subckt wave_core_probed vin y3")
    assert "X0 y1_drv xc1_xotra_y_gain vdd vdd" in core
    assert "X1 xc1_py ga y1 vcm" in core
    assert "X4 x2_drv xl2_xotra_x_pull" in core
    assert "X10 xc3_xotra_y_miller_r y3_drv vss" in core
    assert "C0 y1 vss 12.5f" in core
    assert "C1 y1_drv xc1_xotra_y_gain 0.8f" in core
    assert "C2 y3_drv xc3_xotra_y_miller_r 0.3f" in core
    for name, loop in loops.OUTPUT_LOOPS.items():
        net = loop.load.split(".")[-1]
        assert f"vinj_{name} {net} {net}_drv dc 0" in core
    top = (run.folder / "probed_shelf_ladder.spice").read_text()
    assert "wave_core_probed" in top
    assert "xbuffer y3 buffer_fb vout" in top
    deck = loops.deck(run.folder / "cells_probed.spice", flat=True)
    assert "v(xdut.xcore.b13_drv)" in deck and "i(v.xdut.xcore.vinj_c3_b1)" in deck


def test_extracted_core_without_a_driver_fails(tmp_path):
    print("an extracted core whose c1_y output has no device of its OTRA")
    text = (CASES / "extracted_core.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X0 ", "C1 ")))
    run = extracted_run(tmp_path, text)
    with pytest.raises(spice.SimulationError, match="c1_y"):
        loops.write_cells(run)


def test_unsettled_power_up_fails():
    print("a supply current still rising at the end of the run")
    time = np.linspace(0, 40e-6, 4001)
    rising = 1e-3 * (1 + time / 40e-6)
    with pytest.raises(measure.MeasurementError):
        bench.settled_mean(time, rising, 1e-6, "supply current")
    assert bench.settled_mean(time, np.full_like(time, 2e-3), 1e-6, "supply current") == pytest.approx(2e-3)
    with pytest.raises(measure.MeasurementError):
        bench.settled_mean(time, rising, 0.01, "supply current", relative=True)


PROBE_DECK = """* known loop for the probe convention
vinj port port_drv dc 0 ac {av}
iinj 0 port_drv dc 0 ac {ai}
ed ed 0 port 0 -10
rout ed port_drv 1k
rload port 0 3k
.control
ac lin 3 1e3 1e5
write probe.raw v(port_drv) v(port) i(vinj)
.endc
.end
"""


def test_probe_convention_recovers_a_known_loop(tmp_path):
    print("double injection on an amplifier of gain -10 with 1 kohm into 3 kohm: loop gain 7.5")
    plots = {}
    for kind, (av, ai) in {"voltage": (1, 0), "current": (0, 1)}.items():
        folder = tmp_path / kind
        folder.mkdir()
        (folder / "probe.sp").write_text(PROBE_DECK.format(av=av, ai=ai))
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, check=True, capture_output=True)
        plots[kind] = rawfile.read_plot(folder / "probe.raw", "ac")
    voltage_loop = -plots["voltage"]["v(port_drv)"] / plots["voltage"]["v(port)"]
    current_loop = measure.current_loop_gain(plots["current"]["i(vinj)"])
    assert np.allclose(measure.loop_gain(voltage_loop, current_loop), 7.5, rtol=1e-6)
    # alone, the current injection sees (1 + 10) times 3 kohm against 1 kohm
    assert np.allclose(current_loop, 33.0, rtol=1e-6)
    flipped = measure.current_loop_gain(-plots["current"]["i(vinj)"])
    assert not np.allclose(measure.loop_gain(voltage_loop, flipped), 7.5, rtol=0.1)


def test_stale_raw_files_are_deleted(tmp_path):
    print("a raw file left by an earlier run is gone before the next run starts")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run = spice.RunFolder(tmp_path / "run", header, netlist)
    stale = run.folder / "ac.raw"
    stale.write_text("stale")
    deck = tmp_path / "nothing.sp"
    deck.write_text("* writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    run.run(deck)
    assert not stale.exists()
