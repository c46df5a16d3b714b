# ------------------------------------------------------------------------------
# test_rest.py: tests of the operating-point checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.rest import departure, drift, quiet_figures, rest_figures

RUNNING = {"pre_hi": 0.953, "vref_pre": 0.885, "in": 1.208, "out": 1.120, "sho": 0.688, "vref_sh": 0.702}
T = np.arange(0, 5e-6, 10e-9)


def named(figures):
    return {name: value for name, value, _ in figures}


def test_running_channel_passes_with_its_figures():
    figures, failures = rest_figures(RUNNING, 1.8)
    values = named(figures)
    assert failures == []
    assert values["op_pair_mv"] == pytest.approx(68.0)
    assert values["op_in_v"] == pytest.approx(1.208)
    assert values["op_out_v"] == pytest.approx(1.120)
    assert values["op_sho_mv"] == pytest.approx(-14.0)


@pytest.mark.parametrize("change, words", [
    # the latched linear-range case of the release review: pre_hi at the rail
    ({"pre_hi": 1.80}, "pre_hi"),
    ({"pre_hi": 0.60}, "pre_hi"),
    # en low: M11 pulls in up to 1.63 V
    ({"in": 1.63}, "in is at"),
    ({"in": 0.1}, "in is at"),
    ({"out": 0.0}, "out is at"),
    ({"out": 1.75}, "out is at"),
    ({"sho": 0.78}, "sho"),
    ({"sho": 0.62}, "sho"),
])
def test_a_latched_level_fails(change, words):
    _, failures = rest_figures({**RUNNING, **change}, 1.8)
    assert len(failures) == 1 and words in failures[0]


def test_rails_follow_the_supply():
    # out 0.26 V under vdd is the running channel at ss_cold, 1.62 V
    assert rest_figures({**RUNNING, "out": 1.36, "in": 0.824}, 1.62)[1] == []
    assert rest_figures({**RUNNING, "out": 1.55}, 1.62)[1]


def test_missing_or_garbled_level_fails():
    levels = dict(RUNNING)
    del levels["sho"]
    with pytest.raises(MeasureError, match="sho"):
        rest_figures(levels, 1.8)
    with pytest.raises(MeasureError):
        rest_figures({**RUNNING, "in": float("nan")}, 1.8)
    with pytest.raises(MeasureError):
        rest_figures(RUNNING, 0.0)


def traces(**ramps):
    # flat levels, with a linear ramp of the given volts over the record on the named ones
    return {name: value + ramps.get(name, 0.0) * T / T[-1] for name, value in RUNNING.items()}


def test_drift_of_a_known_ramp():
    movement = drift(T, traces(out=2e-3), 1e-6, 4e-6)
    assert movement["out"] == pytest.approx(2e-3 * 3 / 4.99, rel=1e-2)
    assert movement["in"] == 0.0


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_quiet_check_names_the_largest_drift_in_either_order(first, second):
    figures, failures = quiet_figures(T, traces(pre_hi=first, sho=second), 1.8, 1e-6, 4.99e-6)
    worst = "sho" if second > first else "pre_hi"
    note = [note for name, _, note in figures if name == "op_drift_mv"][0]
    assert named(figures)["op_drift_mv"] == pytest.approx(max(first, second) * 0.8e3, rel=1e-2)
    assert worst in note and len(failures) == 1 and worst in failures[0]


def test_quiet_levels_taken_at_the_end_of_the_window():
    # a channel that walks from rest to the rail fails both on drift and on the pair
    figures, failures = quiet_figures(T, traces(pre_hi=0.9), 1.8, 1e-6, 4.99e-6)
    assert named(figures)["op_pair_mv"] > 600
    assert len(failures) == 2


def test_quiet_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        quiet_figures(T, traces(), 1.8, 1e-6, 6e-6)
    with pytest.raises(MeasureError):
        quiet_figures(T, traces(), 1.8, 4e-6, 1e-6)
    with pytest.raises(MeasureError):
        drift(T[:2], {"out": np.ones(2)}, 0.0, 1e-8)


@pytest.mark.parametrize("step, largest", [(3e-3, 4e-3), (-3e-3, 3e-3)])
def test_departure_of_a_late_step_either_sign(step, largest):
    t = np.arange(0, 40e-6, 10e-9)
    v = 1.0 + step * (t > 25e-6) + 1e-3 * (t > 35e-6)
    # levels before 10, 20, 30 and 38 us: 0, 0, step, step + 1 mV
    assert departure(t, v, [10e-6, 20e-6, 30e-6, 38e-6], 2e-6) == pytest.approx(largest)


def test_departure_needs_two_starts_and_a_covered_window():
    t = np.arange(0, 10e-6, 10e-9)
    v = np.ones_like(t)
    with pytest.raises(MeasureError):
        departure(t, v, [5e-6], 2e-6)
    with pytest.raises(MeasureError):
        departure(t, v, [5e-6, 20e-6], 2e-6)
    with pytest.raises(MeasureError):
        departure(t, v[:-5], [5e-6, 8e-6], 2e-6)
