"""Block responses from the model's simulations

Reads the files that benches/model/*.sp write with ngspice's wrdata (frequency, real part,
imaginary part; or frequency and a noise density) and turns them into the model's responses with
the signs of model/khn.py. A missing, empty or garbled file stops the model.
"""
from pathlib import Path

import numpy as np

from khn import Response


class BlockError(Exception):
    pass


def read_table(path, columns):
    """The rows of a wrdata file, each with the given number of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f'{path.name}: missing (did its simulation run?)')
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise BlockError(f'{path.name}, line {number}: not numbers: {line.strip()[:60]}')
        if len(values) != columns:
            raise BlockError(f'{path.name}, line {number}: {len(values)} numbers, expected {columns}')
        rows.append(values)
    if len(rows) < 2:
        raise BlockError(f'{path.name}: fewer than two rows')
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f'{path.name}: a value is not finite')
    return table


def complex_response(folder, name, sign=1.0):
    table = read_table(Path(folder) / f'ac_{name}.txt', 3)
    try:
        return Response(table[:, 0], sign * (table[:, 1] + 1j * table[:, 2]), name)
    except ValueError as error:
        raise BlockError(str(error))


def noise_density(folder, name):
    """Frequencies and the squared density (per Hz) of a noise file."""
    table = read_table(Path(folder) / f'noise_{name}.txt', 2)
    return table[:, 0], table[:, 1] ** 2


# Sign of each file's current against the model's definition (model/khn.py): the decks read the
# current that a block drives into a held node, so the self-admittances Y11, Y22, Ycc and ys1 are
# the negatives of what the held node's source reads. yh is written as khn_hpsum's own input
# admittance.
SIGNS = {'y11': -1, 'y12': 1, 'y21': 1, 'y22': -1, 'y13': 1, 'y14': 1, 'y22o': 1, 'y23': 1,
         'y1c': 1, 'ycc': -1, 'a1': 1, 'ys1': -1, 'yh': 1, 'khp': 1}


def responses(folder):
    """Every block response that khn.Biquad needs, from one run folder."""
    return {name: complex_response(folder, name, sign) for name, sign in SIGNS.items()}
