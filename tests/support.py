import shutil

import pytest

from scripts import model_parameters as parameters

UNIT = 2.65e-15


def ideal_weights(parasitic_p=21e-15, parasitic_n=21e-15):
    weights = {parameters.weight_name(half, group): parameters.UNITS[group] * UNIT
               for half in parameters.HALVES for group in parameters.GROUPS}
    weights["parasitic_p"] = parasitic_p
    weights["parasitic_n"] = parasitic_n
    return weights


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")
