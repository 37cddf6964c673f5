"""The schema of a spec file: every key, its type, unit and plausible range.

A spec is the designer's contract, so the tool honours each key or refuses it: an unknown key, a
value in the wrong unit, an unknown corner or resistor name, an inverted range or a value outside
its plausible range is one :class:`ToolError` line (the CLI prints it and exits with code 2).

``design:`` values are numbers in the unit the key's name ends in (``vref_v`` in V, ``imaster_a``
in A, ``ramp_min_s`` in s, ``temp_min_c`` in C), or text with a unit (``600 mV``, ``50 uA``,
``-40 C``, ``1 %``): text is converted, and a unit of another quantity (``vref_v: 50 uA``) is
refused. Each key has a range its quantity can take on this kit (sg13_lv MOS at 1.2 V), so a
bare number in the wrong unit (``vref_v: 600``, meant as mV) is refused too.

Row units (``unit:``) come from :data:`ROW_UNITS`; each measured key's quantity follows from the
end of its name (:func:`measure_dimension`), and the row's unit must be a unit of that quantity.
The scale that converts the measured SI value into the row's unit follows from the unit; a row
that states another ``scale`` is refused.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit.binding import Corner, ToolError, corner_table

# ------------------------------------------------------------------ units
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3,
           "M": 1e6}
# quantity -> (base unit texts, whether SI prefixes apply, factor of the base unit to the key's unit)
_QUANTITIES = {
    "V": ("voltage", ("V",), True),
    "A": ("current", ("A",), True),
    "s": ("time", ("s",), True),
    "C": ("temperature", ("C", "°C", "degC"), False),
    "1": ("fraction", ("",), False),
}
_FRACTION_UNITS = {"%": 1e-2, "ppm": 1e-6, "": 1.0}
_NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")


def _unit_factor(unit: str) -> tuple[str, float] | None:
    """(quantity, factor to the quantity's base unit) of a unit text such as 'mV', 'uA', '°C', '%'."""
    if unit in _FRACTION_UNITS:
        return "1", _FRACTION_UNITS[unit]
    for qty, (_, bases, prefixed) in _QUANTITIES.items():
        for base in bases:
            if not base or not unit.endswith(base):
                continue
            prefix = unit[: len(unit) - len(base)]
            if prefix == "" or (prefixed and prefix in _PREFIX):
                return qty, _PREFIX[prefix]
    return None


def quantity(value, unit: str, what: str, path: Path) -> float:
    """A number in ``unit`` (V, A, s, C or 1) from a number or a text with a unit; one-line errors."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ToolError(f"spec file {path}: {what} must be a number in {_unit_name(unit)}, got {value!r}")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        m = _NUMBER.match(value)
        if not m:
            raise ToolError(f"spec file {path}: {what} = {value!r} is not a number with a unit")
        number, text = float(m.group(1)), m.group(2)
        got = (unit, 1.0) if text == "" else _unit_factor(text)    # a bare number is in the key's unit
        if got is None:
            raise ToolError(f"spec file {path}: {what} = {value!r}: unknown unit '{text}' "
                            f"(the key takes {_unit_name(unit)})")
        if got[0] != unit:
            raise ToolError(f"spec file {path}: {what} = {value!r} is a {_QUANTITIES[got[0]][0]}, "
                            f"the key takes {_unit_name(unit)}")
        number *= got[1]
    if not math.isfinite(number):
        raise ToolError(f"spec file {path}: {what} must be finite, got {value!r}")
    return number


def _unit_name(unit: str) -> str:
    return {"1": "a fraction (or %)"}.get(unit, f"{_QUANTITIES[unit][0]} ({unit})")


# ------------------------------------------------------------------ design keys
@dataclass(frozen=True)
class Field:
    """One ``design:`` key: unit ('V', 'A', 's', 'C', '1', 'int', 'name', 'corners'), the default
    (the brief's figure), the plausible range (lo..hi, in the unit) or the allowed choices."""

    key: str
    unit: str
    default: object
    lo: float | None = None
    hi: float | None = None
    doc: str = ""
    choices: tuple = ()


CORNER_KINDS = ("full", "short", "short_dc")
DEFAULT_CORNERS = {
    "full": "all",                                   # every MOS x HBT x RES combination (45)
    "short": ["typ", "ss/wcs/wcs", "ff/bcs/bcs"],    # the brief's "typ and at least two extreme corners"
    # the short form's DC bench also runs at the HBT/RES anti-correlated pairs: they set the box TC and
    # the Imaster window in the full form, which the three short corners never visit
    "short_dc": ["ss/wcs/bcs", "ff/bcs/wcs"],
}
RESISTORS = ("rppd", "rhigh", "auto")

DESIGN_FIELDS = (
    Field("vref_v", "V", 0.600, 0.3, 1.0, "target reference voltage"),
    Field("imaster_a", "A", 50e-6, 1e-6, 500e-6, "master current"),
    Field("vdd_min_v", "V", 1.08, 0.9, 1.5, "lowest supply (sg13_lv MOS: 1.2 V devices)"),
    Field("vdd_nom_v", "V", 1.20, 0.9, 1.5, "nominal supply"),
    Field("vdd_max_v", "V", 1.32, 0.9, 1.5, "highest supply"),
    Field("temp_min_c", "C", -10.0, -55.0, 150.0, "lowest temperature of every bench and the box TC"),
    Field("temp_max_c", "C", 100.0, -55.0, 150.0, "highest temperature"),
    Field("n_sinks", "int", 4, doc="delivered 10 uA sinks (the circuit has four)", choices=(4,)),
    Field("n_sources", "int", 2, doc="delivered sources (the circuit has two)", choices=(2,)),
    Field("icopy_a", "A", 10e-6, 0.5e-6, 100e-6, "current of each delivered copy"),
    Field("compliance_v", "V", 0.35, 0.1, 0.6, "output compliance of the copies"),
    Field("ramp_min_s", "s", 1e-6, 1e-9, 0.1, "fastest VDD ramp of the start-up bench"),
    Field("ramp_max_s", "s", 1e-3, 1e-9, 0.1, "slowest VDD ramp (decades in between)"),
    Field("settle_tol", "1", 0.01, 1e-4, 0.2, "start-up: settled within this fraction of final"),
    Field("ripple_v", "V", 0.100, 1e-3, 0.5, "digital ripple on VDD, peak-peak"),
    Field("ripple_edge_s", "s", 1e-9, 1e-12, 1e-6, "edge time of that ripple"),
    Field("mc_runs", "int", 40, 2, 1000, "runs of the mismatch row's fixed-seed Monte Carlo"),
    Field("mc_seed", "int", 1, 0, 2 ** 31 - 1, "its seed"),
    Field("logic_side", "name", "west", doc="block side facing the logic (substrate-tap ring)",
          choices=("west", "east")),
    Field("resistor", "name", "auto", doc="core resistors R1..R4: rppd, rhigh, or auto (the sizing "
          "chooses and the report says why)", choices=RESISTORS),
    Field("corners", "corners", DEFAULT_CORNERS, doc="corners of the full form ('all' or a list) and "
          "of the short form (short: AC and transients, short_dc: extra DC corners)"),
)
FIELDS = {f.key: f for f in DESIGN_FIELDS}
T_REF_C = 27.0   # the trim and reference temperature: every spec's range holds it


def normalise_design(raw: dict, path: Path) -> dict:
    """Every design key typed, in its unit, defaults filled in (the brief's figures); refuses an
    unknown key, a wrong unit, a value outside its range, an unknown choice or corner, and an
    inverted range."""
    _known_keys(raw, FIELDS, "design", path)
    out = {}
    for f in DESIGN_FIELDS:
        value = raw.get(f.key, f.default)
        out[f.key] = _field_value(f, value, path)
    _check_ranges(out, path)
    return out


def _field_value(f: Field, value, path: Path):
    what = f"design.{f.key}"
    if f.unit == "corners":
        return corner_lists(value, path)
    if f.unit == "name":
        if value not in f.choices:
            raise ToolError(f"spec file {path}: {what} = {value!r} is unknown (known: {', '.join(f.choices)})")
        return value
    if f.unit == "int":
        if isinstance(value, bool) or not isinstance(value, int) and not (
                isinstance(value, float) and value.is_integer()):
            raise ToolError(f"spec file {path}: {what} must be a whole number, got {value!r}")
        value = int(value)
        if f.choices and value not in f.choices:
            raise ToolError(f"spec file {path}: {what} = {value}: the circuit is built for "
                            f"{', '.join(map(str, f.choices))} (other counts are not drawn)")
        if f.lo is not None and not f.lo <= value <= f.hi:
            raise ToolError(f"spec file {path}: {what} = {value} is outside {f.lo:g}..{f.hi:g}")
        return value
    number = quantity(value, f.unit, what, path)
    if not f.lo <= number <= f.hi:
        example = {"V": "'600 mV'", "A": "'50 uA'", "s": "'10 us'"}.get(f.unit)
        hint = f" (a number is in {f.unit}; another unit goes in text, e.g. {example})" if example else ""
        raise ToolError(f"spec file {path}: {what} = {number:g} is outside {f.lo:g}..{f.hi:g} "
                        f"{'' if f.unit == '1' else f.unit}{hint}".rstrip())
    return number


def _known_keys(raw, known, where: str, path: Path) -> None:
    """``raw`` is a mapping whose keys are all in ``known``; else one line naming them."""
    if not isinstance(raw, dict):
        raise ToolError(f"spec file {path}: '{where}' must be a mapping of {', '.join(known)}")
    unknown = sorted(set(raw) - set(known))
    if unknown:
        raise ToolError(f"spec file {path}: unknown key(s) {where}.{f', {where}.'.join(unknown)} "
                        f"(known: {', '.join(known)})")


def _check_ranges(d: dict, path: Path) -> None:
    """Inverted or empty ranges, and the reference temperature inside the range."""
    if not d["vdd_min_v"] <= d["vdd_nom_v"] <= d["vdd_max_v"]:
        raise ToolError(f"spec file {path}: supply range inverted: design.vdd_min_v {d['vdd_min_v']:g} <= "
                        f"vdd_nom_v {d['vdd_nom_v']:g} <= vdd_max_v {d['vdd_max_v']:g} V does not hold")
    if d["vdd_min_v"] >= d["vdd_max_v"]:
        raise ToolError(f"spec file {path}: supply range empty: design.vdd_min_v {d['vdd_min_v']:g} V is "
                        f"not below vdd_max_v {d['vdd_max_v']:g} V")
    if d["temp_min_c"] >= d["temp_max_c"]:
        raise ToolError(f"spec file {path}: temperature range inverted: design.temp_min_c "
                        f"{d['temp_min_c']:g} C is not below temp_max_c {d['temp_max_c']:g} C")
    if not d["temp_min_c"] <= T_REF_C <= d["temp_max_c"]:
        raise ToolError(f"spec file {path}: design.temp_min_c..temp_max_c ({d['temp_min_c']:g}.."
                        f"{d['temp_max_c']:g} C) must hold {T_REF_C:g} C, the trim and reference temperature")
    if d["ramp_min_s"] > d["ramp_max_s"]:
        raise ToolError(f"spec file {path}: ramp range inverted: design.ramp_min_s {d['ramp_min_s']:g} s is "
                        f"above ramp_max_s {d['ramp_max_s']:g} s")


def corner_lists(value, path: Path) -> dict:
    """``corners:`` -> {'full': [names], 'short': [names], 'short_dc': [names]} with every name
    checked against the kit's corner table; 'all' is every MOS x HBT x RES combination. The short
    form must hold typ and at least two corners with every device class at an extreme (the brief's
    'typ and at least two extreme corners')."""
    _known_keys(value, CORNER_KINDS, "design.corners", path)
    out = {}
    for kind in CORNER_KINDS:
        names = value.get(kind, DEFAULT_CORNERS[kind])
        if kind == "full" and names == "all":
            t = corner_table()
            names = [f"{m}/{h}/{r}" for m in t["mos"]["corners"] for h in t["hbt"]["corners"]
                     for r in t["res"]["corners"]]
        if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
            raise ToolError(f"spec file {path}: design.corners.{kind} must be a list of corner names "
                            f"such as ss/wcs/bcs{' or all' if kind == 'full' else ''}")
        for name in names:
            try:
                Corner.parse(name)
            except ToolError as exc:
                raise ToolError(f"spec file {path}: design.corners.{kind}: {exc}") from None
        out[kind] = [Corner.parse(n).name for n in names]
    if not out["full"]:
        raise ToolError(f"spec file {path}: design.corners.full is empty")
    short = [Corner.parse(n) for n in out["short"]]
    extremes = [c for c in short if c.mos in ("ss", "ff", "sf", "fs") and c.hbt != "typ" and c.res != "typ"]
    if Corner() not in short or len(extremes) < 2:
        raise ToolError(f"spec file {path}: design.corners.short must hold typ and at least two corners "
                        f"with every device class at an extreme (the brief's acceptance), got {out['short']}")
    return out


# ------------------------------------------------------------------ rows
# row unit -> (quantity of the measured SI value, factor SI -> row unit)
ROW_UNITS = {
    "V": ("V", 1.0), "mV": ("V", 1e3), "A": ("A", 1.0), "mA": ("A", 1e3), "uA": ("A", 1e6),
    "nA": ("A", 1e9), "s": ("s", 1.0), "ms": ("s", 1e3), "us": ("s", 1e6), "ns": ("s", 1e9),
    "Ohm": ("ohm", 1.0), "kOhm": ("ohm", 1e-3), "MOhm": ("ohm", 1e-6), "ppm/C": ("ppm/C", 1.0),
    "%": ("%", 1.0), "dB": ("dB", 1.0), "deg": ("deg", 1.0), "mm2": ("mm2", 1.0),
    "count": ("count", 1.0), "bool": ("bool", 1.0), "LSB": ("LSB", 1.0),
}
# the quantity of a measured key, from the end of its name
_MEASURE_SUFFIX = (("_pct", "%"), ("_ppm", "ppm/C"), ("_ohm", "ohm"), ("_db", "dB"), ("_deg", "deg"),
                   ("_mm2", "mm2"), ("_lsb", "LSB"), ("_ok", "bool"), ("_v", "V"), ("_a", "A"), ("_s", "s"),
                   ("_violations", "count"), ("_match", "bool"))
# every figure a step of the flow measures (benches/measure.py FEEDS, flow.py, the layout steps, the
# sizing's mismatch budget); tests/test_specs_schema.py holds this list against the benches
MEASURE_KEYS = (
    "vref_v", "box_tc_ppm", "imaster_a", "imaster_temp_pct", "iq_a", "iout_a", "npn_junction_max_v",
    "dc_regulation_ok", "vref_mismatch_3sigma_pct", "imaster_mismatch_3sigma_pct",
    "copy_err_3sigma_pct", "psrr_10k_db", "psrr_10m_db", "pm_bg_deg", "pm_cg_deg", "gm_bg_db",
    "gm_cg_db", "ripple_vref_pct", "ripple_iout_pct", "ripple_iout_inst_pct", "rout_min_ohm",
    "startup_s", "zero_state_ok", "pd_current_a", "supply_ok_v", "area_mm2", "drc_violations",
    "lvs_match", "guard_ring_ok", "vref_mismatch_budget_3sigma_pct",
    "imaster_untrimmed_a", "vref_trimmed_v", "vref_trimmed_3sigma_pct", "trim_step_min_lsb",
    "trim_range_margin_pct", "trim_dnl_lsb", "trim_inl_lsb",
)


def measure_dimension(key: str) -> str | None:
    """The quantity ('V', 'A', '%', ...) of a measured key, from the end of its name."""
    return next((q for suffix, q in _MEASURE_SUFFIX if key.endswith(suffix)), None)


def row_scale(rid: str, unit: str, key: str, scale, path: Path) -> float:
    """The factor from the measured key's SI value to the row's unit; refuses a unit of another
    quantity, an unknown unit or measured key, and a stated scale that disagrees with the unit."""
    if key not in MEASURE_KEYS:
        raise ToolError(f"spec file {path}: row '{rid}' measures '{key}', which no step measures "
                        f"(known: {', '.join(MEASURE_KEYS)})")
    if unit not in ROW_UNITS:
        raise ToolError(f"spec file {path}: row '{rid}' unit '{unit}' is unknown (known: {', '.join(ROW_UNITS)})")
    qty, factor = ROW_UNITS[unit]
    want = measure_dimension(key)
    if qty != want:
        raise ToolError(f"spec file {path}: row '{rid}' unit '{unit}' is a unit of {qty}, but '{key}' "
                        f"is measured in {want}")
    if scale is not None:
        stated = quantity(scale, "1", f"row '{rid}' scale", path)
        if not math.isclose(stated, factor, rel_tol=1e-9):
            raise ToolError(f"spec file {path}: row '{rid}' scale {stated:g} does not convert {want} to "
                            f"{unit} ({factor:g})")
    return factor


def row_limit(value, rid: str, bound: str, unit: str, path: Path) -> float | None:
    """A row limit in the row's unit: a number, or a text with a unit of the row's quantity."""
    if value is None:
        return None
    what = f"row '{rid}' {bound}"
    if isinstance(value, str) and not _is_float(value):
        qty, factor = ROW_UNITS[unit]
        if qty not in _QUANTITIES:
            raise ToolError(f"spec file {path}: {what} = {value!r}: give a number in {unit}")
        return quantity(value, qty, what, path) * factor
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ToolError(f"spec file {path}: {what} must be a number, got {value!r}")
    return float(value)


def _is_float(text: str) -> bool:
    try:
        float(text)
        return True
    except ValueError:
        return False
