import pathlib
import re

import pytest

from funsync import loop, model_blocks, noise_budget
from funsync.spice import BIAS, ROOT

BIAS_PINS = ["EN", "TRIM2", "TRIM1", "TRIM0", "VBN", "VBP", "VDD", "VSS"]


class Corner:
    vdd = 1.8
    name = "tt"

    def includes(self):
        return "* includes"


def subckt_pins(path, name):
    text = path.read_text().replace("\n+", " ")
    found = re.findall(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert len(found) == 1
    return found[0].split()


def instance(text, name):
    lines = [line for line in text.replace("\n+", " ").splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, lines
    return lines[0].split()


def test_bias_instances_have_the_trim_pins():
    assert BIAS.split()[1:-1] == ["bias_en", "trim2", "trim1", "trim0", "vbn", "vbp", "vdda", "0"]
    top = instance((ROOT / "circuits" / "funsync_top.sp").read_text(), "Xbias")
    assert [node.upper() for node in top[2:5]] == ["TRIM2", "TRIM1", "TRIM0"] and len(top) == len(BIAS_PINS) + 2


def test_top_instance_matches_its_subckt():
    pins = subckt_pins(ROOT / "circuits" / "funsync_top.sp", "funsync_top")
    assert pins[2:6] == ["BIAS_EN", "TRIM2", "TRIM1", "TRIM0"]
    text, _ = loop.loop_circuit(Corner(), "funsync_cosim", ())
    nodes = instance(text, "Xtop")[1:-1]
    assert len(nodes) == len(pins)
    assert nodes[pins.index("TRIM0")] == "trim0" and nodes[pins.index("DCO_EN")] == "dco_en"


@pytest.mark.parametrize("wrapper, width, standins", [("funsync_cosim", 26, ()),
                                                      ("funsync_mixed_cosim", 33, ("dco", "dtc", "vpa", "snapshot"))])
def test_cosim_outputs_match_the_wrapper(wrapper, width, standins):
    source = (ROOT / "benches" / "loop" / f"{wrapper}.sv").read_text()
    assert re.search(rf"output logic \[{width - 1}:0\] dout", source)
    text, _ = loop.loop_circuit(Corner(), wrapper, standins)
    outputs = re.search(r"^Alogic \[[^]]*\] \[([^]]*)\]", text, re.MULTILINE).group(1).split()
    assert len(outputs) == width
    assert outputs[:4] == ["trim2_d", "trim1_d", "trim0_d", "out_en_d"]


def test_block_runs_drive_trim_reset():
    text = "\n".join(noise_budget.dco_circuit(Corner(), 16, 128, "").splitlines())
    assert BIAS in text
    # TRIM_RESET is 1: trim0 high, so its inverter's input is low
    assert "Vtrim0_in trim0_in 0 dc 0" in text and "Vtrim1_in trim1_in 0 dc {vdd}" in text
    assert model_blocks.TRIM_BANDS == (0, 8, 16, 31) and model_blocks.TRIM_FINE == 128
