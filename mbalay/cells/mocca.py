# MO-CCCA: translinear gain cell in weak inversion with a differential input and four outputs
from dataclasses import dataclass, field

from .. import gmid, kit
from ..primitives import CascodeMirror, Mirror, Pockets
from ..primitives.diodes import Diodes
from ..primitives.pair import Pair
from . import headroom, sizing
from .parts import PartsCell

# IA2 at f0 codes 0, 8 and 15 at 27 C; IA1 = (q + 1) IA2 / 4 at Q code q
CODES = {0: 0.2225e-6, 8: 2.0e-6, 15: 3.56e-6}
HOT = 85
OUTPUTS = 4


def ia1(ia2, q):
    """IA1 at Q code q."""
    return (q + 1) * ia2 / 4


def inversion(gm_id, plateau):
    """Inversion coefficient from gm/ID and the weak-inversion plateau 1 / (n UT) of the same device."""
    ratio = gm_id / plateau
    return ((2 / ratio - 1) ** 2 - 1) / 4


def plateau(flavour, length):
    """The highest gm/ID of the tables at a length, taken as 1 / (n UT)."""
    return gmid.gm_id_range(flavour, length)[1]


def gm_id_at(flavour, length, coefficient):
    """gm/ID at an inversion coefficient, from the EKV interpolation and the tables' plateau."""
    return plateau(flavour, length) * 2 / (1 + (1 + 4 * coefficient) ** 0.5)


@dataclass
class Target:
    """What the sizing is asked to meet."""

    # translinear pairs: inversion coefficient at f0 code 15 and the Q = 1 setting
    coefficient: float = 0.05
    diode_scale: float = 0.75
    pair_length: float = 0.35
    pair_flavour: str = "nfet_01v8"
    # common-mode sinks: gate-source voltage at code 8 and the Q = 1 setting
    sink_vgs: float = 0.32
    sink_length: float = 1.0
    # the common-mode sinks carry IA1 / 2 each, so each J source carries IA1
    sink_share: float = 0.5
    # tail mirrors of IA1 and IA2: gm/ID and area of one unit
    tail_gm_id: float = 14.0
    tail_area: float = 12.0
    # output mirrors on VDDA: gm/ID and the sigma of one copy against its diode
    load_gm_id: float = 8.0
    load_sigma: float = 0.02
    load_fingers: int = 2
    # J sources
    source_gm_id: float = 10.0
    source_area: float = 6.0
    # cascodes
    cascode_n_gm_id: float = 24.0
    cascode_p_gm_id: float = 14.0
    cascode_length: float = 0.5
    # room above the saturation voltage that the cascode biases leave
    room: float = 0.06
    room_p: float = 0.1


@dataclass
class Mocca(PartsCell):
    """MO-CCCA: K = n IA2 / (2 IA1) = IA2 / IA1 from INP - INN to each of four outputs."""

    name: str
    target: Target = field(default_factory=Target)
    kit: str = "sky130A"
    # the layout follows in a later issue
    drawn: bool = False

    def check(self):
        kit.check_name(self.name)
        kit.check_kit(self.kit)
        kit.check_flavour(self.target.pair_flavour)
        if kit.polarity(self.target.pair_flavour) != "n":
            raise kit.ParameterError(f"pair_flavour = {self.target.pair_flavour!r}: the translinear pairs are NMOS")
        if not 0 < self.target.coefficient <= 0.3:
            raise kit.ParameterError(f"coefficient = {self.target.coefficient!r}: must lie above 0 and at most 0.3")
        return self

    @property
    def ports(self):
        return ["INP", "INN"] + [f"OUT{k}" for k in range(1, OUTPUTS + 1)] + ["IA1", "IA2", "VDDA", "VSSA"]

    @property
    def n(self):
        """Output gain over one side of an output pair: the side taken directly plus the side copied by the
        load mirror at its drawn ratio."""
        reference, copy = self.parts()["load1"].ratios
        return 1 + copy / reference

    # sizing
    def sizes(self):
        if getattr(self, "_sizes", None) is not None:
            return self._sizes
        t = self.target
        sizes = {}
        half = CODES[15] / 2

        # translinear pairs: each output pair at the target inversion coefficient at code 15 and the Q = 1
        # setting, where each device carries IA2 / 2, as one finger in each of two pockets; the diodes are
        # diode_scale of that width
        gm_id = gm_id_at(t.pair_flavour, t.pair_length, t.coefficient)
        w = gmid.lookup(t.pair_flavour, t.pair_length, half, gm_id).w
        sizes["pair"] = (sizing.on_grid(w / 2), t.pair_length)
        sizes["diode"] = (sizing.on_grid(t.diode_scale * w / 2), t.pair_length)

        # common-mode sinks, each carrying IA1 / 2 at the Q = 1 setting, at a chosen gate voltage at code 8
        current = t.sink_share * CODES[8]
        low, high = gmid.gm_id_range("nfet_01v8_lvt", t.sink_length)
        found = sizing.bisect(lambda g: gmid.lookup("nfet_01v8_lvt", t.sink_length, current, g).vgs - t.sink_vgs,
                              low, high)
        w = gmid.lookup("nfet_01v8_lvt", t.sink_length, current, found).w
        sizes["sink"] = (sizing.on_grid(w / 2), t.sink_length)

        # tail mirrors: one unit is a quarter of IA1 or IA2 at code 8
        unit = CODES[8] / 4
        sizes["tail"] = sizing.for_area("nfet_01v8", unit, t.tail_gm_id, t.tail_area)

        # output load mirrors: area for the copy sigma at the load gm/ID, two fingers a device
        avt = kit.avt("pfet_01v8_lvt")
        area = 2 * (t.load_gm_id * avt / t.load_sigma) ** 2
        sizes["load"] = sizing.for_area("pfet_01v8_lvt", CODES[8] / 2 / t.load_fingers, t.load_gm_id,
                                        area / t.load_fingers)

        # J sources: one unit is a quarter of IA1
        sizes["source"] = sizing.for_area("pfet_01v8_lvt", unit, t.source_gm_id, t.source_area)

        # cascodes, two fingers a device
        sizes["cascode_n"] = sizing.for_gm_id("nfet_01v8_lvt", CODES[8] / 4, t.cascode_n_gm_id, t.cascode_length)
        sizes["cascode_p"] = sizing.for_gm_id("pfet_01v8_lvt", CODES[8] / 4, t.cascode_p_gm_id, t.cascode_length)

        # VCP: PMOS diodes at a quarter of IA2 whose gate voltage leaves the load copies their
        # saturation voltage and some room under the cascode
        floor = 4 * sizing.thermal_voltage(HOT) + 0.05
        # saturation voltage of a load finger at code 15, taken at its worst CI corner
        finger = CODES[15] / 2 / t.load_fingers
        load_vdsat = max(sizing.saturation("pfet_01v8_lvt", *sizes["load"], sizing.ptat_current(finger, temp),
                                           corner, temp)
                         for corner, temp in headroom.CORNER_TEMPS.items())
        cascode_p = sizing.operating("pfet_01v8_lvt", *sizes["cascode_p"], CODES[8] / 4)
        vcp = cascode_p.vgs + max(floor, load_vdsat + 0.05) + t.room_p
        # VCP comes from two diodes in series, each taking half of the gate voltage, so that the upper
        # one stays out of strong inversion and can feed VCN through a copy
        sizes["diode_vcp"] = sizing.widened("pfet_01v8_lvt",
                                            *sizing.matched_vgs("pfet_01v8_lvt", CODES[8] / 8, vcp / 2, 0.5))

        # VCN: at a quarter of IA2, a replica of a common-mode sink gives about the common source of the
        # pairs, and a diode on top adds the cascode's gate voltage, the saturation floor and some room
        quarter = CODES[8] / 4
        sink_density = sizes["sink"][0] * 2 / (t.sink_share * CODES[8])
        sizes["diode_vcn_low"] = (sizing.on_grid(sink_density * quarter), t.sink_length)
        cascode_n = sizing.operating("nfet_01v8_lvt", *sizes["cascode_n"], quarter)
        top = cascode_n.vgs + floor + t.room
        sizes["diode_vcn"] = sizing.widened("nfet_01v8_lvt", *sizing.matched_vgs("nfet_01v8_lvt", quarter, top, 0.5))
        self.bias_voltages = {"VCP": vcp, "VCN above S": top}
        self._sizes = sizes
        return sizes

    # parts
    def parts(self):
        if getattr(self, "_parts", None) is not None:
            return self._parts
        s = self.sizes()
        t = self.target
        name = self.name
        parts = {
            "diodes": Pockets(f"{name}_diodes", t.pair_flavour, *s["diode"], pattern="ABBA"),
            "sinks": Pair(f"{name}_sinks", "nfet_01v8_lvt", *s["sink"], units=(1, 1)),
            "ta1": Mirror(f"{name}_ta1", "nfet_01v8", *s["tail"], ratios=(4, 4, 1)),
            "ta2": Mirror(f"{name}_ta2", "nfet_01v8", *s["tail"], ratios=(4,) * (OUTPUTS + 1) + (1,)),
            "sources": Mirror(f"{name}_sources", "pfet_01v8_lvt", *s["source"], ratios=(1, 4, 4)),
            "pcp": Mirror(f"{name}_pcp", "pfet_01v8_lvt", *s["diode_vcp"], ratios=(1, 1)),
            "pcl": Diodes(f"{name}_pcl", "pfet_01v8_lvt", {"VCP": (*s["diode_vcp"], 2)}),
            "ncn": Diodes(f"{name}_ncn", "nfet_01v8_lvt",
                          {"VCN": (*s["diode_vcn"], 1, "VCNL"), "VCNL": (*s["diode_vcn_low"], 1)}),
        }
        for k in range(1, OUTPUTS + 1):
            parts[f"pair{k}"] = Pockets(f"{name}_pair{k}", t.pair_flavour, *s["pair"], pattern="ABBA")
            parts[f"casc{k}"] = Pair(f"{name}_casc{k}", "nfet_01v8_lvt", *s["cascode_n"], units=(1, 1))
            parts[f"load{k}"] = CascodeMirror(f"{name}_load{k}", "pfet_01v8_lvt", *s["load"],
                                              ratios=(t.load_fingers,) * 2,
                                              cascode_w=s["cascode_p"][0], cascode_l=s["cascode_p"][1])
        self._parts = parts
        return parts

    def connections(self):
        """Each part's ports, in order, as the cell's nets.

        INP is the gate node G1 of diode D1 and INN that of D2; D1 and D2 share the source S, whose tail
        sinks IA1. The sinks on G1 and G2 take the common mode of the input, their gates on S. Output
        pair k has its common source Tk on a tail of IA2; its device on G1 feeds the load mirror's diode,
        whose copy sources into OUTk, and its device on G2 sinks from OUTk."""
        nets = {
            "diodes": ["INP", "INP", "S", "INN", "INN", "S", "VDDA", "VSSA"],
            "sinks": ["INP", "S", "VSSA", "INN", "S", "VSSA", "VSSA"],
            "ta1": ["IA1", "S", "JD", "VSSA", "VSSA"],
            "ta2": ["IA2"] + [f"T{k}" for k in range(1, OUTPUTS + 1)] + ["VCP", "VSSA", "VSSA"],
            "sources": ["JD", "INP", "INN", "VDDA", "VDDA"],
            "pcp": ["VCPM", "VCN", "VDDA", "VDDA"],
            "pcl": ["VCP", "VCPM", "VDDA"],
            "ncn": ["VCN", "VCNL", "VSSA", "VSSA"],
        }
        for k in range(1, OUTPUTS + 1):
            nets[f"pair{k}"] = [f"A{k}", "INP", f"T{k}", f"B{k}", "INN", f"T{k}", "VDDA", "VSSA"]
            nets[f"casc{k}"] = [f"PD{k}", "VCN", f"A{k}", f"OUT{k}", "VCN", f"B{k}", "VSSA"]
            nets[f"load{k}"] = [f"PD{k}", f"OUT{k}", "VCP", "VDDA", "VDDA"]
        return nets

    def title(self):
        return f"{self.name}: MO-CCCA, K = IA2 / IA1 from INP - INN to OUT1 to OUT{OUTPUTS}"


    codes = CODES

    def finger_share(self, key, drain, worst=False):
        """Parts fed from IA1 take Q code 7 at their worst, where IA1 is largest, so the headroom floor is
        never lower than at the Q code that the bench runs; otherwise the Q = 1 setting."""
        return self.finger_current(key, 7 if worst else 3)

    def finger_current(self, key, q=3):
        """Current of one finger of a part at Q code q, in units of IA2."""
        first = ia1(1.0, q)
        per_finger = {"diodes": first / 4, "sinks": first / 4, "ta1": first / 4, "sources": first / 4,
                      "ta2": 0.25, "pcp": 0.125, "pcl": 0.125, "ncn": 0.25}
        if key.startswith("load"):
            return 0.5 / self.target.load_fingers
        return per_finger.get(key, 0.25)

    def headroom_include(self, instance="xdut"):
        """A B-source whose voltage is the least Vds margin of the cell, for an instance named instance."""
        return headroom.include(f"{self.name}: least Vds margin over the pairs, cascodes, mirrors and sinks",
                                "mbalay.cells.mocca", self.ports, self.headroom_terms(), instance)

    def devices(self):
        return []
