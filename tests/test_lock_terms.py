import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "measure"))
import lock_terms  # noqa: E402
from spice import Failure  # noqa: E402


def lowpass(f0, q, harmonics=lock_terms.HARMONICS):
    """Second-order low-pass response at the tone's multiples."""
    s = 2j * np.pi * lock_terms.TONE * np.arange(1, harmonics + 1)
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def sampled(response, harmonics):
    """The same difference by brute force: the square tone's response sampled at T/4 and 3T/4."""
    period = 1 / lock_terms.TONE
    time = np.array([period / 4, 3 * period / 4])
    wave = np.zeros(2)
    for k in range(1, harmonics + 1, 2):
        value = response[k - 1]
        wave += 4 / (np.pi * k) * abs(value) * np.sin(2 * np.pi * k * lock_terms.TONE * time + np.angle(value))
    return wave[0] - wave[1]


def test_fundamental_at_lock_is_zero():
    assert lock_terms.detector(lowpass(5e6, 0.707), 1) == pytest.approx(0, abs=1e-9)


def test_sign_follows_the_filter_speed():
    # a fast filter lags less than 90 degrees at the tone and reads positive
    assert lock_terms.detector(lowpass(5.5e6, 0.707), 1) > 0
    assert lock_terms.detector(lowpass(4.5e6, 0.707), 1) < 0


def test_harmonics_match_brute_force():
    response = lowpass(5.2e6, 0.66)
    for harmonics in (1, 3, 13):
        assert lock_terms.detector(response, harmonics) == pytest.approx(sampled(response, harmonics), rel=1e-9)


def test_square_tone_moves_the_lock():
    codes = np.arange(128)
    f0 = 5e6 * 1.034 / (0.65 + 0.006 * codes)
    fundamental = lock_terms.crossing([lock_terms.detector(lowpass(f, 0.707), 1) for f in f0])
    square = lock_terms.crossing([lock_terms.detector(lowpass(f, 0.707), 13) for f in f0])
    assert 5e6 * 1.034 / (0.65 + 0.006 * fundamental) == pytest.approx(5e6, rel=2e-3)
    assert square != pytest.approx(fundamental, abs=0.5)


def test_target_code_where_the_cutoff_passes_5_mhz():
    table = {code: 7.0 - 0.02 * code for code in range(128)}
    assert lock_terms.target(table) == pytest.approx(100.0)
    table = {code: 6.0 - 0.01 * code for code in range(128)}
    assert lock_terms.target(table) == pytest.approx(100.0)
    assert lock_terms.target(table, 5.5) == pytest.approx(50.0)


def test_target_outside_the_bank_fails():
    with pytest.raises(Failure, match="outside"):
        lock_terms.target({code: 4.0 - 0.01 * code for code in range(128)})
    with pytest.raises(Failure, match="outside"):
        lock_terms.target({code: 8.0 - 0.01 * code for code in range(128)})


def test_target_needs_a_falling_cutoff():
    table = {code: 7.0 - 0.02 * code for code in range(128)}
    table[60] = table[59]
    with pytest.raises(Failure, match="fall"):
        lock_terms.target(table)


def test_crossing_interpolates():
    assert lock_terms.crossing([3, 1, -1, -3]) == pytest.approx(1.5)
    assert lock_terms.crossing([4, 1, -2]) == pytest.approx(1 + 1 / 3)


def test_crossing_needs_exactly_one():
    with pytest.raises(Failure):
        lock_terms.crossing([1, 2, 3])
    with pytest.raises(Failure):
        lock_terms.crossing([1, -1, 1, -1])
    with pytest.raises(Failure):
        lock_terms.crossing([-1, 1])


def test_interpolate_between_codes():
    table = {10: 5.0, 11: 4.9}
    assert lock_terms.interpolate(table, 10.25) == pytest.approx(4.975)


def test_response_file(tmp_path):
    path = tmp_path / "response_0.txt"
    rows = [f"{lock_terms.TONE * k:.6e} {k:.3e} {-k:.3e} {2 * k:.3e} {0.5:.3e}" for k in range(1, 14)]
    path.write_text("frequency y y r r\n" + "\n".join(rows) + "\n")
    data = lock_terms.read_response(path)
    assert data["y"][2] == pytest.approx(3 - 3j)
    assert data["r"][0] == pytest.approx(2 + 0.5j)


def test_garbled_response_file_fails(tmp_path):
    path = tmp_path / "response_0.txt"
    path.write_text("frequency y y r r\n5e6 1 2 3\n")
    with pytest.raises(Failure):
        lock_terms.read_response(path)
    with pytest.raises(Failure):
        lock_terms.read_response(tmp_path / "missing.txt")
