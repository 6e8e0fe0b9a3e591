import numpy as np
import pytest

from benches import conversion
from scripts import model_run


def test_model_error_is_the_largest_difference_either_way():
    transistor = [17, 1005, 83, 940]
    assert conversion.model_error_lsb([17, 1005, 83, 940], transistor) == 0
    assert conversion.model_error_lsb([18, 1005, 81, 940], transistor) == 2
    assert conversion.model_error_lsb([17, 1004, 83, 941], transistor) == 1
    assert conversion.model_error_lsb(transistor, [18, 1005, 81, 940]) == 2


@pytest.mark.parametrize("model", [[], [17, 1005, 83], [[17, 1005], [83, 940]]])
def test_model_error_needs_one_code_a_level(model):
    with pytest.raises(model_run.ModelError):
        conversion.model_error_lsb(model, [17, 1005, 83, 940])


def test_model_inputs_follow_the_schedule():
    schedule = [(-95e-9, 0.0), (105e-9, 0.0), (305e-9, -1.45), (505e-9, 1.45)]
    assert list(conversion.model_inputs(schedule)) == [0.0, 0.0, -1.45, 1.45]
    levels = conversion.level_order()
    assert levels[0] == pytest.approx(-1.45) and levels[1] == pytest.approx(1.45)
    assert np.all(np.diff(np.sort(levels)) > 0.19)
