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


def test_extracted_core_devices_form_one_block():
    print("renumbered devices of the extracted core, beside a schematic OTRA and the buffer")
    assert noise.block_of("m.xdut.xcore.x1042.msky130_fd_pr__nfet_01v8_lvt") == "wave_core"
    assert noise.block_of("m.xdut.xcore.xc1.xotra_y.xcg_p.msky130_fd_pr__nfet_01v8_lvt") == "otra c1 y"
    assert noise.block_of("r.xdut.xbuffer.xzero.rbody") == "buffer"
    assert noise.block_of("r.xsignal") == "bench"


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


NAN_PART = """onoise_total = -nan
onoise_total.m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt = -nan
onoise_total.m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt.id = 3.000000e-04
onoise_total.m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt.1overf = 4.000000e-04
onoise_total.m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt.rbdb = -nan
onoise_total.m.xdut.xcore.xl2.xpair_x_a1.xa.msky130_fd_pr__nfet_01v8_lvt = 0.000000e+00
"""


def test_a_nan_part_is_listed_and_left_out():
    print("300 and 400 uV of readable parts make 500 uV; the nan part is named")
    total, devices, unreadable = noise.parse_listing(NAN_PART)
    assert total == pytest.approx(5e-4)
    assert devices["m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt"] == pytest.approx(5e-4)
    assert unreadable == ["m.xdut.xtune.xbuf_in.msky130_fd_pr__nfet_01v8_lvt.rbdb"]
    assert any("unreadable" in line and "rbdb" in line for line in noise.table(NAN_PART))


def test_a_device_with_no_readable_part_fails():
    listing = NAN_PART.replace("= 3.000000e-04", "= nan").replace("= 4.000000e-04", "= nan")
    with pytest.raises(MeasurementError):
        noise.parse_listing(listing)


def test_a_nan_total_with_every_part_readable_fails():
    with pytest.raises(MeasurementError):
        noise.parse_listing(LISTING.replace("onoise_total = 4.582576e-04", "onoise_total = nan"))
