"""BP output noise from the blocks' noise densities

Sources, each from a block run of the model (model/blocks.py):
  split  the splitter's noise current into X1 (OUT1 short), bias noise of its IB included;
  vref   VREF's noise voltage, at both OTAs' INN (one source, so fully correlated);
  vn1    OTA5's own input noise: its O_INT short-circuit noise over |y21|^2, less VREF's;
  vn2    OTA3's own input noise: its O_LP noise over |y22o|^2, less VREF's;
  bp     O_BP's noise beyond what vn1 and VREF explain (its own mirror).
Each OTA's mirror noise is referred to its input as one source, so it reaches all of the OTA's
outputs in step; the O_FB mirrors' own noise at X1 is not modelled.
"""
import numpy as np

from blocks import noise_density
from khn import integrated_noise


def densities(folder, model):
    """Squared densities of each source on the core's noise grid."""
    f, s_x2 = noise_density(folder, 'x2')
    for name in ('lp', 'bp', 'vref'):
        g, _ = noise_density(folder, name)
        if len(g) != len(f) or not np.allclose(g, f):
            raise ValueError(f'noise_{name}: its frequencies differ from noise_x2')
    _, s_lp = noise_density(folder, 'lp')
    _, s_bp = noise_density(folder, 'bp')
    _, s_vref = noise_density(folder, 'vref')
    g, s_split = noise_density(folder, 'out1')
    s_split = np.interp(np.log(f), np.log(g), s_split)
    r = model.r
    vn1 = np.clip(s_x2 / np.abs(r['y21'](f)) ** 2 - s_vref, 0, None)
    vn2 = np.clip(s_lp / np.abs(r['y22o'](f)) ** 2 - s_vref, 0, None)
    bp_own = np.clip(s_bp - np.abs(r['y13'](f)) ** 2 * (vn1 + s_vref), 0, None)
    return f, {'split': s_split, 'vref': s_vref, 'vn1': vn1, 'vn2': vn2, 'bp': bp_own}


def bp_noise(f, sources, model):
    """rms BP noise current over the band of f, and each source's share of it (A)."""
    shares = {}
    total = np.zeros(len(f))
    for name, density in sources.items():
        part = np.abs(model.noise_outputs(f, name)) ** 2 * density
        shares[name] = integrated_noise(f, part)
        total += part
    return integrated_noise(f, total), shares
