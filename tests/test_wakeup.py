import math

import numpy
import pytest

from madix import plan, startup, wakeup
from madix.errors import MeasurementError
from madix.rawfile import read
from rawfiles import write_raw

LO_HZ = plan.LO_HZ[2]


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def mixer(time, gain_db, amplitude=2e-3):
    """Pins of a mixer with the five rf tones above the lo and the if tones at gain_db."""
    rf = numpy.zeros_like(time)
    intermediate = numpy.zeros_like(time)
    for tone in plan.IF_TONES_HZ:
        rf += amplitude * numpy.cos(2 * math.pi * (LO_HZ + tone) * time)
        intermediate += amplitude * 10 ** (gain_db / 20) * numpy.cos(2 * math.pi * tone * time)
    return {"v(ifp)": 0.6 + intermediate / 2, "v(ifn)": 0.6 - intermediate / 2, "v(rfp)": rf / 2, "v(rfn)": -rf / 2,
            "i(ven)": numpy.full_like(time, -12e-6)}


# windows and hand-over

def test_windows_stay_where_the_single_runs_had_them():
    found = wakeup.runs()
    assert found["wakeup"] == (0, pytest.approx(1.05e-6, abs=1e-18))
    assert found["awake"] == (1, pytest.approx(100e-9, abs=1e-18))


def test_handover_sits_the_lead_ahead_of_the_window(monkeypatch):
    monkeypatch.setattr(plan, "WAKEUP_LEAD_S", 3e-9)
    assert wakeup.handover(1.05e-6) == pytest.approx(1.047e-6, abs=1e-18)


@pytest.mark.parametrize("lead", [0.5e-9, 1.05e-6, -3e-9])
def test_handover_with_a_lead_that_does_not_fit_fails(monkeypatch, lead):
    monkeypatch.setattr(plan, "WAKEUP_LEAD_S", lead)
    with pytest.raises(MeasurementError):
        wakeup.handover(1.05e-6)


# hand-over state

def test_final_state_takes_every_node_at_the_last_point(tmp_path):
    time = numpy.array([0.0, 1e-9, 2e-9])
    write_raw(tmp_path / "state.raw", time, {"v(ifp)": numpy.array([0.5, 0.55, 0.6]),
                                             "v(xdut.xbias.pgate)": numpy.array([1.0, 1.1, 1.2]),
                                             "i(ven)": numpy.array([0.0, -1e-6, -2e-6]),
                                             "v(m.xdut.xbias.xm0.msky130_fd_pr__nfet_01v8#body)": numpy.zeros(3)})
    state = startup.final_state(tmp_path / "state.raw")
    assert state == {"ifp": 0.6, "xdut.xbias.pgate": 1.2}
    assert startup.initial_conditions(state) == ".ic v(ifp)=0.6\n.ic v(xdut.xbias.pgate)=1.2"


def test_final_state_with_an_unlabelled_net_fails(tmp_path):
    write_raw(tmp_path / "state.raw", numpy.array([0.0, 1e-9]), {"v(xdut.xbias.a_12_n34#)": numpy.zeros(2)})
    with pytest.raises(MeasurementError):
        startup.final_state(tmp_path / "state.raw")


def test_final_state_without_a_node_or_with_a_garbled_file_fails(tmp_path):
    write_raw(tmp_path / "state.raw", numpy.array([0.0, 1e-9]), {"i(ven)": numpy.zeros(2)})
    with pytest.raises(MeasurementError):
        startup.final_state(tmp_path / "state.raw")
    (tmp_path / "state.raw").write_bytes(b"Title: cut short\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError):
        startup.final_state(tmp_path / "state.raw")


# decks

def test_coarse_deck_runs_at_the_coarse_step_up_to_the_handover(monkeypatch):
    monkeypatch.setattr(plan, "WAKEUP_COARSE_STEP_S", 80e-12)
    text = wakeup.coarse_deck("* includes\n", "wakeup", 0, 1.047e-6)
    assert "tran 8e-11 1.047e-06 0 8e-11\n" in text
    assert "write wakeup_coarse.raw v(ifp) v(ifn) v(rfp) v(rfn) i(ven)\n" in text
    assert "let lin-tstart = 1.046e-06\nlet lin-tstop = 1.047e-06\n" in text
    assert "linearize\nwrite wakeup_state.raw all\n" in text
    assert ".param enlevel=0 tenable=4.9e-08\n" in text
    assert "tdlo=0 tdrf=0" in text
    assert "uic" not in text and ".ic" not in text
    assert "set num_threads=1\n" in text and "rusage time\n" in text


def test_fine_deck_carries_the_state_and_the_source_phase():
    text = wakeup.fine_deck("* includes\n", "wakeup", {"ifp": 0.6, "xdut.vgb": 0.71}, 1.047e-6, 1.3e-6, 1.05e-6)
    assert ".ic v(ifp)=0.6\n.ic v(xdut.vgb)=0.71\n" in text
    assert "tdlo=-1.047e-06 tdrf=-1.047e-06" in text
    assert "tran 20p 2.53e-07 0 20p uic\n" in text
    # en's corners 2 ns and 1 ns ahead of the window
    assert ".param enlevel=1 tenable=1e-09\n" in text
    assert "set num_threads=1\n" in text and "rusage time\n" in text


# joined records

def coarse_and_fine(folder, start, stop, gain_db=6.0):
    head = numpy.append(numpy.arange(0, start - 1e-13, 0.5e-9), start)
    write_raw(folder / "head.raw", head, {**mixer(head, gain_db), "v(xdut.vgb)": numpy.full_like(head, 0.7)})
    tail = numpy.concatenate(([1e-13], numpy.arange(10e-12, stop - start + 1e-15, 5e-12)))
    write_raw(folder / "tail.raw", tail, mixer(tail + start, gain_db))
    return folder / "head.raw", folder / "tail.raw"


def test_join_puts_the_fine_run_on_the_time_of_a_single_run(tmp_path):
    head, tail = coarse_and_fine(tmp_path, 20e-9, 40e-9)
    waves = wakeup.join(head, tail, 20e-9)
    time = waves["time"]
    assert numpy.all(numpy.diff(time) > 0)
    assert time[0] == 0 and time[-1] == pytest.approx(40e-9, abs=1e-21)
    # coarse points up to 19.5 ns, then the fine run from 20.0001 ns
    assert numpy.count_nonzero(time < 20e-9) == 40
    assert time[40] == pytest.approx(20.0001e-9, abs=1e-21)
    assert waves["i(ven)"][-1] == pytest.approx(-12e-6)


def test_join_of_runs_that_do_not_meet_fails(tmp_path):
    head, tail = coarse_and_fine(tmp_path, 20e-9, 40e-9)
    with pytest.raises(MeasurementError):
        wakeup.join(head, tail, 25e-9)


def test_join_without_a_vector_fails(tmp_path):
    head, tail = coarse_and_fine(tmp_path, 20e-9, 40e-9)
    time = numpy.arange(0, 20e-9, 10e-12)
    write_raw(tail, time, {name: values for name, values in mixer(time, 6.0).items() if name != "i(ven)"})
    with pytest.raises(MeasurementError):
        wakeup.join(head, tail, 20e-9)


def test_written_record_reads_back(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(ifp)": time * 2, "i(ven)": -time}
    wakeup.write_raw(tmp_path / "record.raw", waves)
    found = read(tmp_path / "record.raw")
    assert list(found) == ["time", "v(ifp)", "i(ven)"]
    for name, values in waves.items():
        assert numpy.array_equal(found[name], values)


@pytest.mark.parametrize("names", [["v(ifp)", "time"], ["time", "ifp"]])
def test_record_without_time_first_or_of_unknown_type_fails(tmp_path, names):
    with pytest.raises(MeasurementError):
        wakeup.write_raw(tmp_path / "record.raw", {name: numpy.zeros(3) for name in names})


# whole bench on stand-in runs

class StandIn:
    """Writes what ngspice would for each deck: the coarse run's saved vectors and its every node at the end, the
    fine run's saved vectors, and a log with the analysis time."""

    def __init__(self, gains, seconds, late=0.0):
        self.gains, self.seconds, self.late, self.decks = gains, seconds, late, []

    def __call__(self, folder, name, text):
        self.decks.append(name)
        label, part = name.rsplit("_", 1)
        stop = float(text.split("\ntran ")[1].split()[1])
        if part == "coarse":
            time = numpy.append(numpy.arange(0, stop - 1e-13, 80e-12), stop)
            write_raw(folder / f"{label}_coarse.raw", time, mixer(time, self.gains[label]))
            ends = numpy.array([stop - 1e-9, stop + self.late])
            write_raw(folder / f"{label}_state.raw", ends, {"v(ifp)": numpy.full(2, 0.6), "v(xdut.vgb)": numpy.full(2, 0.7)})
        else:
            start = -float(text.split("tdlo=")[1].split()[0])
            time = numpy.concatenate(([1e-13], numpy.arange(10e-12, stop + 1e-15, 5e-12)))
            write_raw(folder / f"{name}.raw", time, mixer(time + start, self.gains[label]))
        log = folder / f"{name}.log"
        log.write_text(f"Total analysis time (seconds) = {self.seconds[name]}\n")
        return log


def signoff_folder(monkeypatch, folder):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(folder))


SECONDS = {"wakeup_coarse": 40.0, "wakeup_fine": 60.0, "awake_coarse": 5.0, "awake_fine": 58.5}


@pytest.mark.parametrize("woken, settled", [(6.0, 6.3), (6.3, 6.0)])
def test_bench_figures_and_cpu_time(tmp_path, monkeypatch, capsys, woken, settled):
    stand_in = StandIn({"wakeup": woken, "awake": settled}, SECONDS)
    monkeypatch.setattr(wakeup, "simulate", stand_in)
    signoff_folder(monkeypatch, tmp_path)
    wakeup.main()
    found = figures(capsys.readouterr().out)
    assert stand_in.decks == ["wakeup_coarse", "wakeup_fine", "awake_coarse", "awake_fine"]
    assert found["cg_woken_db"] == pytest.approx(woken, abs=0.02)
    assert found["cg_settled_db"] == pytest.approx(settled, abs=0.02)
    assert found["cg_error_db"] == pytest.approx(0.3, abs=0.03)
    assert found["en_pulldown_ua"] == pytest.approx(12.0, abs=1e-3)
    assert found["cpu_s"] == pytest.approx(163.5)


def test_bench_with_a_log_that_holds_no_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wakeup, "simulate", StandIn({"wakeup": 6.0, "awake": 6.0}, {**SECONDS, "wakeup_fine": "none"}))
    signoff_folder(monkeypatch, tmp_path)
    with pytest.raises(MeasurementError):
        wakeup.main()


def test_bench_with_a_state_taken_after_the_handover_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wakeup, "simulate", StandIn({"wakeup": 6.0, "awake": 6.0}, SECONDS, late=0.5e-9))
    signoff_folder(monkeypatch, tmp_path)
    with pytest.raises(MeasurementError):
        wakeup.main()
