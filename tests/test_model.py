import math

import numpy as np
import pytest

from junrot import model

TRIPS = [0.6 * 2 / 7 * (k - 3) for k in range(7)]


def block(**changes):
    values = {"phase_s": 1.5e-6, "settle_tau_s": 60e-9, "settle_step_v": -0.15, "settle_slew_v_per_s": 3e6,
              "ota1_gain": [[-0.2, 1000.0], [0.2, 1000.0]], "trip_points_v": TRIPS, "unit_mismatch_pct": 0.14,
              "ota1_noise": [[0.01, 1e-14], [1e7, 1e-14]]}
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build(folder), folder


@pytest.mark.parametrize("vdiff", [0.3, -0.3, 0.0])
def test_mean_code_follows_the_input_with_its_sign(icarus, vdiff):
    run, folder = icarus
    mean = model.mean_code(run, folder, block(), True, vdiff)
    assert abs(mean - vdiff) < 1e-3


def test_first_code_is_taken_under_reset(icarus):
    run, folder = icarus
    counts = model.simulate(run, folder, model.settings(block(), True), 0.45, 4)
    # X = U with V2 at rest lies between the sixth and seventh thresholds
    assert counts[0] == 6


def test_a_missing_parameter_stops_the_run(icarus):
    run, folder = icarus
    values = model.settings(block(), True)
    del values["i1_tau"]
    with pytest.raises(model.ModelError, match="i1_tau"):
        model.simulate(run, folder, values, 0.1, 8)


def test_trip_points_must_be_seven():
    with pytest.raises(model.ModelError):
        model.settings(block(trip_points_v=TRIPS[:6]), True)


def test_mismatch_draw_is_fixed_and_off_by_default():
    plain = model.settings(block(), False)
    assert all(plain[f"dac_error{k}"] == 0.0 and plain[f"fl_offset{k}"] == 0.0 for k in range(7))
    first, second = model.settings(block(), False, mismatch=True), model.settings(block(), False, mismatch=True)
    errors = [first[f"dac_error{k}"] for k in range(7)]
    assert errors == [second[f"dac_error{k}"] for k in range(7)]
    assert 0 < np.std(errors) < 0.01


def test_noise_sequence_has_the_density_asked_for():
    fs = 19200.0
    density = 4e-14
    sequence, parts = model.noise_sequence(block(ota1_noise=[[0.01, density], [1e7, density]], settle_tau_s=1.0),
                                           2 ** 16, fs, 27.0)
    assert parts["fold"] == 0.0
    ktc = 2 * model.BOLTZMANN * 300.15 / model.CS
    expected = density * fs / 2 + ktc
    assert sequence.var() == pytest.approx(expected, rel=0.03)


def test_noise_sequence_folds_the_white_floor():
    fs = 19200.0
    tau = 1 / (4 * fs)
    _, parts = model.noise_sequence(block(settle_tau_s=tau), 2 ** 12, fs, 27.0)
    assert parts["fold"] == pytest.approx(1.0)
    assert parts["ktc_uvrms"] == pytest.approx(
        math.sqrt(2 * model.BOLTZMANN * 300.15 / model.CS * 18.65 / (fs / 2)) * 1e6)


def test_verilator_gives_the_codes_of_icarus(icarus, tmp_path):
    run, folder = icarus
    fast = model.build(tmp_path, "verilator")
    values = model.settings(block(), False, mismatch=True)
    codes = model.simulate(run, folder, values, 0.2, 300)
    assert list(model.simulate(fast, tmp_path, values, 0.2, 300)) == list(codes)
