"""Process kit table."""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    """An unknown kit name, or a kit that this machine does not have."""


@dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    length_um: float
    min_width_um: float
    corners: dict
    mismatch: dict
    spiceinit: tuple = field(default_factory=tuple)
    pdk_folder: str = ""
    size_unit: str = ""
    diffusion_um: tuple = ()

    def model_lines(self, process, mismatch=False):
        """Model lines of one process corner, with PDK_ROOT expanded."""
        table = self.mismatch if mismatch else self.corners
        if process not in table:
            raise KitError(f"kit {self.name} has no process corner {process!r}; valid: {', '.join(sorted(table))}")
        root = pdk_root()
        return [line.replace("$PDK_ROOT", root) for line in table[process]]

    def spiceinit_lines(self):
        root = pdk_root()
        return [line.replace("$PDK_ROOT", root) for line in self.spiceinit]

    def instance(self, name, drain, gate, source, bulk, polarity, width_um, diffusion=None):
        """One transistor line in the kit's own form.

        diffusion, a (drain, source) pair of "contact" or "link", adds the junction areas and perimeters
        that a drawn device of the kit has on those sides, where the kit gives diffusion_um. A schematic
        without them has no drain junctions, and runs faster than its layout.
        """
        model = self.nmos if polarity == "n" else self.pmos
        unit = self.size_unit
        length = f"{self.length_um:.4g}{unit}"

        # Take a parameter name as a width that alterparam can change
        if isinstance(width_um, str):
            width = f"{{{width_um}}}" if not unit else f"{{{width_um}*1e-6}}"
        else:
            width = f"{width_um:.4g}{unit}"
        line = f"X{name} {drain} {gate} {source} {bulk} {model} w={width} l={length}"
        if diffusion is None or not self.diffusion_um:
            return line
        lengths = dict(zip(("contact", "link"), self.diffusion_um))
        for prefix, kind in zip(("d", "s"), diffusion):
            if kind not in lengths:
                raise KitError(f"diffusion side {kind!r} is neither contact nor link")
            side = lengths[kind]
            if isinstance(width_um, str):
                line += f" a{prefix}={{{width_um}*{side:g}}} p{prefix}={{{width_um}+{2 * side:g}}}"
            else:
                line += f" a{prefix}={width_um * side:.4g} p{prefix}={width_um + 2 * side:.4g}"
        return line


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


# Sky130 sections come from the combined library, which loads several times faster than the ngspice one
SKY130_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SKY130 = Kit(
    name="sky130",
    nmos="sky130_fd_pr__nfet_01v8_lvt",
    pmos="sky130_fd_pr__pfet_01v8_lvt",
    length_um=0.35,
    min_width_um=0.42,
    corners={p: [f".lib {SKY130_LIB} {p}"] for p in ("tt", "ss", "ff", "sf", "fs")},
    mismatch={p: [f".lib {SKY130_LIB} {p}_mm"] for p in ("tt", "ss", "ff", "sf", "fs")},
    spiceinit=("set ngbehavior=hsa",),
    pdk_folder="sky130A",
    # Diffusion beside a gate, in um, at a contacted side and at a link between devices in series. Magic
    # extracted the chain cells with 0.17 um at a shared contact, 0.315 um at an end and 0.105 um at a link.
    diffusion_um=(0.24, 0.105),
)

# SG13G2 needs the PSP model compiled as OSDI, loaded from .spiceinit
SG13G2_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SG13G2 = Kit(
    name="ihp-sg13g2",
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    length_um=0.35,
    min_width_um=0.15,
    corners={p: [f".lib {SG13G2_MODELS}/cornerMOSlv.lib mos_{p}"] for p in ("tt", "ss", "ff", "sf", "fs")},
    mismatch={p: [f".lib {SG13G2_MODELS}/cornerMOSlv.lib mos_{p}_mismatch"] for p in ("tt", "ss", "ff", "sf", "fs")},
    spiceinit=(
        "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
        "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
    ),
    pdk_folder="ihp-sg13g2",
    size_unit="u",
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def get_kit(name):
    """The kit of that name, or an error that lists the valid names."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; valid kits: {', '.join(sorted(KITS))}")
    kit = KITS[name]
    if not Path(pdk_root(), kit.pdk_folder).is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root()}")
    return kit
