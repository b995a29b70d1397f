"""Tests of the noise breakdown reader."""

import pytest

from shelf_ladder import noise
from shelf_ladder.measure import MeasurementError

LISTING = """onoise_total = 4.582576e-04
onoise_total.m.xdut.xcore.xc1.xotra_y.xsense_p.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-04
onoise_total.m.xdut.xcore.xc1.xotra_y.xsense_p.msky130_fd_pr__nfet_01v8_lvt.id = 2.990000e-04
onoise_total.m.xdut.xcore.xc1.xotra_y.xsense_p.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.0e-05
onoise_total.m.xdut.xcore.xl2.xpair_x_a1.xa.msky130_fd_pr__nfet_01v8_lvt = 2.000000e-04
onoise_total.m.xdut.xcore.xl2.xpair_x_dummy.xb.msky130_fd_pr__nfet_01v8_lvt = 2.000000e-04
onoise_total_r.xdut.xbuffer.xzero.rbody = 2.000000e-04
onoise_total_r.xdut.xbuffer.xzero.rbody_thermal = 2.000000e-04
onoise_total_r.xdut.xbuffer.xzero.rbody_1overf = 0.000000e+00
"""


def test_sums_squares_by_block():
    print("300, 200, 200 and 200 uV make 458.3 uV")
    total, devices = noise.parse(LISTING)
    assert total == pytest.approx(4.582576e-4)
    assert len(devices) == 4
    lines = noise.table(LISTING)
    assert lines[0] == "total 458.3 uVrms"
    text = "\n".join(lines)
    assert "pairs" in text and "dummy pairs" in text and "buffer" in text
    assert "otra c1 y" in text and "xsense" in text


def test_parts_that_do_not_add_up_fail():
    print("a listing whose devices add to twice its total")
    with pytest.raises(MeasurementError):
        noise.parse(LISTING.replace("onoise_total = 4.582576e-04", "onoise_total = 2.291288e-04"))


def test_missing_total_fails():
    with pytest.raises(MeasurementError):
        noise.parse("\n".join(LISTING.splitlines()[1:]))


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        noise.parse(LISTING.replace("3.000000e-04", "3.0e-0x4", 1))


def test_empty_listing_fails():
    with pytest.raises(MeasurementError):
        noise.parse("")
