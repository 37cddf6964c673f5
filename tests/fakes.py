"""Fake ngspice results for the checker's tests: port tables as the benches write them and a
SimResult around them, so the benches' own reduction (benches.measure.aggregate) runs without a
simulator."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from bias_sizer.benches import measure as M
from bias_sizer.sim.runner import SimResult


def ports_table(n: int = 1, vref=0.6, imaster=50e-6, iq=60e-6, iouts: dict | None = None) -> dict:
    """A port table of n points (bench signs): Vref, master current, every output at 10 uA unless
    ``iouts`` gives it (A; a scalar or n values), and the supply current that leaves ``iq`` as the
    quiescent current (supply minus the source outputs: measure._port_currents)."""
    def col(x):
        return np.broadcast_to(np.asarray(x, float), (n,)).copy()
    cur = {o: col(10e-6) for o in M.OUTPUTS} | {o: col(x) for o, x in (iouts or {}).items()}
    tab = {"v(vref)": col(vref), "i(vssm)": col(imaster)}
    for o in M.SINKS:
        tab[f"i(v{o[1:]})"] = -cur[o]
    for o in M.SOURCES:
        tab[f"i(v{o[1:]})"] = cur[o]
    tab["i(vdd)"] = -(col(iq) + sum(cur[o] for o in M.SOURCES))
    return tab


def fake_result(job, tables: dict) -> SimResult:
    """A finished run of ``job`` that wrote ``tables``."""
    return SimResult(job, tables, {}, Path("."), 0.0)
