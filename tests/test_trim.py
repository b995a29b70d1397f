"""Tests of the tuning-code search."""

import pytest

from shelf_ladder import trim


def geometric(code):
    # 4 % a step, 4 MHz at code 18
    return 4e6 * 1.04 ** (code - 18)


def test_finds_the_code_nearest_the_target():
    print("search on an ideal 4 % ladder with 4 MHz at code 18")
    result = trim.search(geometric, 4e6)
    assert result.code == 18
    assert result.corner_hz == pytest.approx(4e6)
    assert not result.at_range_end


@pytest.mark.parametrize("offset", [-0.4, 0.4, -0.6, 0.6])
def test_picks_the_nearer_neighbour_in_both_directions(offset):
    print("target between two codes, off by", offset, "of a step")
    target = 4e6 * 1.04 ** offset
    result = trim.search(geometric, target)
    assert result.code == 18 + round(offset)


def test_uses_few_simulations():
    result = trim.search(geometric, 4e6)
    assert len(result.tried) <= 7


def test_reports_the_low_range_end():
    print("a slow part whose corner stays above the target")
    result = trim.search(lambda code: 5e6 * 1.04 ** code, 4e6)
    assert result.code == 0 and result.at_range_end


def test_reports_the_high_range_end():
    print("a fast part whose corner stays below the target")
    result = trim.search(lambda code: 1e6 * 1.04 ** code, 4e6)
    assert result.code == trim.LAST_CODE and result.at_range_end


def test_a_step_that_goes_backwards_is_checked():
    print("code 16 reads higher than code 15, as a bad tap might make it")
    corners = {code: geometric(code) for code in range(32)}
    corners[16], corners[15] = corners[15], corners[16]
    result = trim.search(corners.__getitem__, corners[16])
    assert result.code == 16


@pytest.mark.parametrize("target_code", [0, 7, 18, 24, 31])
def test_every_target_code_is_found_exactly(target_code):
    print("target set at the corner of code", target_code)
    result = trim.search(geometric, geometric(target_code))
    assert result.code == target_code
