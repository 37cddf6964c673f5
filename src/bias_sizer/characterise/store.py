"""Characterisation data as the sizing sees it: the only source of device numbers.

``bias-sizer characterise`` writes ``data/characterisation/`` (CSV/JSON, small, committed);
:func:`load_device_data` reads it back into typed objects. Sizing code never holds a device number.

Contract (fields are SI: V, A, ohm, K or degC as named):

``DeviceData.npn``  (:class:`NpnData`)
    temps_c, ic_a               sweep axes (1-D)
    vbe_v[corner]               2-D array [ic, temp] per HBT corner ('typ', 'bcs', 'wcs'), Nx=1 unit
    nf                          emission coefficient fitted from dVBE = nf*kT/q*ln(n)
    dvbe_v[n]                   dVBE(T) for ratio n at equal unit current, typ (1-D over temps_c)
    dvbe_sigma_v[units]         1-sigma of dVBE (V) from kit HBT mismatch vs number of separate units
    vbe(ic_a, temp_c, corner)   interpolated VBE of one unit (V); ToolError outside temps_c
``DeviceData.res[name]``  (:class:`ResData`) for 'rppd', 'rhigh', 'rsil'
    rsheet_ohm_sq, tc1_per_k, tc2_per_k2 (R(T) = R27*(1+tc1*dT+tc2*dT^2)),
    corner_frac {'bcs': -0.1, 'wcs': +0.1}, ratio_sigma_coeff_um (sigma(dR/R) = coeff/sqrt(W*L[um^2])),
    r_ohm(w_m, l_m, temp_c=27, corner='typ') estimated resistance (V/A) incl. end resistance
``DeviceData.cap[name]``  (:class:`CapData`) for 'cap_cmim' (file cmim.json)
    c_area_f_per_m2, c_perim_f_per_m (C = ca*W*L + cp*2*(W+L)), *_by_corner, c_f(w_m, l_m, corner)
``DeviceData.mos[name]``  (:class:`MosTable`) for 'sg13_lv_nmos', 'sg13_lv_pmos'
    lookup(l_m, gm_id, corner='tt', temp_c=27) -> dict(id_per_w, vgs, gds_per_id, ft_hz, vdsat);
                                ToolError when temp_c lies outside the corner's characterised temperatures
    avt_vum                     offset coefficient: sigma(VT) = avt / sqrt(W*L[um^2]) (V*um)

Added fields (all optional for readers of the contract above):

``NpnData``
    dvbe_ic_a                   current per branch (A) at which dvbe_v was taken (reference unit and n-unit side
                                each carry dvbe_ic_a in total: density ratio n)
    dvbe_by_corner_v[corner][n] dVBE(T) per HBT corner
    nf_model                    the model card's nf (read from the kit), for comparison with the fitted nf
    vbe_slope_v_per_k[corner]   dVBE/dT at 27 C per current (1-D over ic_a), from a quadratic fit over the
                                temps_c inside fit_window_c
    vbe_curv_v_per_k2[corner]   second-order coefficient c of VBE = a + b*dT + c*dT^2 (dT = T - 27 C)
    dvbe_tc_v_per_k[n]          d(dVBE)/dT (typ, linear fit)
    dvbe_sigma_v                keys are int units = separate Nx=1 units on EACH side of a matched pair
                                (equal current per side): sigma of VBE(side A) - VBE(side B)
    dvbe_ratio_sigma_v[n]       sigma of dVBE for 1 unit against n separate units (the Banba/PTAT pair)
    vbe_unit_sigma_v            fitted sigma of one unit's VBE: sigma(a:b) = vbe_unit_sigma*sqrt(1/a + 1/b)
    dvbe_sigma(units_a, units_b) that model (V)
    vbe_unit_sigma_by_nx_v[nx]  sigma of one instance's VBE (V) for an Nx-emitter npn13G2 (from u:u pairs)
    footprint_um2_by_nx[nx]     the kit PCell's bounding-box area (um^2) for Nx emitters
    mc_draws, mc_seed           Monte Carlo samples per configuration (draws x copies) and seed
    fit_window_c                (lo, hi) degC: nf, the VBE slope/curvature and the dVBE TC are fitted over
                                the sweep points inside it only (None: data written before the field,
                                fitted over all of temps_c, which then was -10..100 C)
``ResData``
    dw_m, rend_ohm_m            geometry fit R = rsheet*l/(w+dw) + rend_ohm_m/w (both ends together)
    tc_ref_w_m, tc_ref_l_m      geometry at which TC and corner_frac were measured
    tc1_by_corner, tc2_by_corner
    ratio_sigma_by_area {area_um2: sigma(dR/R)} the Monte Carlo points behind ratio_sigma_coeff_um
    fit_window_c                (lo, hi) degC of the R(T) points behind rsheet/dw/rend, tc1/tc2 and corner_frac
                                (None in older data); r_ohm() beyond it extrapolates the quadratic
``DeviceData``
    temp_range_c                (t_min, t_max) degC that every device table covers (npn temps_c and the MOS
                                temperatures of every corner): lookups outside it raise ToolError
``MosTable``
    w_m, l_m (axis), temps_c, corners, vds_v (axis), gm_id grid; lookup() takes vds_v (default 0.45 V,
    linear between the stored VDS) and interpolates linearly in log(L) and temperature (the corner must
    be one of ``corners``). vgs and vdsat are magnitudes (|VGS|, |VDSsat|) for PMOS too. ft_hz = gm/(2 pi Cgg).
    Values beyond the reachable gm/ID of a geometry are NaN.
    avt_vum is the single-device sigma(VT) coefficient; a pair's offset sigma is sqrt(2) times larger.
    vt_sigma_v_by_area {area_um2: sigma_v} the measured points behind avt_vum.
"""
from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.binding import ToolError

DATA_DIR_NAME = "data/characterisation"
REPO_DIR = Path(__file__).resolve().parents[3]
NPN_FILE = "npn13G2.json"
RES_FILE = "resistors.json"
MOS_META_FILE = "mos.json"
CAP_FILE = "cmim.json"
MOS_TABLE_COLUMNS = ("corner", "temp_c", "l_um", "vds_v", "gm_id", "vgs", "id_per_w", "gds_per_id",
                     "ft_hz", "vdsat")
T_REF_C = 27.0
TEMP_TOL_C = 1e-6      # a lookup this close outside the characterised temperatures is at the edge


def check_temp(what: str, temp_c: float, t_min_c: float, t_max_c: float) -> float:
    """temp_c clamped onto [t_min_c, t_max_c] if within TEMP_TOL_C of it, else a one-line ToolError."""
    if not (t_min_c - TEMP_TOL_C <= temp_c <= t_max_c + TEMP_TOL_C):   # NaN fails too
        raise ToolError(f"{what} asked at {temp_c:g} C, outside the characterised {t_min_c:g}..{t_max_c:g} C: "
                        f"run `bias-sizer characterise --spec <file>` to cover the spec's temperature range")
    return min(max(temp_c, t_min_c), t_max_c)


def default_data_dir() -> Path:
    """``<repo>/data/characterisation``."""
    return REPO_DIR / DATA_DIR_NAME


def mos_table_file(name: str) -> str:
    return f"{name}_gmid.csv"


@dataclass
class NpnData:
    """npn13G2 unit (Nx=1) data; see module docstring."""

    temps_c: np.ndarray
    ic_a: np.ndarray
    vbe_v: dict
    nf: float
    dvbe_v: dict
    dvbe_sigma_v: dict
    dvbe_ic_a: float = 5e-6
    dvbe_by_corner_v: dict = field(default_factory=dict)
    nf_model: float = float("nan")
    vbe_slope_v_per_k: dict = field(default_factory=dict)
    vbe_curv_v_per_k2: dict = field(default_factory=dict)
    dvbe_tc_v_per_k: dict = field(default_factory=dict)
    dvbe_ratio_sigma_v: dict = field(default_factory=dict)
    vbe_unit_sigma_v: float = float("nan")
    vbe_unit_sigma_by_nx_v: dict = field(default_factory=dict)
    footprint_um2_by_nx: dict = field(default_factory=dict)
    mc_draws: int = 0
    mc_seed: int = 0
    fit_window_c: tuple | None = None

    def vbe(self, ic_a: float, temp_c: float = T_REF_C, corner: str = "typ") -> float:
        """VBE (V) of one unit at collector current ic_a (A), interpolated linearly in ln(IC) and T;
        outside the characterised currents extrapolated along ln(IC) from the nearest two points
        (VBE is linear in ln IC there: the core runs its units at ~0.06 uA, below the sweep).
        A temperature outside temps_c (by more than TEMP_TOL_C) is a ToolError."""
        temp_c = check_temp(f"npn13G2 VBE ({corner})", temp_c, float(self.temps_c[0]), float(self.temps_c[-1]))
        table = np.asarray(self.vbe_v[corner])
        per_ic = np.array([np.interp(temp_c, self.temps_c, row) for row in table])
        x, xs = math.log(ic_a), np.log(self.ic_a)
        if x < xs[0] or x > xs[-1]:
            j = 0 if x < xs[0] else len(xs) - 2
            slope = (per_ic[j + 1] - per_ic[j]) / (xs[j + 1] - xs[j])
            return float(per_ic[j] + slope * (x - xs[j]))
        return float(np.interp(x, xs, per_ic))

    def dvbe_sigma(self, units_a: int, units_b: int) -> float:
        """1-sigma (V) of VBE(a units) - VBE(b units): sigma_unit*sqrt(1/a + 1/b) (separate Nx=1 units)."""
        return self.vbe_unit_sigma_v * math.sqrt(1.0 / units_a + 1.0 / units_b)

    def instance_sigma(self, nx: int) -> float:
        """Sigma (V) of one npn13G2 instance's VBE at Nx emitters: the measured value at that Nx, else
        the largest measured Nx below it (the kit draws one area factor per instance)."""
        known = self.vbe_unit_sigma_by_nx_v or {1: self.vbe_unit_sigma_v}
        return known[max(k for k in known if k <= nx)]

    def footprint_um2(self, nx: int) -> float:
        """Layout area (um^2) of one npn13G2 PCell with nx emitters."""
        return self.footprint_um2_by_nx[nx]


@dataclass
class ResData:
    """One resistor type; see module docstring."""

    name: str
    rsheet_ohm_sq: float
    tc1_per_k: float
    tc2_per_k2: float
    corner_frac: dict
    ratio_sigma_coeff_um: float
    dw_m: float = 0.0
    rend_ohm_m: float = 0.0
    tc_ref_w_m: float = 1e-6
    tc_ref_l_m: float = 20e-6
    tc1_by_corner: dict = field(default_factory=dict)
    tc2_by_corner: dict = field(default_factory=dict)
    ratio_sigma_by_area: dict = field(default_factory=dict)
    fit_window_c: tuple | None = None

    def segment_sigma(self, w_m: float, l_m: float) -> float:
        """Sigma of one w_m x l_m (m) resistor's relative value: coeff / sqrt(2 W L [um^2]) (the
        characterised coefficient is that of a pair's ratio, hence the 2)."""
        return self.ratio_sigma_coeff_um / math.sqrt(2 * w_m * l_m * 1e12)

    def r_ohm(self, w_m: float, l_m: float, temp_c: float = T_REF_C, corner: str = "typ") -> float:
        """Resistance (ohm) of one w_m x l_m resistor: body + ends, times the TC and corner factors."""
        r27 = self.rsheet_ohm_sq * l_m / (w_m + self.dw_m) + self.rend_ohm_m / w_m
        tc1 = self.tc1_by_corner.get(corner, self.tc1_per_k)
        tc2 = self.tc2_by_corner.get(corner, self.tc2_per_k2)
        dt = temp_c - T_REF_C
        # R(T) = R27 * (1 + tc1*dT + tc2*dT^2), corner as a fraction of the typical R27
        return r27 * (1.0 + self.corner_frac.get(corner, 0.0)) * (1.0 + tc1 * dt + tc2 * dt * dt)


@dataclass
class MosTable:
    """gm/ID table of one MOS type; see module docstring."""

    name: str
    w_m: float
    rows: dict            # (corner, temp_c, l_um, vds_v) -> {column: array over gm_id}
    gm_id: np.ndarray
    avt_vum: float = float("nan")
    vt_sigma_v_by_area: dict = field(default_factory=dict)

    @property
    def corners(self) -> list[str]:
        return sorted({k[0] for k in self.rows})

    @property
    def temps_c(self) -> list[float]:
        return sorted({k[1] for k in self.rows})

    @property
    def l_m(self) -> list[float]:
        return sorted({k[2] * 1e-6 for k in self.rows})

    @property
    def vds_v(self) -> list[float]:
        return sorted({k[3] for k in self.rows})

    def _at(self, corner: str, temp_c: float, l_um: float, vds_v: float, gm_id: float) -> dict:
        row = self.rows[(corner, temp_c, l_um, vds_v)]
        return {k: float(np.interp(gm_id, self.gm_id, v, left=np.nan, right=np.nan)) for k, v in row.items()}

    def lookup(self, l_m: float, gm_id: float, corner: str = "tt", temp_c: float = T_REF_C,
               vds_v: float = 0.45) -> dict:
        """id_per_w (A/m), vgs (V), gds_per_id (1/V), ft_hz, vdsat (V) at gm/ID (1/V) for length l_m.

        Linear interpolation in gm/ID, log(L), temperature and VDS (L and VDS clamped to the stored
        ranges). A temperature outside the corner's stored temperatures (by more than TEMP_TOL_C) is a
        ToolError.
        """
        if corner not in self.corners:
            raise KeyError(f"{self.name}: corner {corner} not characterised (have {self.corners})")
        temps = sorted({k[1] for k in self.rows if k[0] == corner})
        temp_c = check_temp(f"{self.name} gm/ID table ({corner})", temp_c, temps[0], temps[-1])
        lengths = sorted({k[2] for k in self.rows if k[0] == corner})
        vdss = sorted({k[3] for k in self.rows if k[0] == corner})

        def blend(axis, x, fn, log=False):
            xs = np.log(axis) if log else np.asarray(axis, float)
            xv = math.log(x) if log else x
            xv = min(max(xv, xs[0]), xs[-1])
            j = int(np.clip(np.searchsorted(xs, xv), 1, len(xs) - 1)) if len(xs) > 1 else 0
            if len(xs) == 1:
                return fn(axis[0])
            f = (xv - xs[j - 1]) / (xs[j] - xs[j - 1])
            a, b = fn(axis[j - 1]), fn(axis[j])
            return {k: (1 - f) * a[k] + f * b[k] for k in a}

        return blend(temps, temp_c, lambda t: blend(
            lengths, l_m * 1e6, lambda l: blend(
                vdss, vds_v, lambda v: self._at(corner, t, l, v, gm_id)), log=True))


@dataclass
class CapData:
    """cap_cmim: C = c_area*W*L + c_perim*2*(W+L) (F/m^2, F/m), per CAP corner too."""

    name: str
    c_area_f_per_m2: float
    c_perim_f_per_m: float
    c_area_by_corner: dict = field(default_factory=dict)
    c_perim_by_corner: dict = field(default_factory=dict)
    geoms_um: list = field(default_factory=list)
    f_hz: float = 0.0
    c_f_by_corner: dict = field(default_factory=dict)

    def c_f(self, w_m: float, l_m: float, corner: str = "typ") -> float:
        """Capacitance (F) of one w_m x l_m capacitor."""
        ca = self.c_area_by_corner.get(corner, self.c_area_f_per_m2)
        cp = self.c_perim_by_corner.get(corner, self.c_perim_f_per_m)
        return ca * w_m * l_m + cp * 2 * (w_m + l_m)

    def square_side_m(self, c_f: float, corner: str = "typ") -> float:
        """Side (m) of the square capacitor of c_f: root of ca*s^2 + 4*cp*s - C = 0."""
        ca = self.c_area_by_corner.get(corner, self.c_area_f_per_m2)
        cp = self.c_perim_by_corner.get(corner, self.c_perim_f_per_m)
        return (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * c_f)) / (2 * ca)


@dataclass
class DeviceData:
    npn: NpnData
    res: dict
    mos: dict
    cap: dict = field(default_factory=dict)

    @property
    def temp_range_c(self) -> tuple[float, float]:
        """(t_min, t_max) degC covered by every temperature table: the npn sweep and the MOS
        temperatures of every corner of every MOS type."""
        lows, highs = [float(self.npn.temps_c[0])], [float(self.npn.temps_c[-1])]
        for m in self.mos.values():
            for corner in m.corners:
                temps = [k[1] for k in m.rows if k[0] == corner]
                lows.append(min(temps))
                highs.append(max(temps))
        return max(lows), min(highs)


# ----------------------------------------------------------------------------------- writing
def _jsonable(obj):
    if isinstance(obj, np.ndarray):
        return [_jsonable(x) for x in obj.tolist()]
    if isinstance(obj, dict):
        return {str(k): _jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_jsonable(x) for x in obj]
    if isinstance(obj, float):
        return float(f"{obj:.6g}") if math.isfinite(obj) else None
    if isinstance(obj, (np.floating, np.integer)):
        return _jsonable(obj.item())
    return obj


def write_json(path: Path, data: dict) -> None:
    path.write_text(json.dumps(_jsonable(data), indent=1) + "\n")


def write_mos_table(path: Path, rows: list[dict]) -> None:
    """rows: dicts with MOS_TABLE_COLUMNS; floats written with 4 significant digits."""
    with path.open("w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(MOS_TABLE_COLUMNS)
        for row in rows:
            writer.writerow([row[c] if isinstance(row[c], str) else
                             ("nan" if not math.isfinite(row[c]) else f"{row[c]:.4g}") for c in MOS_TABLE_COLUMNS])


# ----------------------------------------------------------------------------------- reading
def _load_npn(d: dict) -> NpnData:
    return NpnData(
        temps_c=np.asarray(d["temps_c"], float), ic_a=np.asarray(d["ic_a"], float),
        vbe_v={c: np.asarray(v, float) for c, v in d["vbe_v"].items()}, nf=d["nf"],
        dvbe_v={int(n): np.asarray(v, float) for n, v in d["dvbe_v"].items()},
        dvbe_sigma_v={int(u): s for u, s in d["dvbe_sigma_v"].items()},
        dvbe_ic_a=d["dvbe_ic_a"],
        dvbe_by_corner_v={c: {int(n): np.asarray(v, float) for n, v in x.items()}
                          for c, x in d.get("dvbe_by_corner_v", {}).items()},
        nf_model=d.get("nf_model") or float("nan"),
        vbe_slope_v_per_k={c: np.asarray(v, float) for c, v in d.get("vbe_slope_v_per_k", {}).items()},
        vbe_curv_v_per_k2={c: np.asarray(v, float) for c, v in d.get("vbe_curv_v_per_k2", {}).items()},
        dvbe_tc_v_per_k={int(n): v for n, v in d.get("dvbe_tc_v_per_k", {}).items()},
        dvbe_ratio_sigma_v={int(n): v for n, v in d.get("dvbe_ratio_sigma_v", {}).items()},
        vbe_unit_sigma_v=d.get("vbe_unit_sigma_v") or float("nan"),
        vbe_unit_sigma_by_nx_v={int(k): v for k, v in d.get("vbe_unit_sigma_by_nx_v", {}).items()},
        footprint_um2_by_nx={int(k): v for k, v in d.get("footprint_um2_by_nx", {}).items()},
        mc_draws=d.get("mc_draws", 0), mc_seed=d.get("mc_seed", 0),
        fit_window_c=_window(d.get("fit_window_c")))


def _window(value) -> tuple | None:
    return None if value is None else (float(value[0]), float(value[1]))


def _load_res(name: str, d: dict) -> ResData:
    d = dict(d)
    d["ratio_sigma_by_area"] = {float(a): s for a, s in d.get("ratio_sigma_by_area", {}).items()}
    d["fit_window_c"] = _window(d.get("fit_window_c"))
    return ResData(name=name, **d)


def _load_mos(data_dir: Path, name: str, meta: dict) -> MosTable:
    grouped: dict = {}
    with (data_dir / mos_table_file(name)).open() as fh:
        for rec in csv.DictReader(fh):
            key = (rec["corner"], float(rec["temp_c"]), float(rec["l_um"]), float(rec["vds_v"]))
            grouped.setdefault(key, []).append(rec)
    rows, grid = {}, None
    for key, recs in grouped.items():
        recs.sort(key=lambda r: float(r["gm_id"]))
        grid = np.array([float(r["gm_id"]) for r in recs])
        rows[key] = {c: np.array([float(r[c]) for r in recs]) for c in MOS_TABLE_COLUMNS[5:]}
    return MosTable(name=name, w_m=meta["w_m"], rows=rows, gm_id=grid, avt_vum=meta["avt_vum"],
                    vt_sigma_v_by_area={float(a): s for a, s in meta.get("vt_sigma_v_by_area", {}).items()})


def load_device_data(data_dir: Path | None = None) -> DeviceData:
    """Read ``data/characterisation`` (or ``data_dir``) into :class:`DeviceData`."""
    data_dir = Path(data_dir) if data_dir else default_data_dir()
    if not (data_dir / NPN_FILE).is_file():
        raise FileNotFoundError(f"no characterisation data in {data_dir}: run `bias-sizer characterise`")
    npn = _load_npn(json.loads((data_dir / NPN_FILE).read_text()))
    res = {name: _load_res(name, d) for name, d in json.loads((data_dir / RES_FILE).read_text()).items()}
    mos_meta = json.loads((data_dir / MOS_META_FILE).read_text())
    mos = {name: _load_mos(data_dir, name, meta) for name, meta in mos_meta.items()}
    cap = {}
    if (data_dir / CAP_FILE).is_file():
        cap = {name: CapData(name=name, **d) for name, d in json.loads((data_dir / CAP_FILE).read_text()).items()}
    return DeviceData(npn=npn, res=res, mos=mos, cap=cap)
