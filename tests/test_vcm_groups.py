import re
from pathlib import Path

import pytest

from scripts import model_parameters as parameters

ROOT = Path(__file__).resolve().parent.parent
GROUPS = parameters.GROUPS


def netlist_vcm_groups(text):
    """H groups whose input switch connects the plate to vcm, from the dac_half_h subcircuit."""
    body = re.search(r"^\.subckt dac_half_h .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("no dac_half_h subcircuit")
    sources = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0].startswith("xin"):
            group = words[0][3:].lstrip("_")
            if group in sources or words[1] not in ("vin", "vcm"):
                raise ValueError(f"unexpected input switch {line!r}")
            sources[group] = words[1]
    if sorted(sources) != sorted(GROUPS):
        raise ValueError(f"input switches for {sorted(sources)}, groups {sorted(GROUPS)}")
    return {group for group, source in sources.items() if source == "vcm"}


def layout_vcm_groups(text):
    found = re.findall(r"^set vcm_groups \{([^}]*)\}", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of vcm_groups")
    return {"dummy" if group == "d" else group for group in found[0].split()}


def model_vcm_groups(text):
    found = re.findall(r"localparam logic \[DUMMY:0\] VCM_GROUPS = 10'b([01_]+);", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of VCM_GROUPS")
    bits = found[0].replace("_", "")[::-1]
    return {"dummy" if index == parameters.BITS else str(index)
            for index, bit in enumerate(bits) if bit == "1"}


def test_full_scale_of_the_dummy_and_two_smallest_groups():
    assert parameters.INPUT_UNITS == 508
    assert parameters.FULL_SCALE_VPP == pytest.approx(3.0 * 512 / 508)


def test_netlist_layout_and_model_sample_vcm_on_the_same_groups():
    wanted = set(parameters.VCM_GROUPS)
    assert netlist_vcm_groups((ROOT / "cells" / "dac_array.spice").read_text()) == wanted
    assert layout_vcm_groups((ROOT / "layout" / "dac_array.tcl").read_text()) == wanted
    assert model_vcm_groups((ROOT / "model" / "ottsar_model.sv").read_text()) == wanted


def test_a_moved_switch_is_seen():
    text = (ROOT / "cells" / "dac_array.spice").read_text()
    moved = text.replace("xin2 vin gate_in bottom2", "xin2 vcm gate_l bottom2")
    assert moved != text
    assert netlist_vcm_groups(moved) == set(parameters.VCM_GROUPS) | {"2"}
    assert model_vcm_groups("localparam logic [DUMMY:0] VCM_GROUPS = 10'b10_0000_0111;") == {
        "dummy", "0", "1", "2"}


@pytest.mark.parametrize("change", [
    ("xin2 vin gate_in bottom2", "* xin2 vin gate_in bottom2"),
    ("xin2 vin gate_in bottom2", "xin2 vrefp gate_in bottom2"),
    (".subckt dac_half_h ", ".subckt dac_half_x "),
])
def test_a_garbled_netlist_is_refused(change):
    text = (ROOT / "cells" / "dac_array.spice").read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        netlist_vcm_groups(text.replace(*change))


def test_a_missing_or_repeated_definition_is_refused():
    with pytest.raises(ValueError):
        layout_vcm_groups("set vcm_groups {1 0 d}\nset vcm_groups {0 d}\n")
    with pytest.raises(ValueError):
        model_vcm_groups("localparam int VCM_GROUPS = 3;")
