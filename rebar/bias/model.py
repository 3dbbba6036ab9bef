# ----------------------------------------------------------------------
# rebar/bias/model.py  hand model of a MOS device from the table
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def specific_current(beta_sq, n, ut):
    """EKV specific current of one square, from the square-law beta of a grounded-source device.

    The square-law slope is the EKV beta over n, so I_spec = 2 n^2 beta_sq UT^2.
    """
    return 2 * n ** 2 * beta_sq * ut ** 2


def interpolation(v):
    """EKV forward current over the specific current, ln^2(1 + e^(v/2))."""
    if v > 80:
        return (v / 2) ** 2
    return math.log1p(math.exp(v / 2)) ** 2


def inverse(ic):
    """Normalised pinch-off to source voltage of an inversion coefficient."""
    if ic <= 0:
        raise ValueError(f"inversion coefficient {ic} is not positive")
    root = math.sqrt(ic)
    # 2 ln(e^root - 1), written so that neither end overflows or cancels
    if root > 30:
        return 2 * root
    return 2 * math.log(math.expm1(root))


@dataclass(frozen=True)
class Mos:
    """One device kind at one process and temperature.

    vt and beta_sq come from the square-law fit in strong inversion
    (ID = beta_sq W/L (VGS - VT)^2 / 2), n from the weak-inversion slope,
    and the specific current that joins both ends from specific_current.
    """
    vt: float
    beta_sq: float
    n: float
    temp_c: float
    gm_id_points: tuple = ()    # (IC, gm/ID) of the characterised sweep, IC rising

    @property
    def ut(self):
        return thermal_voltage(self.temp_c)

    @property
    def ispec_sq(self):
        return specific_current(self.beta_sq, self.n, self.ut)

    def ic(self, current, squares):
        return current / (self.ispec_sq * squares)

    def squares_for(self, current, ic):
        return current / (self.ispec_sq * ic)

    def vgs(self, current, squares, vs=0.0):
        """Gate to bulk voltage for a current, the source vs above the bulk."""
        return self.vt + self.n * (vs + self.ut * inverse(self.ic(current, squares)))

    def vdsat(self, current, squares):
        """Saturation voltage, 2 UT sqrt(IC + 1/4) + 3 UT."""
        return self.ut * (2 * math.sqrt(self.ic(current, squares) + 0.25) + 3)

    def gm_id(self, current, squares):
        """gm/ID from the characterised sweep, interpolated in ln IC, where it
        reaches the inversion coefficient, else from the EKV law."""
        ic = self.ic(current, squares)
        points = self.gm_id_points
        if points and points[0][0] <= ic <= points[-1][0]:
            for (low, below), (high, above) in zip(points, points[1:]):
                if low <= ic <= high:
                    share = math.log(ic / low) / math.log(high / low)
                    return below + share * (above - below)
        return 1 / (self.n * self.ut * (0.5 + math.sqrt(0.25 + ic)))


def mos(table, device, process, temp, l):
    """The Mos of one device, process, temperature and length of the table."""
    point = table["mos"][device][f"{process}_{temp:g}"]["l_um"][f"{l:g}"]
    points = tuple(sorted((float(ic), value) for ic, value in point["gm_id"].items()))
    return Mos(point["vt"], point["beta_sq"], point["n"], temp, points)


def secant_beta(model, squares, current, ic1, levels):
    """beta as the dc bench takes it, from a model of one M1 unit.

    The squared slope of sqrt(2 ID) between the currents at which M1 sits
    at the given inversion levels at tt (ic1 there), scaled with the
    corner's current.
    """
    low, high = (level / ic1 * current for level in levels)
    rise = math.sqrt(2 * high) - math.sqrt(2 * low)
    return (rise / (model.vgs(high, squares) - model.vgs(low, squares))) ** 2
