# Primitive generators and their test instances
from .guarded import Pockets, Ringed
from .mirror import Mirror, interleave
from .pair import CascodeMirror, Pair

MIRROR_N11 = Mirror("mbalay_mirror_n11", flavour="nfet_01v8", w=2.0, l=4.0, ratios=(1, 1))

INSTANCES = [
    MIRROR_N11,
    Mirror("mbalay_mirror_p14", flavour="pfet_01v8", w=2.0, l=2.0, ratios=(1, 4)),
    Ringed("mbalay_mirror_n11_ring", MIRROR_N11, net="B"),
    Pockets("mbalay_pockets_n2", flavour="nfet_01v8_lvt", w=2.0, l=1.0, count=2),
    Pair("mbalay_pair_n", flavour="nfet_01v8_lvt", w=2.0, l=1.0, units=(2, 2)),
    CascodeMirror("mbalay_cascode_p12", flavour="pfet_01v8_lvt", w=2.0, l=2.0, ratios=(1, 2)),
]
