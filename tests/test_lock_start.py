# Start check of the lock bench's decks with the ring
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402


def test_true_start_of_the_check_at_ss():
    # The check's deck at ss, run in batch with fewer vectors saved, started true: pbias 1.056 V, foot 5.4 mV
    assert not lock.false_start(1.0557, 0.00536)


def test_foot_below_ground():
    # The check's deck at ss in the clean-clone CI of the restorer change, ring at 318 MHz
    assert lock.false_start(1.290, -0.0087)


def test_pbias_low_and_foot_off_its_switch():
    assert lock.false_start(0.25, 0.005)
    assert lock.false_start(1.0, 0.15)
