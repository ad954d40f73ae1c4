# ============================================================================
# test_corners.py   process headers
# ============================================================================
import pytest

from gwalt import corners

HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/combined/continuous/parameters_fet_tt.spice
.include /kit/combined/continuous/parameters_res_nom.spice
.include /kit/combined/corners/tt.spice
.include /kit/combined/corners/tt/specialized_cells.spice
.option seed=3
.temp 27
.param vdd=1.8
.param dvdd=1.8
"""


def test_variant_moves_all_three_paths():
    text = corners.variant(HEADER, "sf")
    assert "parameters_fet_sf.spice" in text
    assert "corners/sf.spice" in text
    assert "corners/sf/specialized_cells.spice" in text
    assert "_tt" not in text and "/tt" not in text
    assert "parameters_res_nom.spice" in text


def test_variant_refuses_a_header_without_the_paths():
    with pytest.raises(corners.HeaderError):
        corners.variant(HEADER.replace("corners/tt.spice", "corners/other.spice"), "ss")


def test_variant_refuses_an_unknown_process():
    with pytest.raises(corners.HeaderError):
        corners.variant(HEADER, "xx")


def test_conditions_are_stripped():
    text = corners.strip_conditions(HEADER)
    assert ".temp" not in text and "vdd" not in text and "seed" not in text
    assert "MC_MM_SWITCH" in text


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(corners.HeaderError):
        corners.kit_header("tt", pdk_root=str(tmp_path), pdk="nokit")
