# Cells of the biquad
from .cccii import Cccii
from .mocca import Mocca

CELLS = [
    Cccii("mbalay_cccii1", zp=3, zn=1),
    Cccii("mbalay_cccii2", zp=1, zn=2),
    Mocca("mbalay_mocca"),
]
