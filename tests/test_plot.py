import math

import numpy as np
import pytest

from sawlm.plot import PlotError, bandwidth_limit, plot_levels, read_levels, read_printed, read_response, response_figures

FREQUENCY = np.logspace(8, math.log10(30e9), 1001)


def write_response(path, frequency, gain):
    path.write_text("".join(f" {f:.10e}  {g:.10e} \n" for f, g in zip(frequency, gain)))
    return path


def second_order(frequency, pole, quality, gain=12.0):
    ratio = frequency / pole
    return gain / np.sqrt((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


# ac response

def test_single_pole_bandwidth(tmp_path):
    pole = 3e9
    gain = 12.0 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    found = response_figures(*read_response(write_response(tmp_path / "ac.dat", FREQUENCY, gain)))
    # 100 MHz is 1/30 of the pole, so the reference sits 0.0024 dB under the DC gain
    assert found["bw_ghz"] == pytest.approx(math.sqrt(2 * (1 + (0.1 / 3) ** 2) - 1) * 3, rel=1e-3)
    assert found["gain_ma_per_v"] == pytest.approx(12.0 / math.sqrt(1 + (0.1 / 3) ** 2), rel=1e-6)
    assert found["peaking_db"] == pytest.approx(0.0, abs=1e-9)


def test_peaked_response():
    quality = 1.0
    found = response_figures(FREQUENCY, second_order(FREQUENCY, 5e9, quality))
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    assert found["peaking_db"] == pytest.approx(expected, abs=0.01)
    assert found["bw_ghz"] > 5.0


def test_response_that_never_falls():
    with pytest.raises(PlotError, match="never falls"):
        response_figures(FREQUENCY, np.full(FREQUENCY.shape, 10.0))


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "empty"),
    (" 1e8 12.0 \n 2e8 abc \n", "non-numeric"),
    (" 1e8 12.0 \n 2e8 11.0", "truncated"),
    (" 1e8 12.0 1e8 1.0 \n 2e8 11.0 2e8 1.0 \n", "one vector"),
    (" 1e8 12.0 \n 2e8 -1.0 \n", "positive"),
])
def test_bad_response_file(tmp_path, text, message):
    path = tmp_path / "ac.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_response(path)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bw                  =  5.2e+09\nbw_ghz = 5.21046\npeaking_db = -3.7e-06\n")
    assert read_printed(log) == {"bw_ghz": 5.21046, "peaking_db": -3.7e-06}
    log.write_text("bw_ghz = nan(ind)\n")
    with pytest.raises(PlotError, match="not a number"):
        read_printed(log)
    with pytest.raises(PlotError, match="cannot read"):
        read_printed(tmp_path / "missing.log")


def test_bandwidth_limit_from_the_specification():
    assert bandwidth_limit() == 2.8


# static levels

def write_levels(path, pairs):
    lines = ["alpha,beta,level0,level1,level2,level3,es1,es2,static_rlm"]
    lines += [f"{alpha},{beta},{0.5 + alpha / 100},{1.2},{1.9},{2.6 - beta / 100},0,0,0" for alpha, beta in pairs]
    path.write_text("\n".join(lines) + "\n")
    return path


SWEEPS = [(code, 4) for code in range(8)] + [(4, code) for code in range(8) if code != 4]


def test_levels_read_and_plotted(tmp_path):
    path = write_levels(tmp_path / "levels.csv", SWEEPS)
    levels = read_levels(path)
    assert len(levels) == 15
    assert levels[7, 4] == pytest.approx((0.57, 1.2, 1.9, 2.56))
    plot_levels(path, tmp_path / "levels.png", tmp_path / "levels.md")
    assert (tmp_path / "levels.png").stat().st_size > 0
    assert len((tmp_path / "levels.md").read_text().splitlines()) == 2 + 15


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no rows"),
    ("alpha,beta,level0,level1,level2\n4,4,1,2,3\n", "missing"),
    ("alpha,beta,level0,level1,level2,level3\n4,4,1,2,x,4\n", "not a number"),
    ("alpha,beta,level0,level1,level2,level3\n4,4,1,2,3\n", "not a number"),
    ("alpha,beta,level0,level1,level2,level3\n8,4,1,2,3,4\n", "outside"),
    ("alpha,beta,level0,level1,level2,level3\n4,4,1,2,nan,4\n", "not finite"),
    ("alpha,beta,level0,level1,level2,level3\n4,4,1,2,3,4\n4,4,1,2,3,4\n", "twice"),
])
def test_bad_levels_file(tmp_path, text, message):
    path = tmp_path / "levels.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_levels(path)


def test_levels_sweep_with_a_pair_missing(tmp_path):
    path = write_levels(tmp_path / "levels.csv", SWEEPS[:-1])
    with pytest.raises(PlotError, match="beta sweep lacks"):
        plot_levels(path, tmp_path / "levels.png")
