"""cap_cmim bench: capacitance of a few square and oblong sizes per CAP corner (AC), fitted to
C = c_area * W*L + c_perim * 2*(W+L)."""
from __future__ import annotations

import numpy as np

from ..sim.runner import SimJob, render
from .plan import Plan, lib_line


def ac_job(plan: Plan, corner: str) -> SimJob:
    """One AC point at plan.cap_f_hz over every geometry of plan.cap_geoms_um."""
    deck = render("characterise/cap_ac.sp.j2", lib_line=lib_line("cap", corner), geoms=plan.cap_geoms_um,
                  f_hz=plan.cap_f_hz, out="c.txt")
    return SimJob(f"cap_cmim_{corner}", deck, ["c.txt"], meta={"corner": corner, "kind": "cap_ac"})


def jobs(plan: Plan) -> list[SimJob]:
    return [ac_job(plan, c) for c in plan.cap_corners]


def area_perimeter_fit(geoms_um: list, c_f: np.ndarray) -> tuple[float, float]:
    """Least squares C = ca*A + cp*P with A = W*L (m^2) and P = 2(W+L) (m): (ca F/m^2, cp F/m)."""
    a = np.array([[w * l * 1e-12, 2 * (w + l) * 1e-6] for w, l in geoms_um])
    (ca, cp), *_ = np.linalg.lstsq(a, np.asarray(c_f, float), rcond=None)
    return float(ca), float(cp)


def analyse(plan: Plan, results: list) -> dict:
    """CapData fields for cap_cmim (JSON-ready dict)."""
    per_corner = {}
    for r in results:
        tab = r.table()
        c = np.array([float(np.real(np.atleast_1d(tab[f"c{i + 1}"])[0])) for i in range(len(plan.cap_geoms_um))])
        per_corner[r.job.meta["corner"]] = dict(zip(("c_area", "c_perim"), area_perimeter_fit(plan.cap_geoms_um, c)))
        per_corner[r.job.meta["corner"]]["c_f"] = c.tolist()
    typ = per_corner["typ"]
    return {"cap_cmim": {
        "c_area_f_per_m2": typ["c_area"], "c_perim_f_per_m": typ["c_perim"],
        "c_area_by_corner": {k: v["c_area"] for k, v in per_corner.items()},
        "c_perim_by_corner": {k: v["c_perim"] for k, v in per_corner.items()},
        "geoms_um": [list(g) for g in plan.cap_geoms_um], "f_hz": plan.cap_f_hz,
        "c_f_by_corner": {k: v["c_f"] for k, v in per_corner.items()},
    }}
