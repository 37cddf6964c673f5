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
    vbe(ic_a, temp_c, corner)   interpolated VBE of one unit (V)
``DeviceData.res[name]``  (:class:`ResData`) for 'rppd', 'rhigh', 'rsil'
    rsheet_ohm_sq, tc1_per_k, tc2_per_k2 (R(T) = R27*(1+tc1*dT+tc2*dT^2)),
    corner_frac {'bcs': -0.1, 'wcs': +0.1}, ratio_sigma_coeff_um (sigma(dR/R) = coeff/sqrt(W*L[um^2])),
    r_ohm(w_m, l_m, temp_c=27, corner='typ') estimated resistance (V/A) incl. end resistance
``DeviceData.mos[name]``  (:class:`MosTable`) for 'sg13_lv_nmos', 'sg13_lv_pmos'
    lookup(l_m, gm_id, corner='tt', temp_c=27) -> dict(id_per_w, vgs, gds_per_id, ft_hz, vdsat)
    avt_vum                     offset coefficient: sigma(VT) = avt / sqrt(W*L[um^2]) (V*um)
"""
from __future__ import annotations

DATA_DIR_NAME = "data/characterisation"
