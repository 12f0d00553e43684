"""Linear phase-domain model of the type-II, third-order charge-pump loop."""

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


class LinearLoop:
    """The loop in the phase domain, with the reference sampling delay as exp(-s delay).

    Frequencies are in Hz. open_loop is G(f), closed_loop is H = G / (1 + G) from reference phase
    to output phase over N (so H(0) = 1), and error_transfer is 1 - H. The delay defaults to half a
    reference period, the mean wait of a phase error for the next PFD sample.
    """

    def __init__(self, kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, n=16, fref=250e6, delay_s=None):
        values = dict(kvco_hz_per_v=kvco_hz_per_v, icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
                      n=n, fref=fref)
        for name, value in values.items():
            if not np.isfinite(value) or value <= 0:
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        self.kvco = float(kvco_hz_per_v)
        self.icp = float(icp_a)
        self.r = float(r_ohm)
        self.c1 = float(c1_f)
        self.c2 = float(c2_f)
        self.n = float(n)
        self.fref = float(fref)
        self.delay = 0.5 / self.fref if delay_s is None else float(delay_s)
        if not np.isfinite(self.delay) or self.delay < 0:
            raise LoopError(f"delay_s must be zero or more, not {delay_s!r}")

        # zero and pole of the filter impedance
        self.zero_rad = 1.0 / (self.r * self.c1)
        self.pole_rad = (self.c1 + self.c2) / (self.r * self.c1 * self.c2)

    def filter_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s / self.pole_rad))

    def open_loop(self, f):
        # Icp / 2 pi (A/rad) times Z times 2 pi Kvco / s over N, so the two 2 pi cancel
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return self.icp * self.kvco * self.filter_impedance(f) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def open_loop_phase_deg(self, f):
        """Phase of G unwrapped, so the delay can take it past -180 degrees without a jump."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        radians = -np.pi + np.arctan(w / self.zero_rad) - np.arctan(w / self.pole_rad) - w * self.delay
        return np.degrees(radians)

    def unity_gain_hz(self):
        def excess(log_f):
            return np.log(abs(self.open_loop(10.0 ** log_f)))
        low, high = self._bracket(excess)
        return 10.0 ** brentq(excess, low, high, xtol=1e-12)

    def phase_margin_deg(self):
        return float(180.0 + self.open_loop_phase_deg(self.unity_gain_hz()))

    def bandwidth_hz(self):
        """First frequency where |H| falls to 1 / sqrt(2), above any peaking."""
        def excess(log_f):
            return abs(self.closed_loop(10.0 ** log_f)) - np.sqrt(0.5)
        low, high = self._bracket(excess)
        return 10.0 ** brentq(excess, low, high, xtol=1e-12)

    def _bracket(self, function):
        """The first sign change of function(log10 f) from positive to negative on a fine grid."""
        grid = np.linspace(1.0, np.log10(self.fref), 4001)
        values = np.array([function(x) for x in grid])
        if not np.all(np.isfinite(values)):
            raise LoopError("the loop transfer is not finite on the search grid")
        falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falls.size == 0:
            raise LoopError("the loop has no crossing below the reference frequency")
        return grid[falls[0]], grid[falls[0] + 1]
