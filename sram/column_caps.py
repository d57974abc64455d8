"""Command bench column_caps: latch and bitline symmetry, and bitline and wordline load, of the extracted column."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

PAIRS = (("xsa_sl", "xsa_slb"), ("bl", "blb"))
FREQUENCY = 100e6
WORDS = 16


class NetlistError(RuntimeError):
    pass


@dataclass
class Net:
    wire_f: float = 0.0
    area_um2: float = 0.0
    perimeter_um: float = 0.0
    terminals: list = field(default_factory=list)


def _value(text):
    """A SPICE number with its scale suffix (0.29, 1.5e-15, 3.1f, 2u)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    for unit in ("meg", "f", "p", "n", "u", "m", "k", "g", ""):
        if suffix.startswith(unit) and (unit or not suffix):
            return float(match.group(1)) * scale[unit]
    raise NetlistError(f"unknown scale in {text}")


def lines_of(text):
    """Logical lines of a SPICE netlist, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def nets_of(text, cell):
    """Wire capacitance and junction geometry of every net of a subcircuit (names lower case)."""
    nets = {}
    inside = False
    found = False
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell:
            inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 3:
                raise NetlistError(f"capacitor line not understood: {line}")
            farads = _value(positional[2])
            for node in positional[:2]:
                nets.setdefault(node.lower(), Net()).wire_f += farads
        elif head.startswith(("x", "m")):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 5 or "fet" not in positional[4].lower():
                continue
            drain, source = positional[0].lower(), positional[2].lower()
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
            if missing:
                raise NetlistError(f"{words[0]} has no {', '.join(missing)}")
            # the kit's FETs take their sizes in um, so ad and as are in um2 and pd and ps in um
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                net = nets.setdefault(node, Net())
                net.area_um2 += _value(params[area])
                net.perimeter_um += _value(params[perimeter])
                net.terminals.append(words[0])
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return nets


def difference_pct(first, second):
    """Difference of two figures in percent of their mean."""
    mean = (first + second) / 2
    if mean <= 0:
        raise NetlistError("both figures are zero, so their difference means nothing")
    return 100 * abs(first - second) / mean


def symmetry(nets):
    figures = {}
    for left, right in PAIRS:
        for name in (left, right):
            if name not in nets or not nets[name].terminals:
                raise NetlistError(f"net {name} has no device terminals in the extracted netlist")
        a, b = nets[left], nets[right]
        stem = left.replace("xsa_", "")
        figures[f"{stem}_wire_ff"] = a.wire_f * 1e15
        figures[f"{stem}b_wire_ff"] = b.wire_f * 1e15
        figures[f"{stem}_wire_diff_pct"] = difference_pct(a.wire_f, b.wire_f)
        figures[f"{stem}_junction_area_um2"] = a.area_um2
        figures[f"{stem}b_junction_area_um2"] = b.area_um2
        figures[f"{stem}_junction_area_diff_pct"] = difference_pct(a.area_um2, b.area_um2)
        figures[f"{stem}_junction_perimeter_diff_pct"] = difference_pct(a.perimeter_um, b.perimeter_um)
    return figures


def ac_deck(header, netlist, vdd):
    """Total load of bl, blb and wl0 (wire, junctions and gates) by small-signal admittance.

    The column sits in its read state with every wordline low and sen low, so
    the latch nodes behind the isolation devices count on the bitlines. Each
    probed net is held at its bias by 1 GOhm, which adds nothing at 100 MHz.
    """
    wordlines = " ".join(f"wl{row}" for row in range(WORDS))
    sources = "\n".join(f"vwl{row} wl{row} 0 0" for row in range(1, WORDS))
    nodesets = " ".join(f"v(xcol.q{row})={vdd} v(xcol.qb{row})=0" for row in range(WORDS))
    return f"""column load
.include {header}
.include {netlist}
.param vdd={vdd}

vvdd vdd 0 {{vdd}}
vpch pch_b 0 {{vdd}}
vwe we 0 0
vsae sae 0 0
vdin din 0 0
{sources}
rwl0 wl0 wl_bias 1g
vwl_bias wl_bias 0 {{vdd/2}}
xcol {wordlines} pch_b we sae 0 0 din dout vdd vdd 0 column
cdout dout 0 5f
.nodeset {nodesets}

rbl xcol.bl vdd 1g
rblb xcol.blb vdd 1g
ibl 0 xcol.bl dc 0 ac 0
iblb 0 xcol.blb dc 0 ac 0
iwl 0 wl0 dc 0 ac 0

.control
set num_threads=1
foreach probe ibl iblb iwl
  alter ibl acmag = 0
  alter iblb acmag = 0
  alter iwl acmag = 0
  alter $probe acmag = 1
  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
end
let bl_total = imag(1/ac1.v(xcol.bl))/(2*pi*{FREQUENCY:g})*1e15
let blb_total = imag(1/ac2.v(xcol.blb))/(2*pi*{FREQUENCY:g})*1e15
let wl_total = imag(1/ac3.v(wl0))/(2*pi*{FREQUENCY:g})*1e15
echo "bl_total_ff = $&bl_total"
echo "blb_total_ff = $&blb_total"
echo "wl_total_ff = $&wl_total"
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 1
    try:
        nets = nets_of(netlist.read_text(), "column")
        figures = symmetry(nets)
        figures["wl_wire_ff"] = nets.get("wl0", Net()).wire_f * 1e15
        log = spice.run(folder, "column_load", ac_deck(header.resolve(), netlist.resolve(), vdd))
    except (OSError, NetlistError, spice.SpiceError) as error:
        print(f"error: column_caps: {error}", file=sys.stderr)
        return 1
    for name in ("bl_total_ff", "blb_total_ff", "wl_total_ff"):
        values = spice.printed(log, name)
        if len(values) != 1:
            print(f"error: column_caps: {name} was not printed once by the load run", file=sys.stderr)
            return 1
        figures[name] = values[0]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
