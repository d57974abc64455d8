"""Plain ngspice runs for the sizing study and the margin model."""

import re
import subprocess
from pathlib import Path

from . import kit

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not find a valid modelname|"
                    r"no such vector|unknown subckt|too (few|many) parameters")


class SpiceError(RuntimeError):
    pass


def run(folder, name, text, minutes=10):
    """Write name.sp in folder, run ngspice on it there, and return the log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (bad := ERRORS.search(log)):
        line = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SpiceError(f"{deck}: ngspice failed ({line}); see {folder / name}.log")
    return log


def header(process, temp, vdd, mismatch=False):
    section = process + ("_mm" if mismatch else "")
    return "\n".join([f".lib {kit.combined() / 'sky130.lib.spice'} {section}", f".temp {temp}", f".param vdd={vdd}", ""])


def printed(log, name):
    """Every value printed as 'name = number' in the log, in order."""
    return [float(value) for value in re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)]


def device_path(instance, device):
    """The inner BSIM4 instance of a kit FET, as ngspice names it after flattening (instance is x1.xpd1)."""
    return f"@m.{instance}.{kit.INNER[device]}[delvto]"


def deviation_lines(instance, device, volts):
    """Control lines that add volts to the device's threshold on top of what the kit already set.

    A bare alter of delvto would also erase the corner's own shift (over 100 mV
    on a minimum device at ss or fs), so the new value is the old one plus the
    deviation. The kit's mismatch and corner shifts both sit in this delvto.
    """
    path = device_path(instance, device)
    return [f"alter {path} = {path} + {volts!r}"]


def restore_lines(instance, device, volts):
    path = device_path(instance, device)
    return [f"alter {path} = {path} - {volts!r}"]
