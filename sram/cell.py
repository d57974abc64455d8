"""The 6T cell's sizes, junctions and footprint, shared by the study, the model and their tests."""

from dataclasses import dataclass

from . import kit

LENGTH = 0.15
CONTACTED = 0.29  # licon 0.17 plus 0.06 of diffusion each side

# Logic rules used for the footprint estimate, in um
POLY_TO_LICON = 0.055  # licon.11
LICON = 0.17  # licon.1
DIFF_SPACING = 0.27  # difftap.3
NDIFF_TO_NWELL = 0.34  # difftap.9
NWELL_OVER_PDIFF = 0.18  # difftap.8

# (name, device, drain, gate, source, body, role); q side first
DEVICES = (
    ("xpg1", kit.NFET, "bl", "wl", "q", "vss", "pg"),
    ("xpg2", kit.NFET, "blb", "wl", "qb", "vss", "pg"),
    ("xpd1", kit.NFET, "q", "qb", "vss", "vss", "pd"),
    ("xpd2", kit.NFET, "qb", "q", "vss", "vss", "pd"),
    ("xpu1", kit.PFET, "q", "qb", "vdd", "vdd", "pu"),
    ("xpu2", kit.PFET, "qb", "q", "vdd", "vdd", "pu"),
)


@dataclass(frozen=True)
class Sizes:
    w_pg: float
    w_pd: float
    w_pu: float
    l_pg: float = LENGTH
    l_pd: float = LENGTH
    l_pu: float = LENGTH

    @property
    def cell_ratio(self):
        return (self.w_pd / self.l_pd) / (self.w_pg / self.l_pg)

    @property
    def pullup_ratio(self):
        return (self.w_pu / self.l_pu) / (self.w_pg / self.l_pg)

    def width(self, role):
        return getattr(self, f"w_{role}")

    def length(self, role):
        return getattr(self, f"l_{role}")

    def sigma_vt(self, role):
        device = kit.PFET if role == "pu" else kit.NFET
        return kit.sigma_vt(device, self.width(role), self.length(role))

    def area_um2(self):
        """Footprint from the logic rules: two gates in series on each strip, strips side by side."""
        gate = max(self.l_pg, self.l_pd)
        height = 2 * gate + 4 * POLY_TO_LICON + 2 * LICON
        strip_n = max(self.w_pg, self.w_pd)
        width = 2 * (strip_n + NDIFF_TO_NWELL + NWELL_OVER_PDIFF + self.w_pu) + 2 * DIFF_SPACING
        return width * height


def junctions(role, width):
    """(ad, as, pd, ps) for one device of the cell.

    The bitline, vss and vdd contacts are shared with the next cell of the
    column, and q is shared by the pass gate and the pull-down, so those
    sides carry half a contacted diffusion each.
    """
    full = (width * CONTACTED, 2 * (width + CONTACTED))
    half = (full[0] / 2, full[1] / 2)
    drain, source = {"pg": (half, half), "pd": (half, half), "pu": (full, half)}[role]
    return drain[0], source[0], drain[1], source[1]


def device_line(name, device, nodes, role, sizes):
    width, length = sizes.width(role), sizes.length(role)
    ad, as_, pd, ps = junctions(role, width)
    return (f"{name} {' '.join(nodes)} {device} w={width:.3f} l={length:.3f} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.3f} ps={ps:.3f}")


def subckt(sizes, name="bitcell"):
    lines = [f".subckt {name} bl blb wl q qb vdd vss"]
    for instance, device, drain, gate, source, body, role in DEVICES:
        lines.append(device_line(instance, device, (drain, gate, source, body), role, sizes))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
