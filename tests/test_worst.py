import math

import pytest

from touvra import MeasurementError, pick_worst

FIGURES = [4.1, 3.7, 4.6, 3.9]
LABELS = ["code0", "code8", "code16", "code31"]


@pytest.mark.parametrize("kind, value, label", [("max", 4.6, "code16"), ("min", 3.7, "code8")])
def test_both_orders(kind, value, label):
    forward = pick_worst(FIGURES, LABELS, kind)
    backward = pick_worst(FIGURES[::-1], LABELS[::-1], kind)
    assert forward.value == backward.value == value
    assert forward.label == backward.label == label
    assert FIGURES[forward.index] == value
    assert FIGURES[::-1][backward.index] == value
    assert forward.index != backward.index


def test_mapping():
    worst = pick_worst(dict(zip(LABELS, FIGURES)), kind="min")
    assert (worst.value, worst.label) == (3.7, "code8")


def test_index_is_the_default_label():
    worst = pick_worst([0.2, 0.9, 0.4])
    assert (worst.value, worst.index, worst.label) == (0.9, 1, 1)


def test_tie_goes_to_the_first():
    assert pick_worst([1.0, 3.0, 3.0, 2.0]).index == 1
    assert pick_worst([1.0, 3.0, 1.0], kind="min").index == 0


def test_negative_figures():
    assert pick_worst([-3.0, -1.0, -2.0]).value == -1.0
    assert pick_worst([-3.0, -1.0, -2.0], kind="min").value == -3.0


@pytest.mark.parametrize("figures", [[], [1.0, math.nan, 2.0], [1.0, math.inf]])
def test_bad_figures(figures):
    with pytest.raises(MeasurementError):
        pick_worst(figures)


def test_bad_kind_and_labels():
    with pytest.raises(ValueError):
        pick_worst(FIGURES, kind="worst")
    with pytest.raises(ValueError):
        pick_worst(FIGURES, LABELS[:2])
