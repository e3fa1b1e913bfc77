# ---------------------------------------------------------------
# test_steps.py  share and slew reads of the step transient
# ---------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from rousha_measure import MeasurementError  # noqa: E402

P1_RISE  = 2e-9
P1D_RISE = 4e-9
BEFORE   = 0.2
PREVIOUS = -1.0
FINAL    = 1.0


def hold_start(share, slew_v_per_us, previous=PREVIOUS):
    """Output across a hold start: flat until p1d joins, the share's jump, 1 ns flat, then the slew."""
    time = np.linspace(0, 30e-9, 30001)
    joined = BEFORE + share * (previous - BEFORE)
    rise = np.clip(joined + slew_v_per_us * 1e6 * (time - P1D_RISE - 1e-9), joined, FINAL)
    output = np.where(time < P1D_RISE, BEFORE, rise)
    return time, output


@pytest.mark.parametrize("share", [0.45, 0.9, 0.2])
def test_share_is_the_jump_over_the_distance_to_the_previous_value(share):
    time, output = hold_start(share, 150)

    assert characterise.hold_share(time, output, P1D_RISE, PREVIOUS) == pytest.approx(share, abs=1e-9)


def test_share_keeps_its_sign_with_the_previous_value_above():
    time, output = hold_start(0.45, 150, previous=0.8)

    assert characterise.hold_share(time, output, P1D_RISE, 0.8) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("slew", [150.0, 75.0, 300.0])
def test_slew_is_read_through_the_middle_half_of_the_rise(slew):
    time, output = hold_start(0.45, slew)

    assert characterise.slew_rate(time, output, P1_RISE, 24e-9, FINAL) == pytest.approx(slew, rel=1e-6)


def test_slew_refuses_an_output_that_does_not_rise():
    time = np.linspace(0, 30e-9, 30001)
    falling = 0.5 - 1e8 * time

    with pytest.raises(MeasurementError, match="does not rise"):
        characterise.slew_rate(time, falling, P1_RISE, 24e-9, FINAL)
