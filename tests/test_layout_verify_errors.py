"""DRC/LVS wrappers fail loudly when the deck cannot run (no silent zero counts)."""
import pytest

from bias_sizer.kit.binding import ToolError
from bias_sizer.verify import run_drc, run_lvs


def test_drc_raises_on_corrupt_gds(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"not a gds file")
    with pytest.raises(ToolError):
        run_drc(gds, "TOP", tmp_path / "drc")


def test_lvs_raises_on_missing_input(tmp_path):
    with pytest.raises(ToolError):
        run_lvs(tmp_path / "none.gds", tmp_path / "none.cdl", "TOP", tmp_path / "lvs")
