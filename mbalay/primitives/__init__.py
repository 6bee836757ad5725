# Primitive generators and their test instances
from .dac import Dac, spread
from .guarded import Pockets, Ringed
from .mimcap import MimArray
from .mirror import Mirror, interleave
from .pair import CascodeMirror, Pair

MIRROR_N11 = Mirror("mbalay_mirror_n11", flavour="nfet_01v8", w=4.0, l=8.0, ratios=(8, 8))

INSTANCES = [
    MIRROR_N11,
    Mirror("mbalay_mirror_p14", flavour="pfet_01v8", w=2.0, l=2.0, ratios=(1, 4)),
    Ringed("mbalay_mirror_n11_ring", MIRROR_N11, net="B"),
    Pockets("mbalay_pockets_n2", flavour="nfet_01v8_lvt", w=2.0, l=1.0, count=2),
    Pockets("mbalay_pair_n_pockets", flavour="nfet_01v8_lvt", w=8.0, l=8.0, pattern="ABBA"),
    Pockets("mbalay_pair_p_wells", flavour="pfet_01v8_lvt", w=14.0, l=14.0, pattern="ABBA"),
    Pair("mbalay_pair_n", flavour="nfet_01v8_lvt", w=4.0, l=4.0, units=(4, 4)),
    CascodeMirror("mbalay_cascode_p12", flavour="pfet_01v8_lvt", w=12.0, l=2.0, ratios=(1, 2),
                  cascode_w=12.0, cascode_l=2.0),
    Mirror("mbalay_mirror_p12_plain", flavour="pfet_01v8_lvt", w=12.0, l=2.0, ratios=(1, 2)),
    Dac("mbalay_dac_n4", flavour="nfet_01v8", w=4.0, l=2.0, reference=2),
    Dac("mbalay_dac_n4x3", flavour="nfet_01v8", w=4.0, l=2.0, reference=2, outputs=3),
    Dac("mbalay_dac_p4", flavour="pfet_01v8", w=4.0, l=2.0, reference=2),
    MimArray("mbalay_mim_4p", units=(8, 8), rows=4),
    MimArray("mbalay_mim_2x20p", units=(44, 44), rows=11),

    # short channels at the generators' tightest gate pitch
    Pockets("mbalay_pockets_n_short", flavour="nfet_01v8_lvt", w=2.35, l=0.25, pattern="ABBA"),
    Pockets("mbalay_pockets_n_short_ab", flavour="nfet_01v8_lvt", w=6.6, l=0.3, pattern="AB"),
    Ringed("mbalay_mirror_n42_short_ring",
           Mirror("mbalay_mirror_n42_short", flavour="nfet_01v8_lvt", w=0.5, l=0.15, ratios=(4, 2), dummies=2), net="B"),
    Mirror("mbalay_mirror_p646_short", flavour="pfet_01v8", w=0.7, l=0.2, ratios=(6, 4, 6), dummies=3),
]
