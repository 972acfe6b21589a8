import numpy as np
import pytest

from sensor import reading


def test_residue_sign_follows_charge_balance():
    # tau = 121 ps, k = 60: the plates end 12.5 mV apart with a 25 mV step.
    assert reading.residue_lsb(0.0, -0.0125, 0.025) == pytest.approx(-0.5)
    assert 60 - reading.residue_lsb(0.0, -0.0125, 0.025) == pytest.approx(60.5)
    assert 60 - reading.residue_lsb(0.0, 0.0125, 0.025) == pytest.approx(59.5)


def test_residue_counts_from_the_window_start():
    assert reading.residue_lsb(0.004, 0.004 + 0.010, 0.020) == pytest.approx(0.5)


def test_residue_refuses_a_bad_step():
    with pytest.raises(reading.ReadingError):
        reading.residue_lsb(0.0, 0.01, 0.0)


def fitted_step(step, overlap, seed=3):
    generator = np.random.default_rng(seed)
    refs = generator.random(200) > 0.6
    pulse = 0.3 * step
    changes = -pulse + step * ((1 - overlap) * refs[:-1] + overlap * refs[1:])
    return reading.reference_step(changes, refs[:-1], refs[1:])


@pytest.mark.parametrize("step", [0.025, 0.0125])
def test_reference_step_known_answer(step):
    assert fitted_step(step, 0.3) == pytest.approx(step, rel=1e-9)


def test_reference_step_needs_toggling():
    with pytest.raises(reading.ReadingError):
        reading.reference_step(np.zeros(20), np.ones(20), np.ones(20))


def square(time, period, delay, supply=1.2):
    return supply * (((time - delay) // period) % 2 == 1)


def test_replica_delay_both_polarities():
    time = np.arange(0, 20e-9, 1e-12)
    rep_in = square(time, 1e-9, 0.3e-9)
    rise, fall = 150e-12, 130e-12
    phase = (time - 0.3e-9) % 2e-9
    rep_out = np.where((phase >= 1e-9 + rise) | (phase < fall), 1.2, 0.0)
    delay, each = reading.replica_delay(time, rep_in, rep_out, 0.6, 2e-9, 18e-9, inverting=False)
    assert np.mean(each[True]) == pytest.approx(rise, abs=2e-12)
    assert np.mean(each[False]) == pytest.approx(fall, abs=2e-12)
    assert delay == pytest.approx(140e-12, abs=2e-12)


def test_replica_delay_swapped_edges_do_not_match():
    time = np.arange(0, 20e-9, 1e-12)
    rep_in = square(time, 1e-9, 0.3e-9)
    rep_out = 1.2 - square(time, 1e-9, 0.3e-9 + 100e-12)
    delay, _ = reading.replica_delay(time, rep_in, rep_out, 0.6, 2e-9, 18e-9, inverting=True)
    assert delay == pytest.approx(100e-12, abs=2e-12)
    wrong, _ = reading.replica_delay(time, rep_in, rep_out, 0.6, 2e-9, 18e-9, inverting=False)
    assert wrong == pytest.approx(1100e-12, abs=2e-12)


def test_code_bits_in_order(tmp_path):
    waves = {"time": np.array([0.0, 1.0])}
    for bit in range(7):
        waves[f"code{bit}"] = np.full(2, 1.2 if (37 >> bit) & 1 else 0.0)
    assert reading.code_at(waves, 0.5, 1.2) == 37


def test_load_refuses_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(reading.ReadingError):
        reading.load(garbled)
    with pytest.raises(reading.ReadingError):
        reading.load(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("time a b\n0 1 2\n1 2\n")
    with pytest.raises(reading.ReadingError):
        reading.load(short)


def test_missing_signal_fails():
    with pytest.raises(reading.ReadingError):
        reading.signal({"time": np.zeros(2)}, "valid")


def test_settled_drops_a_short_glitch():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where((time > 2e-9) & (time < 2.01e-9), 1.2, 0.0)
    value = np.where(time > 3e-9, 1.2, value)
    ups = reading.settled(time, value, 0.6, True, 0.2e-9)
    assert ups.size == 1 and ups[0] == pytest.approx(3e-9, abs=2e-12)
    assert reading.crossings(time, value, 0.6).size == 2


def bias_waves(moved):
    time = np.linspace(0.0, 20e-9, 2001)
    waves = {"time": time}
    for name, level in (("vbn", 0.5), ("vsw", 1.0), ("vcm", 0.72)):
        waves[name] = level * (1 + moved * (time > 5e-9))
    return waves


def test_bias_check_passes_a_settled_sensor():
    figures = reading.bias_check(bias_waves(0.005), 15e-9)
    assert figures["vsw"][2] == pytest.approx(0.005)
    reading.refuse_unsettled(figures)


def test_bias_check_refuses_a_moved_node():
    figures = reading.bias_check(bias_waves(0.02), 15e-9)
    with pytest.raises(reading.ReadingError):
        reading.refuse_unsettled(figures)
