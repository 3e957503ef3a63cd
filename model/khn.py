"""KHN biquad model

The current-mode OTA-C KHN loop of khn_biquad as nodal equations, with the error terms of the
paper "Universal Current-Mode OTA-C KHN Biquad" (section IV, A: finite output resistances;
section IV, B: current-mirror gains).

Nodes and signs (every current is the current driven into the node named):

    X1:  a1*I - (Y11 + Ys1)*V1 + y12*V2 + y1c*Vc = 0   splitter copy a1, OTA5's O_FB and C1 in
                                                       Y11, OTA3's O_FB as y12 = -b21*gm2,
                                                       splitter Rout in Ys1, C1 from C1B in y1c
    X2:  y21*V1 - Y22*V2 = 0                           OTA5's O_INT, y21 = b12*gm1; Y22 = sC2 + 1/R2
    C1B: y14*V1 + y23*V2 - (Ycc + Yh)*Vc = 0           C1 in y14 and Ycc (the core's side),
                                                       khn_hpsum's input admittance Yh
    BP = y13*V1,  LP = y22o*V2,  HP = khp*Yh*Vc        O_BP = b13*gm1, O_LP = b22*gm2, and
                                                       khn_hpsum's gain from its input current

Y11 = sC1 + b11*gm1 (OTA5's O_FB onto its own input node) + 1/R1. Each admittance is a function
of frequency taken from a block simulation, so the mirrors' excess phase is in it. With Yh large,
Vc is small and HP = khp*(y14*V1 + y23*V2): C1's own current, i(C1) = I - I_LP - I_BP by KCL.
"""
import numpy as np

TWO_PI = 2 * np.pi


class Response:
    """A block's complex response sampled on a frequency grid, interpolated between samples."""

    def __init__(self, frequency, value, name='response'):
        frequency = np.asarray(frequency, dtype=float)
        value = np.asarray(value, dtype=complex)
        if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != value.shape:
            raise ValueError(f'{name}: needs at least two frequencies with one value each')
        if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ValueError(f'{name}: frequencies must be positive and rising')
        if not np.all(np.isfinite(value)):
            raise ValueError(f'{name}: a value is not finite')
        self.frequency, self.value, self.name = frequency, value, name

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.frequency[0] * (1 - 1e-9)) or np.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise ValueError(f'{self.name}: asked outside {self.frequency[0]:g} to {self.frequency[-1]:g} Hz')
        # linear in f between samples: exact for the g + j*w*C of a node
        x = self.frequency
        return np.interp(f, x, self.value.real) + 1j * np.interp(f, x, self.value.imag)

    @classmethod
    def constant(cls, value, name='constant'):
        return cls([1.0, 1e9], [value, value], name)

    @classmethod
    def admittance(cls, conductance, capacitance, name='admittance'):
        f = np.logspace(0, 9, 200)
        return cls(f, conductance + 1j * TWO_PI * f * capacitance, name)


class Biquad:
    """The whole loop from its blocks' responses: splitter (a1, ys1), core (y11 to y23, y1c, ycc),
    khn_hpsum (yh, khp)."""

    NAMES = ('a1', 'ys1', 'y11', 'y12', 'y21', 'y22', 'y13', 'y14', 'y22o', 'y23', 'y1c', 'ycc',
             'yh', 'khp')

    def __init__(self, **responses):
        missing = [n for n in self.NAMES if n not in responses]
        if missing:
            raise ValueError('missing block responses: ' + ', '.join(missing))
        self.r = responses

    def plate(self, f):
        """Vc/V1 at C1's lower plate, and X1's admittance with C1B's share in it."""
        r = self.r
        g = (r['y14'](f) + r['y23'](f) * r['y21'](f) / r['y22'](f)) / (r['ycc'](f) + r['yh'](f))
        return g, r['y11'](f) + r['ys1'](f) - r['y1c'](f) * g

    def nodes(self, f, current=1.0):
        """V1, V2 and Vc for a sensor current I (the splitter's input) at frequencies f."""
        r = self.r
        g, y11 = self.plate(f)
        loop = r['y12'](f) * r['y21'](f) / r['y22'](f)
        v1 = r['a1'](f) * current / (y11 - loop)
        v2 = r['y21'](f) * v1 / r['y22'](f)
        return v1, v2, g * v1

    def outputs(self, f, current=1.0):
        """LP, BP and HP output currents for a sensor current I."""
        r = self.r
        v1, v2, vc = self.nodes(f, current)
        return r['y22o'](f) * v2, r['y13'](f) * v1, r['khp'](f) * r['yh'](f) * vc

    def noise_outputs(self, f, source):
        """BP current per unit of a noise source: 'split' (current at OUT1), 'vn1' and 'vn2'
        (voltages at OTA5's and OTA3's inputs), 'vref' (VREF at both OTAs' INN), 'bp' (current
        added at BP)."""
        r = self.r
        if source not in ('split', 'vn1', 'vn2', 'vref', 'bp'):
            raise ValueError(f'unknown noise source {source}')
        _, y11 = self.plate(f)
        y12, y21, y22, y13 = r['y12'](f), r['y21'](f), r['y22'](f), r['y13'](f)
        # an input voltage e of an OTA adds its output currents as if its input node moved by e:
        # OTA5 feeds X1 through its O_FB part of y11 (g11), X2 through y21; OTA3 feeds X1 through y12
        e1 = {'vn1': 1.0, 'vref': -1.0}.get(source, 0.0)
        e2 = {'vn2': 1.0, 'vref': -1.0}.get(source, 0.0)
        inject = 1.0 if source == 'split' else 0.0
        g11 = self.gm_part_y11(f)
        # X2: y21*(V1 + e1) - y22*V2 = 0;  X1: inject - y11*V1 - g11*e1 + y12*(V2 + e2) = 0
        a = y11 - y12 * y21 / y22
        v1 = (inject - g11 * e1 + y12 * y21 * e1 / y22 + y12 * e2) / a
        bp = y13 * (v1 + e1)
        if source == 'bp':
            bp = bp + 1.0
        return bp

    def gm_part_y11(self, f):
        """OTA5's O_FB part of Y11: Y11 less C1's branch (y14, the current C1 passes to C1B)."""
        return self.r['y11'](f) - self.r['y14'](f)


def peak_and_q(f, bp):
    """f0 as the BP peak (parabola through the largest sample on log f) and Q = f0 over the
    -3 dB bandwidth, as the ac bench measures them."""
    f = np.asarray(f, dtype=float)
    db = 20 * np.log10(np.abs(bp))
    k = int(np.argmax(db))
    if k == 0 or k == len(f) - 1:
        raise ValueError('the BP peak lies at the edge of the sweep')
    x = np.log10(f[k - 1:k + 2])
    y = db[k - 1:k + 2]
    den = y[0] - 2 * y[1] + y[2]
    dx = 0.5 * (x[2] - x[0]) / 2 * (y[0] - y[2]) / den
    f0 = 10 ** (x[1] + dx)
    peak = y[1] - (y[0] - y[2]) * dx / (4 * (x[2] - x[0]) / 2)
    level = peak - 3
    above = np.where(db >= level)[0]
    lo, hi = above[0], above[-1]
    if lo == 0 or hi == len(f) - 1:
        raise ValueError('the -3 dB points lie outside the sweep')
    f_lo = np.interp(level, [db[lo - 1], db[lo]], [f[lo - 1], f[lo]])
    f_hi = np.interp(-level, [-db[hi], -db[hi + 1]], [f[hi], f[hi + 1]])
    return f0, f0 / (f_hi - f_lo), peak


def integrated_noise(f, density_squared):
    """rms of a one-sided density (A^2/Hz) over the band of f, trapezoid rule."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density_squared, dtype=float)
    return float(np.sqrt(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(f))))


# Closed forms of the paper, for the ideal loop and its first error terms.

def f0_ideal(gm1, gm2, c1, c2, b12=1.0, b21=1.0):
    """f0'' = f0 * sqrt(b12*b21), f0 = sqrt(gm1*gm2/(C1*C2))/2pi (section II, eq. 2; IV.B)."""
    return np.sqrt(gm1 * gm2 / (c1 * c2)) * np.sqrt(b12 * b21) / TWO_PI


def q_ideal(gm1, gm2, c1, c2, b11=1.0, b12=1.0, b21=1.0):
    """Q'' = Q * sqrt(b12*b21)/b11, Q = sqrt(C1*gm2/(C2*gm1)) (section II, eq. 2; IV.B)."""
    return np.sqrt(c1 * gm2 / (c2 * gm1)) * np.sqrt(b12 * b21) / b11


def resistance_terms(gm1, gm2, r1, r2, q):
    """r, f0'/f0 = sqrt(r), Q'/Q and the low-frequency BP and HP gains K_BP0 and K_HP0 from the
    output resistances R1 at X1 and R2 at X2 (section IV.A, eqs. 5 to 8)."""
    r = 1 + 1 / (gm2 * r2) + 1 / (gm1 * r1 * gm2 * r2)
    q_ratio = np.sqrt(r) / (1 + q ** 2 / (gm2 * r2) + 1 / (gm1 * r1))
    k_bp0 = 1 / (gm2 * r2 * r)
    k_hp0 = 1 / (gm1 * r1 * gm2 * r2 * r)
    return {'r': r, 'f0_ratio': np.sqrt(r), 'q_ratio': q_ratio, 'k_bp0': k_bp0, 'k_hp0': k_hp0}


def hp_leakage(b21, b23):
    """The low-frequency HP gain that a subtracted HP leaves: the paper's K_HP0 = 1 - b23/b21
    (section IV.B, eq. 10). HP taken from C1's own current has no such term."""
    return 1 - b23 / b21
