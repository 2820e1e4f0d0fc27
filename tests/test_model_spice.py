"""Runs side by side: results in the order given, a bounded number at once, the first failure raised."""

import threading

import pytest

from mirail.model import spice


def test_results_keep_the_order_of_the_items_when_the_runs_end_the_other_way_round():
    ended = []
    done = {item: threading.Event() for item in range(3)}

    def run(item):
        if item < 2:
            done[item + 1].wait()
        ended.append(item)
        done[item].set()
        return item * 10

    assert spice.side_by_side(run, range(3), workers=3) == [0, 10, 20]
    assert ended == [2, 1, 0]


def test_no_more_runs_at_once_than_the_workers():
    lock = threading.Lock()
    running = [0]
    most = [0]
    pair = threading.Barrier(2)  # each run waits for a second one, so two are running at once

    def run(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        pair.wait()
        with lock:
            running[0] -= 1
        return item

    assert spice.side_by_side(run, range(12), workers=2) == list(range(12))
    assert most[0] == 2


def test_the_first_failure_in_the_order_of_the_items_is_raised():
    third_failed = threading.Event()

    def run(item):
        if item == 3:
            third_failed.set()
            raise spice.SimulationError("case 3 failed first")
        if item == 1:
            third_failed.wait()
            raise spice.SimulationError("case 1 failed")
        return item

    with pytest.raises(spice.SimulationError, match="case 1 failed"):
        spice.side_by_side(run, range(4), workers=4)


def test_a_failure_is_raised_and_not_returned():
    def run(item):
        if item == 0:
            raise ValueError("garbled")
        return item

    with pytest.raises(ValueError, match="garbled"):
        spice.side_by_side(run, range(5), workers=1)
