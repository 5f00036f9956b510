"""Look-up in the sizing tables (gm/ID method), a short numpy interpolation.

pygmid was not used: it reads its own MATLAB table format, and the few look-ups that GLEQ's
sizing needs (ID/W, VGS, gm/gds, fT and Cgg/W at a chosen gm/ID) take a page of numpy here.

    from gleq.sizing.lookup import Table
    t = Table()                                  # build/tables/mos_tt_27C.npz
    t.at_gmid("nmos", l=1.0, gm_id=13, vds=1.65)  # {'id_w': A/um, 'vgs': V, 'gm_gds': ..., 'ft': Hz, 'cgg_w': F/um}
    t.width("pmos", l=0.5, gm_id=13, current=200e-6)
"""

import math
from pathlib import Path

import numpy as np

TABLES = Path("build/tables")


class Table:
    def __init__(self, process="tt", temp=27, folder=TABLES):
        path = Path(folder) / f"mos_{process}_{temp:g}C.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run `make tables`")
        self.data = dict(np.load(path))
        self.vgs = self.data["vgs"]

    def curve(self, device, quantity, l, vds, vsb=0.0):
        """One quantity against VGS, interpolated linearly in L, VDS and VSB."""
        values = self.data[f"{device}_{quantity}"]
        for axis, (grid, point) in enumerate(((self.data[f"{device}_l"], l), (self.data["vds"], vds),
                                              (self.data["vsb"], vsb))):
            if not grid[0] <= point <= grid[-1]:
                raise ValueError(f"{point} lies outside the table's range {grid[0]} to {grid[-1]}")
            upper = int(np.clip(np.searchsorted(grid, point), 1, len(grid) - 1))
            share = (point - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            values = (1 - share) * np.take(values, upper - 1, axis=0) + share * np.take(values, upper, axis=0)
        return values

    def at_vgs(self, device, l, vgs, vds, vsb=0.0):
        names = ("ids", "gm", "gds", "cgg", "vth")
        point = {name: float(np.interp(vgs, self.vgs, self.curve(device, name, l, vds, vsb))) for name in names}
        return self._summary(point, vgs)

    def at_gmid(self, device, l, gm_id, vds, vsb=0.0):
        ids = self.curve(device, "ids", l, vds, vsb)
        ratio = self.curve(device, "gm", l, vds, vsb) / np.maximum(ids, 1e-30)
        usable = ids > 1e-12
        peak = int(np.argmax(np.where(usable, ratio, 0)))
        falling = slice(peak, None)
        if not ratio[falling][-1] <= gm_id <= ratio[peak]:
            raise ValueError(f"gm/ID {gm_id} is out of reach for {device} L={l} (max {ratio[peak]:.1f})")
        # gm/ID falls monotonically above the peak: interpolate VGS on the reversed curve
        vgs = float(np.interp(gm_id, ratio[falling][::-1], self.vgs[falling][::-1]))
        return self.at_vgs(device, l, vgs, vds, vsb)

    def width(self, device, l, gm_id, current, vds=1.65, vsb=0.0):
        """Width in um for a current in A at a gm/ID."""
        return current / self.at_gmid(device, l, gm_id, vds, vsb)["id_w"]

    @staticmethod
    def _summary(point, vgs):
        return {"vgs": vgs, "id_w": point["ids"], "gm_id": point["gm"] / point["ids"],
                "gm_gds": point["gm"] / point["gds"], "ft": point["gm"] / (2 * math.pi * point["cgg"]),
                "cgg_w": point["cgg"], "vth": point["vth"]}


def mismatch_sigma_v(device, w_um, l_um):
    """Threshold mismatch of one device from the kit's delvto coefficients (V)."""
    coefficient = {"nmos": 7e-3, "pmos": 4.5e-3}[device]
    return coefficient / math.sqrt(w_um * l_um)
