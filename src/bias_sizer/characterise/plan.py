"""What to sweep: axes, corners, geometries and Monte Carlo sizes of the characterisation.

Two forms: the full one (every corner) and the short CI one (typ plus a few corners, fewer points).
Numbers here are sweep settings, not device data.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kit.binding import corner_table


def lib_line(device_class: str, corner: str, mismatch: bool = False) -> str:
    """``.lib`` line for one device class and corner, from the kit binding's corner table."""
    entry = corner_table()[device_class]
    pattern = entry["mismatch"] if mismatch else entry["section"]
    return f".lib {entry['lib']} {pattern.format(corner=corner)}"


@dataclass
class Plan:
    """Sweep settings. Temperatures in degC, currents in A, lengths in um (kit instance units)."""

    short: bool = False
    t_start_c: float = -10.0
    t_stop_c: float = 100.0
    t_step_c: float = 5.0
    # npn13G2
    hbt_corners: list = field(default_factory=lambda: list(corner_table()["hbt"]["corners"]))
    ic_a: list = field(default_factory=lambda: [0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6])
    dvbe_ratios: list = field(default_factory=lambda: [8, 24, 48])
    dvbe_ic_a: float = 5e-6
    npn_mc_units: list = field(default_factory=lambda: [1, 2, 4, 8, 16])
    npn_mc_ratios: list = field(default_factory=lambda: [8, 24])
    npn_mc_nx: list = field(default_factory=lambda: [4, 8])   # multi-emitter units: u:u pairs of Nx=k
    npn_mc_nx_units: int = 4                                  # (is the per-instance sigma Nx-independent?)
    npn_mc_copies: int = 4
    mc_draws: int = 40
    mc_chunk_draws: int = 5
    mc_seed: int = 1
    # resistors
    res_devices: list = field(default_factory=lambda: ["rppd", "rhigh", "rsil"])
    res_corners: list = field(default_factory=lambda: list(corner_table()["res"]["corners"]))
    res_w_um: list = field(default_factory=lambda: [0.5, 1.0, 2.0, 4.0])
    res_l_um: list = field(default_factory=lambda: [5.0, 10.0, 20.0, 40.0])
    res_ref_um: tuple = (1.0, 20.0)
    res_v_bias_v: float = 0.1
    res_mc_geoms_um: list = field(default_factory=lambda: [(0.5, 5.0), (1.0, 10.0), (2.0, 20.0), (4.0, 40.0)])
    res_mc_pairs: int = 8
    # MOS
    mos_devices: list = field(default_factory=lambda: ["sg13_lv_nmos", "sg13_lv_pmos"])
    mos_corners: list = field(default_factory=lambda: list(corner_table()["mos"]["corners"]))
    mos_temps_c: list = field(default_factory=lambda: [-10.0, 27.0, 100.0])
    mos_l_um: list = field(default_factory=lambda: [0.13, 0.5, 1.0, 2.0, 5.0, 10.0])
    mos_w_um: float = 5.0
    mos_vds_v: list = field(default_factory=lambda: [0.3, 0.6])
    vgs_stop_v: float = 1.2
    vgs_step_v: float = 0.005
    gm_id_grid: list = field(default_factory=lambda: [3, 4, 5, 6, 7, 8, 9, 10, 12, 14, 16, 18, 20, 22, 24, 26])
    mos_mc_geoms_um: list = field(default_factory=lambda: [(0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (5.0, 5.0)])
    mos_mc_copies: int = 10
    mos_mc_draws: int = 40
    mos_mc_vgs_v: float = 0.6
    mos_mc_vds_v: float = 0.3
    # cap_cmim: sizes (um) for the area/perimeter fit, AC frequency (Hz), CAP corners
    cap_geoms_um: list = field(default_factory=lambda: [(5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (5.0, 40.0)])
    cap_f_hz: float = 1e6
    cap_corners: list = field(default_factory=lambda: list(corner_table()["cap"]["corners"]))

    @classmethod
    def make(cls, short: bool) -> "Plan":
        """The full plan, or the CI form: typ + extreme corners, coarse temperatures, small MC."""
        if not short:
            return cls()
        return cls(short=True, t_step_c=10.0, mc_draws=20, res_mc_pairs=6,
                   mos_corners=["tt", "ss", "ff"], mos_temps_c=[27.0], mos_l_um=[0.13, 1.0, 5.0],
                   vgs_step_v=0.01, mos_mc_draws=8)
