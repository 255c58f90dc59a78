"""The third-order loop filter: vctrl --R1-- x --C1-- vss, C2 on vctrl, vctrl --R3-- vtune --C3-- vss."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# node order of the admittance matrix
VCTRL, X, VTUNE = 0, 1, 2


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float  # the drawn C3 with the ring's vtune input added

    def admittance(self, s):
        """Nodal admittance matrices, shape (len(s), 3, 3)."""
        s = np.atleast_1d(np.asarray(s, complex))
        g1, g3 = 1 / self.r1, 1 / self.r3
        matrix = np.zeros((s.size, 3, 3), complex)
        matrix[:, VCTRL, VCTRL] = s * self.c2 + g1 + g3
        matrix[:, VCTRL, X] = matrix[:, X, VCTRL] = -g1
        matrix[:, VCTRL, VTUNE] = matrix[:, VTUNE, VCTRL] = -g3
        matrix[:, X, X] = s * self.c1 + g1
        matrix[:, VTUNE, VTUNE] = s * self.c3 + g3
        return matrix

    def response(self, s, injection):
        """vtune for unit currents injected into (vctrl, x, vtune), as a complex array over s."""
        currents = np.broadcast_to(np.asarray(injection, complex), (np.atleast_1d(s).size, 3))
        return np.linalg.solve(self.admittance(s), currents[..., None])[:, VTUNE, 0]

    def pump(self, s, alpha):
        """vtune per ampere into vctrl while alpha of it leaves x: C1 then acts as C1 / (1 - alpha)."""
        return self.response(s, (1.0, -alpha, 0.0))

    def resistor_noise(self, s, temperature_k):
        """vtune noise densities (V^2/Hz, one-sided) of R1 and R3, as a dict over s."""
        found = {}
        for name, resistance, nodes in (("R1", self.r1, (VCTRL, X)), ("R3", self.r3, (VCTRL, VTUNE))):
            injection = np.zeros(3)
            injection[nodes[0]], injection[nodes[1]] = 1.0, -1.0
            found[name] = 4 * BOLTZMANN * temperature_k / resistance * np.abs(self.response(s, injection)) ** 2
        return found

    def zero_hz(self, alpha):
        return 1 / (2 * np.pi * self.r1 * self.c1 / (1 - alpha))
