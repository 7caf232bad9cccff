import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import agreement  # noqa: E402
import ramp_error  # noqa: E402


def test_difference_is_model_minus_transistors():
    assert list(agreement.differences([10, 20, 30], [10, 21, 28])) == [0, 1, -2]


def test_worst_difference_either_sign():
    for transistors, model in (([5, 5], [7, 4]), ([5, 5], [4, 7])):
        assert np.max(np.abs(agreement.differences(transistors, model))) == 2


def test_unpaired_lists_fail():
    with pytest.raises(ramp_error.MeasureError):
        agreement.differences([1, 2, 3], [1, 2])
    with pytest.raises(ramp_error.MeasureError):
        agreement.differences([], [])
