# Primitive generators and their test instances
from .mirror import Mirror, interleave

INSTANCES = [
    Mirror("mbalay_mirror_n11", flavour="nfet_01v8", w=2.0, l=4.0, ratios=(1, 1)),
    Mirror("mbalay_mirror_p14", flavour="pfet_01v8", w=2.0, l=2.0, ratios=(1, 4)),
]
