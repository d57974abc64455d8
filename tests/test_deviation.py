"""A threshold deviation adds to the kit's own shift at a non-typical corner."""

import pytest

from sram import kit, spice


def deck(device, process, volts):
    nodes = "d g 0 0" if device == kit.NFET else "d g vdd vdd"
    lines = [
        "* deviation check",
        spice.header(process, 27, 1.8),
        "vdd vdd 0 1.8",
        "vd d 0 0.9",
        "vg g 0 0.9",
        f"x1 {nodes} {device} w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        ".control",
        "op",
        f"print @m.x1.{kit.INNER[device]}[vth]",
        f"print {spice.device_path('x1', device)}",
        *spice.deviation_lines("x1", device, volts),
        "op",
        f"print @m.x1.{kit.INNER[device]}[vth]",
        f"print {spice.device_path('x1', device)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", [kit.NFET, kit.PFET])
def test_deviation_adds_to_the_corner_shift(tmp_path, device):
    log = spice.run(tmp_path, "deviation", deck(device, "ss", 0.030))
    vth = spice.printed(log, f"@m.x1.{kit.INNER[device]}[vth]")
    delvto = spice.printed(log, spice.device_path("x1", device))
    assert len(vth) == 2 and len(delvto) == 2
    # the kit's ss shift on a minimum device is tens of millivolts, so a bare alter would lose it
    assert abs(delvto[0]) > 0.020
    assert delvto[1] - delvto[0] == pytest.approx(0.030, abs=1e-6)
    assert abs(vth[1] - vth[0]) == pytest.approx(0.030, abs=0.002)
