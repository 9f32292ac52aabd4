"""Input edges of a uniformly sampled stimulus."""

import numpy as np

from .data import MeasureError


def uniform(time):
    step = np.diff(np.asarray(time, float))
    if step.size == 0 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the samples are not on a uniform grid (linearize before wrdata)")
    return step.mean()


def find_edges(time, stimulus, least, most, within):
    """[(start, end)] sample indices of every change of the stimulus by least..most volts within `within` seconds.

    Slower movements, such as ramps between levels, are not edges.
    """
    stimulus = np.asarray(stimulus, float)
    span = max(1, int(round(within / uniform(time))))
    change = np.abs(stimulus[span:] - stimulus[:-span])
    fast = np.nonzero(change >= least / 2)[0]
    edges = []
    for index in fast:
        if edges and index <= edges[-1][1] + 1:
            edges[-1][1] = index + span
        else:
            edges.append([index, index + span])
    found = []
    for start, end in edges:
        end = min(end, stimulus.size - 1)
        size = abs(stimulus[end] - stimulus[start])
        if least <= size <= most:
            found.append((start, end))
    return found


def settled_until(stimulus, start, end, tolerance):
    """The last index after `start` up to `end` before the stimulus leaves its level there by `tolerance`."""
    moved = np.nonzero(np.abs(stimulus[start:end] - stimulus[start]) > tolerance)[0]
    return end if moved.size == 0 else start + moved[0]
