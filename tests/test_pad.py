# ==============================================================================
# test_pad.py   pad route against the kit's Rparasitic
# ==============================================================================

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def kit_rparasitic():
    """TC1, TC2 and the resistance expression of the kit's Rparasitic."""
    text = (MODELS / "resistors_mod.lib").read_text()
    body = re.search(r"^\.subckt Rparasitic 1 2\n(.*?)^\.ends Rparasitic", text, re.M | re.S)
    assert body, "the kit's resistors_mod.lib holds no Rparasitic"
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", body[1], re.M)[1]))
    resistor = re.search(r"^R1 1 2 (.*)$", body[1], re.M)[1]
    return float(params["TC1"]), float(params["TC2"]), resistor


def test_pad_route_is_the_kit_rparasitic():
    tc1, tc2, resistor = kit_rparasitic()
    assert resistor.split() == ["R=r*res_rpara", "TC1=TC1", "TC2=TC2"]
    assert tc2 == 0.0

    # The route resistor of the pad, with its own temperature coefficient
    line = next(line for line in (ROOT / "circuits" / "pad.sp").read_text().splitlines() if line.startswith("R1"))
    words = line.split("$")[0].split()
    assert words[1:4] == ["pad", "core", "0.5"]
    assert words[4] == "tc1=3.53m" and tc1 == 3.53e-3


def test_rparasitic_has_no_corner_scale():
    sections = re.findall(r"^\s*\.param res_rpara\s*=\s*(\S+)", (MODELS / "cornerRES.lib").read_text(), re.M)
    assert len(sections) >= 3
    assert all(float(value) == 1.0 for value in sections)
