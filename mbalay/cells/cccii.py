# Folded CCCII(+-) with a translinear X stage
from dataclasses import dataclass, field

from .. import kit
from ..primitives import CascodeMirror, Mirror, Pockets
from ..primitives.diodes import Diodes
from ..magic import Script
from . import headroom, sizing
from .parts import PartsCell, Transistor
from .placer import Placer

# codes 0, 8 and 15 of the f0 DAC at 27 C
CODES = {0: 70e-9, 8: 0.63e-6, 15: 1.12e-6}
HOT = 85



@dataclass
class Target:
    """What the sizing is asked to meet."""

    fold: int = 3
    loop_gm_id: float = 15.0
    loop_gm_id_n: float = 24.0
    rx_sigma: float = 0.021
    copy_sigma_n: float = 0.03
    copy_sigma_p: float = 0.045
    cascode_gm_id: float = 16.0
    cascode_gm_id_p: float = 12.0
    gate_gm_id: float = 16.0
    # The common-gate device at G takes its gate from BN, so X - G is its Vgs less that of the X-side NMOS
    # output: an nfet_01v8 against an nfet_01v8_lvt, whose threshold difference holds over corners.
    cg_n: tuple = (2.0, 1.0)
    # F is regulated: a follower of X (nfet_01v8_lvt) and an amplifier (nfet_01v8, gate on F) share a
    # source, so F sits above X by the amplifier's Vgs less the follower's.
    follower: tuple = (4.0, 1.0)
    amplifier: tuple = (0.84, 2.0)
    bias_gm_id_p: float = 10.0
    bias_gm_id_n: float = 14.0
    bias_area_p: float = 16.0
    bias_area_n: float = 8.0
    bias_cascode_length: float = 2.0
    copy_cascode_length: float = 1.0
    copy_room: float = 0.05
    cascode_gm_id_b: float = 14.0
    low_room: float = 0.06
    diode_vgs: float = 0.9


@dataclass
class Cccii(PartsCell):
    """CCCII(+-) whose Z outputs copy the X current, zp in phase and zn inverted."""

    name: str
    zp: int = 1
    zn: int = 1
    target: Target = field(default_factory=Target)
    kit: str = "sky130A"

    def check(self):
        kit.check_name(self.name)
        kit.check_count("zp", self.zp)
        kit.check_count("zn", self.zn, least=0)
        kit.check_kit(self.kit)
        return self

    @property
    def ports(self):
        return (["Y", "X"] + [f"ZP{k}" for k in range(1, self.zp + 1)] + [f"ZN{k}" for k in range(1, self.zn + 1)]
                + ["IB", "VDDA", "VSSA"])

    def headroom_floor(self):
        return 4 * sizing.thermal_voltage(HOT) + 0.05

    # sizing
    def sizes(self):
        if getattr(self, "_sizes", None) is not None:
            return self._sizes
        t = self.target
        ib = CODES[8]
        fold_current = (t.fold - 1) * ib
        worst = t.fold * sizing.ptat_current(CODES[15], HOT)
        floor = self.headroom_floor()
        sizes = {}

        # loop pair, areas split in proportion to the mismatch figures
        avt_n, avt_p = kit.avt("nfet_01v8_lvt"), kit.avt("pfet_01v8_lvt")
        spread = 2 * t.rx_sigma / max(t.loop_gm_id, t.loop_gm_id_n)
        share = spread ** 2 / 2
        area_n = avt_n * (avt_n + avt_p) / share
        area_p = avt_p * (avt_n + avt_p) / share
        wp, lp = sizing.for_area("pfet_01v8_lvt", ib, t.loop_gm_id, area_p)
        wn, ln = sizing.for_area("nfet_01v8_lvt", ib, t.loop_gm_id_n, area_n)
        sizes["loop_n"] = (sizing.on_grid(wn / 2), ln)
        sizes["loop_p"] = (sizing.on_grid(wp / 2), lp)

        # copy mirrors, sized against their gate voltage at ss and 85 C, with wide cascodes whose
        # gates sit on the mirror's own input
        limit = t.diode_vgs
        sizes["copy_n"] = sizing.diode_for_headroom("nfet_01v8", fold_current, worst, limit, t.copy_sigma_n)
        sizes["copy_p"] = sizing.diode_for_headroom("pfet_01v8_lvt", fold_current, worst, limit, t.copy_sigma_p)

        # every copy device is two fingers in common centroid
        sizes["finger_n"] = sizing.split("nfet_01v8", *sizes["copy_n"], 2)
        sizes["finger_p"] = sizing.split("pfet_01v8_lvt", *sizes["copy_p"], 2)
        sizes["cascode_n"] = sizing.for_gm_id("nfet_01v8_lvt", fold_current, t.cascode_gm_id, 1.0)
        sizes["cascode_p"] = sizing.for_gm_id("pfet_01v8_lvt", fold_current, t.cascode_gm_id_p, t.copy_cascode_length)
        sizes["cascode_b"] = sizing.for_gm_id("pfet_01v8_lvt", ib, t.cascode_gm_id_b, t.bias_cascode_length)

        # bias mirrors, one finger for half of IB, and the low cascode bias VCL of the P mirror's outputs
        unit = ib / 2
        sizes["bias_p"] = sizing.for_area("pfet_01v8_lvt", unit, t.bias_gm_id_p, t.bias_area_p)
        sizes["bias_n"] = sizing.for_area("nfet_01v8", unit, t.bias_gm_id_n, t.bias_area_n)
        sizes["cascode_b"] = sizing.for_gm_id("pfet_01v8_lvt", ib, t.cascode_gm_id_b, t.bias_cascode_length)
        cascode_bias = sizing.operating("pfet_01v8_lvt", *sizes["cascode_b"], ib)
        mirror_p = sizing.operating("pfet_01v8_lvt", *sizes["bias_p"], unit)
        vcl = cascode_bias.vgs + max(floor, mirror_p.vdsat + 0.05) + t.low_room
        sizes["diode_vcl"] = sizing.widened("pfet_01v8_lvt", *sizing.matched_vgs("pfet_01v8_lvt", unit, vcl, 0.5))

        # copy cascode bias: VCP leaves the P copies their saturation voltage and some room
        copy_p = sizing.operating("pfet_01v8_lvt", *sizes["copy_p"], fold_current)
        cascode_p = sizing.operating("pfet_01v8_lvt", *sizes["cascode_p"], fold_current)
        vcp = cascode_p.vgs + max(floor, copy_p.vdsat + 0.05) + t.copy_room
        sizes["diode_vcp"] = sizing.widened("pfet_01v8_lvt", *sizing.matched_vgs("pfet_01v8_lvt", unit, vcp, 0.5))

        # common-gate devices, and the follower and amplifier that hold F above X
        sizes["cg_p"] = sizing.for_gm_id("pfet_01v8_lvt", fold_current, t.gate_gm_id, 1.0)
        sizes["cg_n"] = t.cg_n
        sizes["follower"] = t.follower
        sizes["amplifier"] = t.amplifier
        self._sizes = sizes
        return sizes

    # parts
    def parts(self):
        if getattr(self, "_parts", None) is not None:
            return self._parts
        s = self.sizes()
        t = self.target
        name = self.name
        copies = self.zp + (1 if self.zn else 0)
        parts = {
            "loopn": Pockets(f"{name}_loopn", "nfet_01v8_lvt", *s["loop_n"], pattern="ABBA"),
            "loopp": Pockets(f"{name}_loopp", "pfet_01v8_lvt", *s["loop_p"], pattern="ABBA"),
            "cgn": Pockets(f"{name}_cgn", "nfet_01v8", *s["cg_n"], count=1),
            "cgp": Pockets(f"{name}_cgp", "pfet_01v8_lvt", *s["cg_p"], count=1),
            "d1": CascodeMirror(f"{name}_d1", "nfet_01v8", *s["finger_n"], ratios=(1,) * (1 + copies),
                                cascode_w=s["cascode_n"][0], cascode_l=s["cascode_n"][1],
                                cascode_flavour="nfet_01v8_lvt"),
            "d2": Mirror(f"{name}_d2", "pfet_01v8_lvt", *s["finger_p"], ratios=(1,) * (1 + copies), tied=False),
            "pcasc": Pockets(f"{name}_pcasc", "pfet_01v8_lvt", *s["cascode_p"], pattern=self.cascode_pattern("copy")),
            "bcasc": Pockets(f"{name}_bcasc", "pfet_01v8_lvt", *s["cascode_b"], pattern=self.cascode_pattern("bias")),
            "pm": Mirror(f"{name}_pm", "pfet_01v8_lvt", *s["bias_p"], ratios=(2, 2 * t.fold, 2, 2, 2, 2)),
            "nv": Mirror(f"{name}_nv", "nfet_01v8", *s["bias_n"], ratios=(2, 1)),
            "plow": Diodes(f"{name}_plow", "pfet_01v8_lvt", {"VCL": (*s["diode_vcl"], 1)}),
            "nm": Mirror(f"{name}_nm", "nfet_01v8", *s["bias_n"], ratios=(2, 2 * t.fold, 2, 1, 4)),
            "pcp": Diodes(f"{name}_pcp", "pfet_01v8_lvt", {"VCP": (*s["diode_vcp"], 1)}),
            "fol": Transistor(f"{name}_fol", "nfet_01v8_lvt", *s["follower"]),
            "amp": Transistor(f"{name}_amp", "nfet_01v8", *s["amplifier"]),
        }
        if self.zn:
            parts["d3"] = Mirror(f"{name}_d3", "pfet_01v8_lvt", *s["finger_p"], ratios=(1,) * (1 + self.zn), tied=False)
            parts["d4"] = CascodeMirror(f"{name}_d4", "nfet_01v8", *s["finger_n"], ratios=(1,) * (1 + self.zn),
                                        cascode_w=s["cascode_n"][0], cascode_l=s["cascode_n"][1],
                                        cascode_flavour="nfet_01v8_lvt")
        self._parts = parts
        return parts

    def cascodes(self, group):
        """PMOS cascodes, each in a well of its own, as (drain, gate, source).

        The bias group sits on the bias mirror's outputs, and the copy group on the copy mirrors, whose
        cascode gates are on the mirror's own input."""
        t = self.target
        if group == "bias":
            devices = [("F", "VCL", "I0M")] * max(1, t.fold - 1)
            devices += [("NMIN", "VCL", "NMM"), ("BN", "VCL", "BNM")]
            return devices
        devices = [("IN2", "VCP", "D2R")]
        devices += [(f"ZP{k}", "VCP", f"D2O{k}") for k in range(1, self.zp + 1)]
        if self.zn:
            devices.append(("IN4", "VCP", f"D2O{self.zp + 1}"))
            devices.append(("IN3", "VCP", "D3R"))
            devices += [(f"ZN{k}", "VCP", f"D3O{k}") for k in range(1, self.zn + 1)]
        return devices

    def cascode_pattern(self, group):
        """One letter for each device, repeated where a device takes several pockets."""
        letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz"
        pattern, previous = "", None
        for device in self.cascodes(group):
            if device != previous:
                letter = letters[len(set(pattern))]
            pattern += letter
            previous = device
        return pattern

    def connections(self):
        """Each part's ports, in order, as the cell's nets."""
        zp, zn = self.zp, self.zn
        outs_n = [f"ZP{k}" for k in range(1, zp + 1)] + (["IN3"] if zn else [])
        outs_p = [f"D2O{k}" for k in range(1, zp + 1 + (1 if zn else 0))]
        nets = {
            "loopn": ["BN", "BN", "Y", "F", "BN", "X", "VDDA", "VSSA"],
            "loopp": ["A", "A", "Y", "G", "A", "X", "VSSA"],
            "cgn": ["IN2", "BN", "G", "VDDA", "VSSA"],
            "cgp": ["IN1", "VGP", "F", "VSSA"],
            "d1": ["IN1"] + outs_n + ["IN1", "VSSA", "VSSA"],
            "d2": ["IN2", "D2R"] + outs_p + ["VDDA", "VDDA"],
            "pm": ["IB", "I0M", "NMM", "BNM", "VGP", "NVIN", "VDDA", "VDDA"],
            "nv": ["NVIN", "VCL", "VSSA", "VSSA"],
            "plow": ["VCL", "VDDA", "VDDA"],
            "nm": ["NMIN", "G", "A", "VCP", "S", "VSSA", "VSSA"],
            "pcp": ["VCP", "VDDA", "VDDA"],
            "fol": ["VDDA", "X", "S", "VSSA"],
            "amp": ["VGP", "F", "S", "VSSA"],
        }
        for key, group in (("pcasc", "copy"), ("bcasc", "bias")):
            seen, pins = set(), []
            for letter, device in zip(self.cascode_pattern(group), self.cascodes(group)):
                if letter not in seen:
                    seen.add(letter)
                    pins += list(device)
            nets[key] = pins + ["VSSA"]
        if zn:
            nets["d3"] = ["IN3", "D3R"] + [f"D3O{k}" for k in range(1, zn + 1)] + ["VDDA", "VDDA"]
            nets["d4"] = ["IN4"] + [f"ZN{k}" for k in range(1, zn + 1)] + ["IN4", "VSSA", "VSSA"]
        return nets

    def title(self):
        return f"{self.name}: CCCII(+-) with {self.zp} Z+ and {self.zn} Z- outputs"

    # headroom
    codes = CODES

    def finger_share(self, key, drain, worst=False):
        return self.finger_current(key, drain)

    def finger_current(self, key, drain):
        """Typical current of one finger of a part, in units of IB."""
        fold = self.target.fold
        if key in ("loopn", "loopp"):
            return 0.5
        if key == "bcasc":
            return {"F": fold / max(1, fold - 1)}.get(drain, 1)
        if key in ("amp", "fol"):
            return 1
        if key in ("nv", "pcp", "plow"):
            return 0.5
        if key == "pcasc":
            return fold - 1
        if key in ("cgn", "cgp"):
            return fold - 1
        part = self.parts()[key]
        unit = fold - 1 if key in ("d1", "d2", "d3", "d4") else 0.5
        doubled = sum(ratio % 2 for ratio in part.ratios) > 1
        return unit / 2 if doubled else unit

    def headroom_include(self, instance="xdut"):
        """A B-source whose voltage is the least Vds margin, for an instance whose ports sit on nets of their own names.

        The margin is Vds less the larger of 4 UT + 50 mV and Vdsat + 50 mV. UT follows the simulation
        temperature, and Vdsat comes from the tables at the CI corner of that temperature and at the code
        parameter's nearest tabulated code, so a crossing corner is judged with its temperature's corner."""
        return headroom.include(f"{self.name}: least Vds margin over the X stack, fold, copy mirrors and bias outputs",
                                "mbalay.cells.cccii", self.ports, self.headroom_terms(), instance)

    # layout
    def placer(self):
        if getattr(self, "_placer", None) is None:
            self._placer = Placer(self.name, self.units(), self.ports, loud=self.loud_nets())
        return self._placer

    def loud_nets(self):
        """Bias and PMOS mirror nets, which follow VDDA."""
        nets = {"I0M", "NMM", "BNM", "NVIN", "VCL", "VCP", "IN2", "IN3", "D2R", "D3R"}
        nets |= {f"D2O{k}" for k in range(1, self.zp + 2)} | {f"D3O{k}" for k in range(1, self.zn + 1)}
        return nets

    def children(self):
        return []

    def devices(self):
        return self.placer().devices()

    def reads(self):
        return self.placer().reads()

    def assemble(self, mags):
        script = Script()
        script.add(f"cellname create {self.name}", f"load {self.name}", "snap internal")
        placer = self.placer()
        placer.plan(mags)
        self._rings = placer.draw(script)
        return script

    def rings(self):
        return getattr(self, "_rings", [])
