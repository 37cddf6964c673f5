"""Kit binding: corner names map to the kit's library sections; the forced PDK variable."""
import pytest

from bias_sizer.kit.binding import Corner, ToolError, all_process_corners, find_kit


def test_corner_lib_lines_and_mismatch():
    c = Corner.parse("ss/wcs/bcs+mm")
    lines = c.lib_lines()
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in lines and ".lib cornerMOSlv.lib mos_ss" not in lines
    assert ".lib cornerHBT.lib hbt_wcs_mismatch" in lines and ".lib cornerRES.lib res_bcs_mismatch" in lines
    assert len(lines) == 4
    assert c.name == "ss/wcs/bcs+mm"


def test_all_corners_count():
    assert len(all_process_corners()) == 45
    assert len(set(c.name for c in all_process_corners())) == 45


def test_unknown_corner_refused():
    with pytest.raises(ToolError, match="unknown hbt corner"):
        Corner("tt", "fast", "typ")


def test_kit_env_forced():
    kit = find_kit()
    assert kit.env["PDK"] == "ihp-sg13g2"
    assert kit.spiceinit.is_file()
