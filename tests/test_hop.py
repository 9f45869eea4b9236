import math

import numpy
import pytest

from madix import hop, post
from madix.errors import MeasurementError
from rawfiles import write_raw

HOP_S = hop.HOP_S
START = HOP_S + hop.WINDOW_START_S
STOP = HOP_S + hop.WINDOW_STOP_S
END_S = 165e-9


def grid(step=5e-12, stop=END_S):
    return numpy.arange(0, round(stop / step) + 1) * step


def steady_if(time, amplitude, phase=0.4):
    return amplitude * numpy.cos(2 * math.pi * hop.IF_HZ * time + phase)


def decay(time, height, tau=3e-9):
    """An error that starts at the hop with the given height and decays with tau."""
    after = time >= HOP_S
    error = numpy.zeros_like(time)
    error[after] = height * numpy.exp(-(time[after] - HOP_S) / tau)
    return error


def pulse(time, at, height, width=50e-12):
    return height * numpy.clip(1 - numpy.abs(time - at) / width, 0, None)


def write_if(path, time, differential):
    write_raw(path, time, {"v(ifp)": 0.9 + differential / 2, "v(ifn)": 0.9 - differential / 2})


def run_folder(folder, amplitudes, heights):
    """The four runs of the bench, each hop run its steady reference plus a decaying error."""
    time = grid()
    for (first, final), height in zip(hop.HOPS, heights):
        steady = steady_if(time, amplitudes[final])
        write_if(folder / hop.steady_file(final), time, steady)
        write_if(folder / hop.hop_file(first, final), time, steady + decay(time, height))
    return folder


def expected_db(height, amplitude, tau=3e-9):
    return 20 * math.log10(height * math.exp(-hop.WINDOW_START_S / tau) / amplitude)


# known answers

def test_identical_waveforms_fail_without_log_of_zero():
    time = grid()
    steady = steady_if(time, 10e-3)
    with pytest.raises(MeasurementError, match="no hop"):
        hop.settling_error_db(time, steady, time, steady, 10e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_decaying_error(sign):
    time = grid()
    steady = steady_if(time, 10e-3)

    # the hop run gets extra points between the 5 ps steps, as ngspice adds at breakpoints
    extra = HOP_S + 7.5e-9 + numpy.arange(200) * 1e-12
    hop_time = numpy.sort(numpy.concatenate([time, extra]))
    hopped = steady_if(hop_time, 10e-3) + sign * decay(hop_time, 50e-3)

    error = hop.settling_error_db(hop_time, hopped, time, steady, 10e-3)
    assert error == pytest.approx(expected_db(50e-3, 10e-3), abs=0.01)
    assert error == pytest.approx(-13.44, abs=0.01)


def test_double_error_reads_6_db_higher():
    time = grid()
    steady = steady_if(time, 10e-3)
    single = hop.settling_error_db(time, steady + decay(time, 20e-3), time, steady, 10e-3)
    double = hop.settling_error_db(time, steady + decay(time, 40e-3), time, steady, 10e-3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("at, counted", [
    (HOP_S + 5e-9, False),
    (START - 100e-12, False),
    (START + 500e-12, True),
    (STOP - 500e-12, True),
    (STOP + 100e-12, False),
])
def test_window_edges(at, counted):
    time = grid()
    steady = steady_if(time, 10e-3)

    # a small floor everywhere, so that an uncounted pulse leaves a finite figure
    hopped = steady + 1e-8 + pulse(time, at, 5e-3)
    error = hop.settling_error_db(time, hopped, time, steady, 10e-3)
    if counted:
        assert error == pytest.approx(20 * math.log10(0.5), abs=0.01)
    else:
        assert error == pytest.approx(20 * math.log10(1e-6), abs=0.01)


def test_steady_amplitude_is_the_if_peak():
    time = grid()

    # lo feedthrough on channel 3 must not leak into the if phasor
    output = steady_if(time, 7e-3) + 3e-3 * numpy.sin(2 * math.pi * 4.488e9 * time)
    assert hop.if_amplitude(time, output) == pytest.approx(7e-3, rel=1e-3)


@pytest.mark.parametrize("feedthrough", [0.0, 3e-3])
def test_steady_run_without_if_tone_fails(feedthrough):
    time = grid()
    output = feedthrough * numpy.sin(2 * math.pi * 4.488e9 * time)
    with pytest.raises(MeasurementError, match="no .* tone"):
        hop.if_amplitude(time, output)


def test_run_that_ends_before_the_window_closes_fails():
    time = grid()
    steady = steady_if(time, 10e-3)
    short = time[time < STOP - 1e-9]
    with pytest.raises(MeasurementError, match="outside the run"):
        hop.settling_error_db(short, steady[:short.size] + 1e-3, time, steady, 10e-3)


# the worse hop

@pytest.mark.parametrize("heights", [(50e-3, 10e-3), (10e-3, 50e-3)])
def test_worse_hop_in_both_orders(tmp_path, heights):
    amplitudes = {1: 8e-3, 3: 6e-3}
    figures = hop.settling_figures(run_folder(tmp_path, amplitudes, heights))
    error_13 = expected_db(heights[0], amplitudes[3])
    error_31 = expected_db(heights[1], amplitudes[1])
    assert figures["error_13_db"] == pytest.approx(error_13, abs=0.01)
    assert figures["error_31_db"] == pytest.approx(error_31, abs=0.01)
    assert figures["error_db"] == pytest.approx(max(error_13, error_31), abs=0.01)
    assert figures["if_amp_ch1_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["if_amp_ch3_mv"] == pytest.approx(6.0, rel=1e-3)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, {1: 8e-3, 3: 6e-3}, (50e-3, 10e-3))
    (tmp_path / "run.log").write_text("".join(f"Total analysis time (seconds) = {seconds}\n" for seconds in (20, 21, 22, 23.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["hop"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_db"]) == pytest.approx(expected_db(50e-3, 6e-3), abs=0.01)
    assert float(printed["cpu_total_s"]) == pytest.approx(86.5)
    assert float(printed["cpu_s"]) == pytest.approx(23.5)


# damaged output

@pytest.mark.parametrize("name", [hop.hop_file(1, 3), hop.hop_file(3, 1), hop.steady_file(1), hop.steady_file(3)])
def test_missing_run_fails(tmp_path, name):
    run_folder(tmp_path, {1: 8e-3, 3: 6e-3}, (50e-3, 10e-3))
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        hop.settling_figures(tmp_path)


def test_missing_vector_fails(tmp_path):
    run_folder(tmp_path, {1: 8e-3, 3: 6e-3}, (50e-3, 10e-3))
    time = grid()
    write_raw(tmp_path / hop.steady_file(3), time, {"v(ifp)": steady_if(time, 6e-3)})
    with pytest.raises(MeasurementError, match="no vector v\\(ifn\\)"):
        hop.settling_figures(tmp_path)


def test_garbled_raw_fails(tmp_path):
    run_folder(tmp_path, {1: 8e-3, 3: 6e-3}, (50e-3, 10e-3))
    path = tmp_path / hop.hop_file(3, 1)
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(MeasurementError, match="cut short"):
        hop.settling_figures(tmp_path)


def test_time_running_backwards_fails(tmp_path):
    time = grid()
    time[1000], time[1001] = time[1001], time[1000]
    write_if(tmp_path / "backwards.raw", time, steady_if(time, 6e-3))
    with pytest.raises(MeasurementError, match="rising"):
        hop.if_output(tmp_path / "backwards.raw")
