"""The kit's model files, devices and threshold mismatch, as read from the PDK."""

import math
import os
import re
from functools import lru_cache
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
INNER = {NFET: "msky130_fd_pr__nfet_01v8", PFET: "msky130_fd_pr__pfet_01v8"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise RuntimeError(f"{folder}/sky130.lib.spice not found")
    return folder


def lib_line(process):
    if process not in CORNERS:
        raise ValueError(f"unknown process corner {process!r}")
    return f".lib {combined() / 'sky130.lib.spice'} {process}"


@lru_cache(maxsize=None)
def _subckt_params(device):
    """The .param block of the device's subcircuit, joined into one string."""
    text = (combined() / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"(?m)^\.subckt\s+{device}\s", text)
    if not start:
        raise RuntimeError(f"{device} not found in models_fet.spice")
    body = text[start.end():text.index(".ends", start.end())]
    return re.sub(r"\n\+", " ", body)


@lru_cache(maxsize=None)
def _matching_constant(device):
    text = (combined() / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_{device}\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise RuntimeError(f"no matching constant for {device} in models_global.spice")
    return float(found[1])


def _expression(body, name):
    found = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", body)
    if not found:
        raise RuntimeError(f"no expression for {name} in the kit's subcircuit")
    return found[1]


def sigma_vt(device, width, length):
    """Threshold sigma in volts of one device of this size, from the kit's own delvto expression.

    The corner and process terms are set to zero and the Gaussian draw to one,
    so what is left is the mismatch term with every size factor the kit applies.
    """
    body = _subckt_params(device)
    names = {
        f"sw_mm_vth0_{device}": _matching_constant(device),
        f"sw_vth0_{device}_mc": 0.0, f"sw_vth0_{device}": 0.0,
        "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "mult": 1.0, "w": width, "l": length,
    }
    expression = _expression(body, "delvto")
    if "swx_vth" in expression:
        names["swx_vth"] = _evaluate(_expression(body, "swx_vth"), names)
    return abs(_evaluate(expression, names))


def _evaluate(expression, names):
    text = re.sub(r"AGAUSS\([^)]*\)", "1.0", expression)
    for name in sorted(names, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", repr(names[name]), text)
    if re.search(r"(?<![\w.])[A-Za-z_]\w*", text.replace("sqrt", "")):
        raise RuntimeError(f"unresolved name in the kit's expression: {text}")
    return eval(text, {"__builtins__": {}}, {"sqrt": math.sqrt})
