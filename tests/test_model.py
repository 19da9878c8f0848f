import math

import numpy as np
import pytest

from sawlm import model
from sawlm.model import FitError

X = np.linspace(-0.2, 0.2, 81)
TRANSFER = (0.61, -1.25, 0.4, 2.0, -3.0, 5.0)


def test_polynomial_recovers_known_coefficients():
    y = np.polynomial.polynomial.polyval(X, TRANSFER)
    found = model.polynomial(X, y, 5, "transfer", slope=-1)
    assert np.allclose(found, TRANSFER, rtol=0, atol=1e-9)
    assert model.polynomial_error(X, y, found) < 1e-12


def test_polynomial_catches_flipped_sign():
    y = np.polynomial.polynomial.polyval(X, TRANSFER)
    with pytest.raises(FitError, match="must fall"):
        model.polynomial(X, -y, 5, "transfer", slope=-1)
    with pytest.raises(FitError, match="must rise"):
        model.polynomial(X, y, 5, "transfer", slope=1)


def test_polynomial_catches_swapped_points():
    y = np.polynomial.polynomial.polyval(X, TRANSFER)
    swapped = X.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(FitError, match="does not rise"):
        model.polynomial(swapped, y, 5, "transfer")
    values = y.copy()
    values[[40, 41]] = values[[41, 40]]
    with pytest.raises(FitError, match="must fall"):
        model.polynomial(X, values, 5, "transfer", slope=-1)


def test_polynomial_needs_points():
    with pytest.raises(FitError, match="at least 7"):
        model.polynomial(X[:6], X[:6], 5, "transfer")
    with pytest.raises(FitError, match="NaN"):
        model.polynomial(X, np.where(X > 0.1, np.nan, X), 1, "transfer")


def test_corners_recover_high_pass_and_pole():
    freq = np.logspace(4, 10.6, 400)
    low, high = 1.8e6, 8.5e9
    s = 1j * freq
    response = 1.3 * (s / low) / (1 + s / low) / (1 + s / high)
    found_low, found_high = model.corners(freq, np.abs(response), "stage", 1e8)
    assert found_low == pytest.approx(low, rel=0.01)
    assert found_high == pytest.approx(high, rel=0.01)
    assert model.tau(found_high) == pytest.approx(1 / (2 * math.pi * high), rel=0.01)


def test_corners_of_dc_coupled_stage_and_missing_pole():
    freq = np.logspace(4, 10.6, 400)
    response = np.abs(1 / (1 + 1j * freq / 4e9))
    low, high = model.corners(freq, response, "stage", 1e8)
    assert low is None and high == pytest.approx(4e9, rel=0.01)
    with pytest.raises(FitError, match="never reaches"):
        model.corners(freq, np.ones_like(freq), "flat stage", 1e8)
    with pytest.raises(FitError, match="outside the sweep"):
        model.corners(freq, response, "stage", 1e3)


def test_coupling_recovers_gate_high_pass():
    freq = np.logspace(5, 8, 61)
    s = 2j * math.pi * freq
    response = 0.91 * s * 55e-9 / (1 + s * 55e-9)
    tau, gain, error = model.coupling(freq, response, "gate")
    assert tau == pytest.approx(55e-9, rel=1e-9)
    assert gain == pytest.approx(0.91, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(FitError, match="not positive"):
        model.coupling(freq, 0.91 / (1 + s * 55e-9), "gate")


def test_boost_recovers_rise_and_time_constant():
    freq = np.logspace(5, 8, 61)
    s = 2j * math.pi * freq
    response = -1.19 * (1 + 0.87 / (1 + s * 44e-9))
    gain, rise, tau, error = model.boost(freq, response, "stage")
    assert (gain, rise, tau) == pytest.approx((-1.19, 0.87, 44e-9), rel=1e-9)
    assert error < 1e-9
    # a rise of a millionth, as a stage with an uncoupled load would show, is read as it is
    gain, rise, tau, error = model.boost(freq, -1.19 * (1 + 1e-6 / (1 + s * 1e-8)), "nearly flat")
    assert rise == pytest.approx(1e-6, abs=1e-9) and error < 1e-9


def test_boost_rejects_gain_of_the_other_sign():
    freq = np.logspace(5, 8, 61)
    s = 2j * math.pi * freq
    with pytest.raises(FitError, match="other sign"):
        model.boost(freq, -1.19 * (1 - 1.5 / (1 + s * 44e-9)), "stage")


@pytest.mark.parametrize("zero", [15e-12, 0.0, -5e-12])
def test_second_order_recovers_zero_and_poles(zero):
    freq = np.logspace(8, 10.3, 120)
    s = 2j * math.pi * freq
    total, product = 30e-12, 2.4e-22
    response = -0.7 * (1 + zero * s) / (1 + total * s + product * s * s)
    gain, found_zero, found_total, found_product, error = model.second_order(freq, response, "stage")
    assert gain == pytest.approx(-0.7, rel=1e-6)
    assert found_zero == pytest.approx(zero, abs=1e-16)
    assert found_total == pytest.approx(total, rel=1e-6)
    assert found_product == pytest.approx(product, rel=1e-6)
    assert error < 1e-6


def test_second_order_falls_back_to_one_pole():
    # a second zero above the pole pushes the two-pole fit into the right half-plane
    freq = np.logspace(8, 10.2, 120)
    s = 2j * math.pi * freq
    response = -1.2 * (1 + 8e-12 * s) * (1 + 3e-12 * s) / (1 + 36e-12 * s)
    gain, zero, total, product, error = model.second_order(freq, response, "stage")
    assert product == 0
    assert gain == pytest.approx(-1.2, rel=0.01)
    assert total == pytest.approx(38.5e-12, rel=0.05)
    assert zero == pytest.approx(12.4e-12, rel=0.05)
    assert error < 0.06


def test_second_order_rejects_unstable_fit():
    freq = np.logspace(8, 10.3, 120)
    s = 2j * math.pi * freq
    with pytest.raises(FitError, match="not stable"):
        model.second_order(freq, 1 / (1 - 20e-12 * s), "stage")


def test_low_pass_step_response():
    time = np.concatenate(([0.0, 1e-9], np.linspace(1e-9 + 1e-15, 100e-9, 2000)))
    step = np.where(time > 1e-9, 1.0, 0.0)
    out = model.low_pass(time, step, 20e-9)
    later = time > 2e-9
    expected = 1 - np.exp(-(time[later] - 1e-9) / 20e-9)
    assert np.max(np.abs(out[later] - expected)) < 1e-4
    with pytest.raises(FitError, match="positive"):
        model.low_pass(time, step, -1.0)


def test_staircase_is_palindrome_of_every_level():
    order = model.staircase(9)
    assert order == order[::-1]
    assert sorted(order) == sorted(list(range(9)) * 2)
    deviations = np.array(order[:9]) - 4
    assert np.max(np.abs(np.cumsum(deviations))) <= 4


def test_hold_points_read_a_known_staircase():
    order = model.staircase(5)
    hold, start = 1e-9, 1e-9
    time, level = [0.0], [2]
    for index, value in enumerate(order):
        edge = start + index * hold
        time += [edge, edge + 1e-12, edge + hold / 2]
        level += [level[-1], value, value]
    time, level = np.array(time + [start + len(order) * hold]), np.array(level + [order[-1]])
    x, y = model.hold_points(time, 0.1 * (level - 2), 0.6 - 0.12 * (level - 2), start, hold, order)
    assert np.allclose(x, 0.1 * (np.arange(5) - 2), atol=1e-6)
    assert np.allclose(y, 0.6 - 0.12 * (np.arange(5) - 2), atol=1e-6)
    with pytest.raises(FitError, match="hold record"):
        model.hold_points(time[:100], x[:1].repeat(100), x[:1].repeat(100), start, hold, order)


def test_pga_surface_recovers_coefficients():
    rng = np.random.default_rng(3)
    truth = rng.normal(size=(6, 3)) * 1e-3
    x, y = np.meshgrid(np.linspace(-0.3, 0.3, 31), np.linspace(-0.25, 0.25, 11))
    current = sum(truth[i][j] * x ** i * y ** j for i in range(6) for j in range(3))
    found, error = model.pga_surface(x, y, current)
    assert np.allclose(found, truth, atol=1e-9) and error < 1e-12
    with pytest.raises(FitError, match="points"):
        model.pga_surface(x[:1, :5], y[:1, :5], current[:1, :5])


def test_read_record_rejects_missing_garbled_and_short(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" v-sweep i(vin) v-sweep v(n1)\n 0.5 1e-3 0.5 0.7\n 0.6 2e-3 0.6 0.65\n")
    axis, values = model.read_record(good, 2)
    assert list(axis) == [0.5, 0.6] and values.shape == (2, 2)
    with pytest.raises(FitError, match="1 were expected"):
        model.read_record(good, 1)
    with pytest.raises(FitError, match="not found"):
        model.read_record(tmp_path / "missing.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.5 1e-3 0.5 0.7\n 0.6 2e-3 0.6 oops\n")
    with pytest.raises(FitError, match="non-numeric"):
        model.read_record(garbled, 2)


def test_model_card_lines():
    card = model.model_card("sawlm_fitted", {"b_param": 2.5, "a_param": -1e-12})
    lines = card.splitlines()
    assert lines[0] == ".model sawlm_fitted sawlm_model"
    assert lines[1] == "+ a_param=-1e-12 b_param=2.5"


def test_run_command_turns_fit_errors_into_status_one(capsys):
    from sawlm.bench import run_command

    def failing():
        raise FitError("PGA bit 3 turns on 0 units")

    assert run_command(failing, "model bench") == 1
    assert "model bench failed: PGA bit 3 turns on 0 units" in capsys.readouterr().err
    assert run_command(lambda: 0, "model bench") == 0
    with pytest.raises(ZeroDivisionError):
        run_command(lambda: 1 / 0, "model bench")


@pytest.mark.parametrize("code", range(8))
def test_grid_weights_interpolate_the_codes(code):
    from sawlm.blocks import grid_weights
    weights = grid_weights(code)
    assert sum(weights) == pytest.approx(1)
    assert sum(weight * node for weight, node in zip(weights, (0, 4, 7))) == pytest.approx(code)
    if code in (0, 4, 7):
        assert weights[(0, 4, 7).index(code)] == pytest.approx(1)


def test_level_map_round_trip(tmp_path):
    from sawlm.bench import write_level_map
    from sawlm.eye import rlm
    from sawlm.plot import read_levels
    levels = {(4, 3): (1.5, 2.4, 3.3, 4.2), (0, 7): (1.4, 2.5, 3.2, 4.4)}
    path = tmp_path / "levels.csv"
    write_level_map(path, levels)
    found = read_levels(path)
    assert found
    text = path.read_text().splitlines()
    assert text[0] == "alpha,beta,level0,level1,level2,level3,es1,es2,static_rlm"
    assert text[1].startswith("0,7,1.4,2.5,3.2,4.4,")
    assert float(text[2].split(",")[-1]) == pytest.approx(rlm(levels[4, 3]), abs=1e-5)


def test_code_pins_most_significant_first():
    from sawlm.bench import code_lines, code_pins
    pins = dict(code_pins(5, 2, 7, 9))
    assert [pins[f"term{index}"] for index in (2, 1, 0)] == [1, 0, 1]
    assert [pins[f"pga{index}"] for index in (3, 2, 1, 0)] == [1, 0, 0, 1]
    assert "alter vpga3 dc = $&vsupply" in code_lines(0, 0, 0, 8)
    assert "alter vpga0 dc = 0" in code_lines(0, 0, 0, 8)
