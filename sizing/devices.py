import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from .tables import BUILD_HINT, SIZING_CORNERS, TablesDamaged, TablesMissing, extras_path, table_path

QUANTITIES = ("gm_id", "gds_id", "vdsat", "vth", "cgg_w")
# secant span of the fits, the log of the factor either side of the centre (1.42)
FIT_SPAN = 0.35
VOLTAGES = ("vgs", "vdsat")
VOLTAGE_FLOOR = 0.01


@dataclass
class Fit:
    """q = value * (j / j0)^current * (L / L0)^length, with j = ID / W."""

    value: float
    current: float
    length: float


class DeviceTable:
    def __init__(self, path):
        try:
            with np.load(path) as data:
                self.device = str(data["device"])
                self.corner = str(data["corner"])
                self.lengths = data["lengths"]
                self.vgs = data["vgs"]
                self.vds = data["vds"]
                self.vsb = data["vsb"]
                # quantities stacked on the last axis, the log of ID/W last
                self.stack = np.stack([data[quantity] for quantity in QUANTITIES] + [np.log(data["id_w"])], axis=-1)
        except Exception as error:
            raise TablesDamaged(f"device table {path} cannot be read ({type(error).__name__}: {error}); {BUILD_HINT}")
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs), len(QUANTITIES) + 1)
        if self.stack.shape != shape or not np.all(np.isfinite(self.stack)):
            raise TablesDamaged(f"device table {path} has a wrong shape or values that are not finite; {BUILD_HINT}")
        self._length_basis = CubicSpline(np.log(self.lengths), np.eye(len(self.lengths)), bc_type="natural")

    def _pair(self, axis, value):
        """Lower index and weights of the two grid points about a value."""
        value = float(np.clip(value, axis[0], axis[-1]))
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, np.array([1.0 - fraction, fraction])

    def _curves(self, length, vds, vsb):
        """Quantities against VGS at one length, VDS and VSB, one column each."""
        length = float(np.clip(length, self.lengths[0], self.lengths[-1]))
        along_length = self._length_basis(np.log(length))
        source, along_vsb = self._pair(self.vsb, vsb)
        drain, along_vds = self._pair(self.vds, vds)
        block = self.stack[:, source : source + 2, drain : drain + 2]
        return np.einsum("l,s,d,lsdgq->gq", along_length, along_vsb, along_vds, block)

    def _result(self, curves, vgs, id_w=None):
        values = CubicSpline(self.vgs, curves)(vgs)
        result = {quantity: float(values[index]) for index, quantity in enumerate(QUANTITIES)}
        result["id_w"] = float(np.exp(values[-1]) if id_w is None else id_w)
        result["vgs"] = float(vgs)
        return result

    def at_voltage(self, vgs, length, vds, vsb=0.0):
        return self._result(self._curves(length, vds, vsb), vgs)

    def at_current(self, id_w, length, vds, vsb=0.0):
        curves = self._curves(length, vds, vsb)
        log_current = curves[:, -1]
        usable = np.concatenate([[True], np.diff(log_current) > 1e-6])
        usable &= log_current > np.log(1e-13)
        # a density beyond the sweep is held at its end, so a wild start cannot extrapolate
        log_id_w = float(np.clip(np.log(id_w), log_current[usable][0], log_current[usable][-1]))
        vgs = float(PchipInterpolator(log_current[usable], self.vgs[usable])(log_id_w))
        return self._result(curves, vgs, id_w)

    def diode(self, id_w, length, vsb=0.0, passes=6):
        """Operating point with VDS = VGS."""
        vgs = 0.6
        for _ in range(passes):
            vgs = self.at_current(id_w, length, vgs, vsb)["vgs"]
        return self.at_current(id_w, length, vgs, vsb)

    def fit(self, id_w, length, vds, vsb=0.0, span=FIT_SPAN, names=("gm_id", "gds_id", "vdsat", "vgs", "cgg_w")):
        """Local monomials in ID/W and L: secant slopes in log space over +-span about the centre.

        The span is wide enough to hold over the steps of the passes near the result, and to
        give the trend across the halo implant's plateau of gds/ID in length. It is the same in
        every pass, so every start ends on the same fits.
        """
        centre = self.at_current(id_w, length, vds, vsb)
        step = np.exp(span)
        up_current = self.at_current(id_w * step, length, vds, vsb)
        down_current = self.at_current(id_w / step, length, vds, vsb)
        longest = min(length * step, self.lengths[-1])
        shortest = max(length / step, self.lengths[0])
        up_length = self.at_current(id_w, longest, vds, vsb)
        down_length = self.at_current(id_w, shortest, vds, vsb)
        length_span = np.log(longest / shortest)
        def slope(upper, lower, width):
            # a quantity that is not positive at both ends (a density off the sweep) gets no slope
            if width <= 0 or upper <= 0 or lower <= 0:
                return 0.0
            return float(np.log(upper / lower) / width)

        # A far start can ask a short pfet_01v8_lvt for less current than it leaks at VGS = 0.
        # Its voltages are then held at a floor, and the pass moves the device away.
        for name in VOLTAGES:
            centre[name] = max(centre[name], VOLTAGE_FLOOR)
        fits = {}
        for name in names:
            if centre[name] <= 0:
                raise ValueError(f"{self.device}: {name} is {centre[name]:.3g} at {id_w:.3g} A/um and L = {length} um")
            fits[name] = Fit(
                centre[name],
                slope(up_current[name], down_current[name], 2 * span),
                slope(up_length[name], down_length[name], length_span),
            )
        return centre, fits


EXTRAS_KEYS = {
    "noise": ("gamma", "flicker", "exponent"),
    "res_high_po": ("sheet", "head", "shrink"),
    "cap_mim_m3_1": ("area", "perimeter"),
}


def read_extras(path):
    try:
        extras = json.loads(Path(path).read_text())
        for group, keys in EXTRAS_KEYS.items():
            entries = extras[group].values() if group == "noise" else [extras[group]]
            for entry in entries:
                for key in keys:
                    if not np.isfinite(float(entry[key])):
                        raise ValueError(f"{group} {key} is not finite")
        for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
            extras["noise"][device]
    except Exception as error:
        raise TablesDamaged(f"{path} cannot be read ({type(error).__name__}: {error}); {BUILD_HINT}")
    return extras


class Tables:
    def __init__(self, folder, corners=SIZING_CORNERS):
        folder = Path(folder)
        missing = [
            str(table_path(folder, corner, device))
            for corner in corners
            for device in ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt")
            if not table_path(folder, corner, device).exists()
        ]
        if not extras_path(folder).exists():
            missing.append(str(extras_path(folder)))
        if missing:
            raise TablesMissing(f"device tables missing in {folder} ({missing[0]} and {len(missing) - 1} more): {BUILD_HINT}")
        self.folder = folder
        self._cache = {}
        self.extras = read_extras(extras_path(folder))

    def __call__(self, corner, device):
        key = (corner, device)
        if key not in self._cache:
            self._cache[key] = DeviceTable(table_path(self.folder, corner, device))
        return self._cache[key]
