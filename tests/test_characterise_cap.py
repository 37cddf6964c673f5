"""cap_cmim characterisation: fit maths, committed data plausibility, and one short ngspice run."""
import numpy as np
import pytest

from bias_sizer.characterise import load_device_data
from bias_sizer.characterise.cap import area_perimeter_fit


def test_area_perimeter_fit_recovers_known_values():
    geoms = [(5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (5.0, 40.0)]
    ca, cp = 1.2e-3, 5e-11
    c = [ca * w * l * 1e-12 + cp * 2 * (w + l) * 1e-6 for w, l in geoms]
    got = area_perimeter_fit(geoms, np.array(c))
    assert got == pytest.approx((ca, cp), rel=1e-6)


def test_committed_cmim_data_plausible():
    cap = load_device_data().cap["cap_cmim"]
    assert 0.5e-3 < cap.c_area_f_per_m2 < 3e-3          # 0.5..3 fF/um^2
    assert cap.c_area_by_corner["bcs"] < cap.c_area_f_per_m2 < cap.c_area_by_corner["wcs"]
    side = cap.square_side_m(1e-12)
    assert cap.c_f(side, side) == pytest.approx(1e-12, rel=1e-9)


def test_cap_bench_runs(tmp_path):
    from bias_sizer.characterise.flow import characterise_cap
    path = characterise_cap(out_dir=tmp_path, work_dir=tmp_path / "w", short=True)
    cap = load_device_data.__globals__["json"].loads(path.read_text())["cap_cmim"]
    assert abs(cap["c_area_f_per_m2"] / load_device_data().cap["cap_cmim"].c_area_f_per_m2 - 1) < 0.01
