"""Input-referred offsets from device areas and the kit's mismatch coefficients (Pelgrom)."""

import math

PELGROM_MV_UM = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}


def sigma_vt_mv(device):
    """One device's threshold sigma in mV: A_vt over sqrt(W L)."""
    if device.model not in PELGROM_MV_UM:
        raise ValueError(f"no mismatch coefficient for {device.model}")
    if device.area_um2 <= 0:
        raise ValueError(f"{device.name}: area {device.area_um2} um2")
    return PELGROM_MV_UM[device.model] / math.sqrt(device.area_um2)


def pair_offset_mv(pair, load, gm_pair, gm_load):
    """Input-referred sigma of a differential pair with a current-mirror load: both halves of each, the load's
    share scaled by gm_load / gm_pair."""
    if gm_pair <= 0 or gm_load <= 0:
        raise ValueError("transconductances must be positive")
    return math.sqrt(2) * math.hypot(sigma_vt_mv(pair), gm_load / gm_pair * sigma_vt_mv(load))


def mirror_error(first, second, gm_over_id):
    """Relative sigma of a current copied from one device to another at a given gm/ID (1/V)."""
    return gm_over_id * math.hypot(sigma_vt_mv(first), sigma_vt_mv(second)) * 1e-3


def output_offset_mv(stage1_mv, noise_gain):
    """One half's output offset: stage1's input offset times the main loop's noise gain (1 + Rf / Rin)."""
    return stage1_mv * noise_gain


def open_loop_spread(ea_p_mv, ea_n_mv, slope_per_v):
    """Sigma of ln(Iq) with the loop open: both error amplifiers' offsets act as VCORR does."""
    return slope_per_v * math.hypot(ea_p_mv, ea_n_mv) * 1e-3
