"""CDL (kit LVS reader dialect) lines for the SG13G2 devices used by the generators.

The kit reader maps M/R/Q/C element letters to devices (an ``X`` call is read as a subcircuit
and does not compare), so: ``M d g s b sg13_lv_nmos W= L= M=``, ``R a b sub rppd w= l= b= m=``,
``R tie sub ptap1 w= l=`` (tap = device), ``Q c b e sub npn13G2 Nx=``, ``C p m cap_cmim w= l=``.
Lengths in m, written in um.
"""
from __future__ import annotations

SUB = "sub!"


def _u(value_m: float) -> str:
    return f"{round(value_m * 1e6, 4):g}u"


def mos(name: str, d: str, g: str, s: str, b: str, w_m: float, l_m: float, model: str = "sg13_lv_nmos",
        ng: int = 1, m: int = 1) -> str:
    """MOS line; ``w_m`` is the total width of one instance (all ``ng`` fingers)."""
    return f"M{name} {d} {g} {s} {b} {model} W={_u(w_m)} L={_u(l_m)} ng={ng} M={m}"


def res(name: str, a: str, b: str, model: str, w_m: float, l_m: float, bends: int = 0, m: int = 1,
        sub: str = SUB) -> str:
    return f"R{name} {a} {b} {sub} {model} w={_u(w_m)} l={_u(l_m)} b={bends} m={m}"


def tap(name: str, tie: str, w_m: float, l_m: float, model: str = "ptap1", well: str = SUB) -> str:
    return f"R{name} {tie} {well} {model} w={_u(w_m)} l={_u(l_m)}"


def npn(name: str, c: str, b: str, e: str, nx: int = 1, sub: str = SUB, we_m: float = 0.07e-6,
        le_m: float = 0.9e-6) -> str:
    """npn13G2 line; the kit LVS compares the emitter window ``we``/``le`` (fixed 0.07 x 0.9 um
    in the PCell), so they are written out (a line without them reads as we=le=0 and mismatches)."""
    return f"Q{name} {c} {b} {e} {sub} npn13G2 we={_u(we_m)} le={_u(le_m)} Nx={nx}"


def cmim(name: str, plus: str, minus: str, w_m: float, l_m: float) -> str:
    return f"C{name} {plus} {minus} cap_cmim w={_u(w_m)} l={_u(l_m)} m=1"


def subckt(name: str, ports: list[str], lines: list[str]) -> str:
    """A complete ``.SUBCKT`` block (top cell name = subckt name)."""
    return "\n".join([f".SUBCKT {name} {' '.join(ports)}", *lines, f".ENDS {name}", ""])
