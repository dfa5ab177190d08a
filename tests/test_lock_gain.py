# Gain per DAC code that the lock bench's probes and check restart use
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402

FIT = {"per_code": 171.0e3}


def probe(code, frequency):
    return {"preset": round(code * 256), "f": frequency}


def test_secant_of_two_probes():
    # Two probes 6.5 codes apart and 1.04 MHz apart give 160 kHz a code
    gain = lock.gain_per_code(FIT, probe(2071.5, 999.046e6), probe(2078.0, 1000.086e6))
    assert abs(gain - 160.0e3) < 1.0


def test_fitted_gain_without_two_presets():
    assert lock.gain_per_code(FIT, None, probe(2071.5, 999.0e6)) == FIT["per_code"]
    assert lock.gain_per_code(FIT, probe(2071.5, 999.0e6), probe(2071.5, 999.1e6)) == FIT["per_code"]


def test_fitted_gain_when_the_secant_falls():
    # A ring that reads slower at the higher code gives no usable secant
    assert lock.gain_per_code(FIT, probe(2071.5, 1000.2e6), probe(2078.0, 1000.1e6)) == FIT["per_code"]
