import importlib.util
import math
import re
import statistics
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("sweeps", Path(__file__).resolve().parent.parent / "doc" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)

HEADER = "row,where,value,unit,netlist\n"
LEVELS = "-1,0,1"


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text("""
[[spec]]
name = "gain"
figure = "gain.cg_min_db"
min = 0
unit = "dB"

[[spec]]
name = "lo_if_isolation"
figure = "isolation.lo_if_db"
min = 40
unit = "dB"
samples = 16

[[spec]]
name = "supply_rejection"
figure = "ripple.psrr_db"
min = 30
unit = "dB"
samples = 16

[[spec]]
name = "test_prediction"
figure = "testmode.cg_error_db"
max = 1.5
unit = "dB"
""")
    (tmp_path / "main.toml").write_text(f"""include = "{tmp_path / 'limits.toml'}"

[[spec]]
name = "gain_fast_hot_low"
figure = "gain.cg_min_db"
min = 0
unit = "dB"

[[spec]]
name = "test_prediction_mismatch"
figure = "testmode.cg_error_db"
max = 1.5
unit = "dB"
samples = 16
""")
    return tmp_path / "main.toml"


def gain_folder(root, gains, tails=None, extra=""):
    folder = root / "lo_power"
    lines = []
    for (corner, dbm), gain in gains.items():
        where = f"{corner} alo={sweeps.lo_volts(dbm):g}"
        lines.append(f"gain,{where},{gain},dB,schematic\n")
        run = folder / "spec" / "gain" / where.replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True)
        tail = (tails or {}).get((corner, dbm), 1.9)
        (run / "run.log").write_text(f"it_run              =  1.5e-04 from=  1.0e-07 to=  3.5e-07\nit_run_ma = {tail:.10e}\n")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(lines) + extra)
    return folder


def run_lo_power(config, folder, *options):
    return sweeps.main(["--config", str(config), *options, "lo_power", str(folder), "--corners", "tt,ss_hot", f"--dbm={LEVELS}"])


def sweep_gains():
    # tt rises with LO power and ss_hot falls, so the worst sits at opposite ends
    return {("tt", -1): 5.0, ("tt", 0): 6.0, ("tt", 1): 7.0, ("ss_hot", -1): 7.5, ("ss_hot", 0): 6.5, ("ss_hot", 1): 4.5}


def test_lo_volts():
    assert sweeps.lo_volts(0) == 0.447
    assert sweeps.lo_volts(-3) == pytest.approx(0.3165)
    assert sweeps.lo_volts(3) == pytest.approx(0.6314)
    for dbm in range(-3, 4):
        assert 20 * math.log10(sweeps.lo_volts(dbm) / sweeps.ZERO_DBM_V) == pytest.approx(dbm, abs=0.01)


def test_limits_follow_include(config):
    rows = sweeps.spec_rows(config)
    assert rows["gain"]["min"] == 0
    assert rows["test_prediction_mismatch"]["max"] == 1.5


def test_margin_sides():
    low, high = {"name": "low", "min": 40}, {"name": "high", "max": 1.5}
    assert sweeps.margin(low, 45) == 5 and sweeps.margin(low, 35) == -5
    assert sweeps.margin(high, 1.0) == 0.5 and sweeps.margin(high, 2.0) == -0.5
    with pytest.raises(sweeps.SweepError):
        sweeps.margin({"name": "bare"}, 1.0)


def test_lo_power_known_answer(tmp_path, config):
    folder = gain_folder(tmp_path, sweep_gains(), tails={("tt", 0): 1.9045, ("ss_hot", 1): 1.694})
    plot = tmp_path / "gain.png"
    assert run_lo_power(config, folder, "--plot", str(plot)) == 0

    text = (folder / "summary.txt").read_text()
    assert re.search(r"(?m)^tt\s+0\s+0\.447\s+6\.000\s+1\.905$", text)
    assert re.search(r"(?m)^ss_hot\s+\+1\s+0\.5015\s+4\.500\s+1\.694$", text)
    assert re.search(r"(?m)^tt\s+5\.000 dB at -1 dBm$", text)
    assert re.search(r"(?m)^ss_hot\s+4\.500 dB at \+1 dBm$", text)
    assert "Points that miss their row: none" in text
    assert "MISS" not in text
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_lo_power_miss_is_written(tmp_path, config):
    gains = sweep_gains() | {("ss_hot", -1): -0.25}
    folder = gain_folder(tmp_path, gains, extra="gain_fast_hot_low,tt alo=0.447 temp=85 vdd=1.62,-0.5,dB,schematic\n")
    assert run_lo_power(config, folder) == 1

    text = (folder / "summary.txt").read_text()
    assert re.search(r"(?m)^ss_hot\s+-1\s+0\.3984\s+-0\.250\s+1\.900  MISS$", text)
    assert re.search(r"(?m)^ss_hot\s+-0\.250 dB at -1 dBm$", text)
    assert "ss_hot at -1 dBm (-0.250 dB)" in text
    assert "gain_fast_hot_low at tt alo=0.447 temp=85 vdd=1.62" in text


def test_sim_status_fails_a_clean_summary(tmp_path, config):
    folder = gain_folder(tmp_path, sweep_gains())
    assert run_lo_power(config, folder, "--sim-status", "1") == 1
    assert "signoff sim exited with status 1" in (folder / "summary.txt").read_text()


def test_lo_power_missing_point(tmp_path, config):
    gains = sweep_gains()
    del gains["tt", 1]
    folder = gain_folder(tmp_path, gains)
    plot = tmp_path / "gain.png"
    assert run_lo_power(config, folder, "--plot", str(plot)) == 2
    assert "tt at +1 dBm" in (folder / "summary.txt").read_text()
    assert not plot.exists()


@pytest.mark.parametrize("values", [
    None,
    "",
    HEADER,
    "row,where,value\ngain,tt alo=0.447,6.0\n",
    HEADER + "gain,tt alo=0.447,six,dB,schematic\n",
    HEADER + "gain,tt alo=0.447,nan,dB,schematic\n",
    HEADER + "gain,tt alo=0.447,6.0,dB\n",
    HEADER + "gain,tt alo=0.447 ???,6.0,dB,schematic\n",
])
def test_lo_power_unreadable_values(tmp_path, config, values):
    folder = gain_folder(tmp_path, sweep_gains())
    csv = folder / "spec" / "values.csv"
    if values is None:
        csv.unlink()
    else:
        csv.write_text(values)
    assert run_lo_power(config, folder) == 2
    assert not (folder / "summary.txt").exists()


@pytest.mark.parametrize("extra", [
    "gain,tt alo=0.447,6.1,dB,schematic\n",
    "gain,tt alo=0.2,6.1,dB,schematic\n",
    "gain,ff_cold alo=0.447,6.1,dB,schematic\n",
    "gain,tt alo=0.447 temp=85,6.1,dB,schematic\n",
    "unknown_row,tt,1.0,dB,schematic\n",
])
def test_lo_power_stray_point(tmp_path, config, extra):
    folder = gain_folder(tmp_path, sweep_gains(), extra=extra)
    assert run_lo_power(config, folder) == 2


def test_lo_power_needs_tail_current(tmp_path, config):
    folder = gain_folder(tmp_path, sweep_gains())
    (folder / "spec" / "gain" / "tt_alo_0.447" / "run.log").write_text("it_run_ma = \n")
    assert run_lo_power(config, folder) == 2
    (folder / "spec" / "gain" / "tt_alo_0.447" / "run.log").unlink()
    assert run_lo_power(config, folder) == 2


def mismatch_folder(root, table, extra=""):
    folder = root / "mismatch"
    (folder / "spec").mkdir(parents=True)
    lines = [f"{row},tt sample {sample},{value},dB,schematic\n" for row, values in table.items() for sample, value in enumerate(values, 1)]
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(lines) + extra)
    return folder


def run_mismatch(config, folder, samples, *options):
    return sweeps.main(["--config", str(config), *options, "mismatch", str(folder), "--samples", str(samples)])


def mismatch_table():
    return {"lo_if_isolation": [50.0, 45.0, 60.0, 55.0], "supply_rejection": [62.0, 70.0, 66.0, 64.0],
            "test_prediction_mismatch": [0.3, 0.1, 0.05, 0.2]}


def summary_line(text, row):
    return re.search(rf"(?m)^{row}\s+\S+\s+at (?:least|most) \S+ dB\s+(.*)$", text)[1].split()


def test_mismatch_known_answer(tmp_path, config):
    folder = mismatch_folder(tmp_path, mismatch_table(), extra="test_prediction,tt,0.04,dB,schematic\n")
    plot = tmp_path / "mismatch.png"
    assert run_mismatch(config, folder, 4, "--plot", str(plot)) == 0

    text = (folder / "summary.txt").read_text()
    assert summary_line(text, "lo_if_isolation") == ["4", "45.000", "52.500", f"{statistics.stdev([50, 45, 60, 55]):.3f}", "0"]
    assert summary_line(text, "supply_rejection")[:3] == ["4", "62.000", "65.500"]
    assert summary_line(text, "test_prediction_mismatch")[:3] == ["4", "0.300", "0.163"]
    assert re.search(r"(?m)^test_prediction\s+tt\s+0\.040 dB$", text)
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_mismatch_worst_either_order(tmp_path, config):
    table = {name: values[::-1] for name, values in mismatch_table().items()}
    folder = mismatch_folder(tmp_path, table)
    assert run_mismatch(config, folder, 4) == 0
    text = (folder / "summary.txt").read_text()
    assert summary_line(text, "lo_if_isolation")[1] == "45.000"
    assert summary_line(text, "test_prediction_mismatch")[1] == "0.300"


def test_mismatch_counts_beyond_limit(tmp_path, config):
    table = mismatch_table() | {"supply_rejection": [29.0, 35.0, 28.5, 40.0], "test_prediction_mismatch": [0.2, 1.6, 0.1, 0.3]}
    folder = mismatch_folder(tmp_path, table)
    assert run_mismatch(config, folder, 4) == 1
    text = (folder / "summary.txt").read_text()
    assert summary_line(text, "supply_rejection")[1] == "28.500" and summary_line(text, "supply_rejection")[-1] == "2"
    assert summary_line(text, "test_prediction_mismatch")[1] == "1.600" and summary_line(text, "test_prediction_mismatch")[-1] == "1"
    assert "supply_rejection sample 1 (29.000 dB)" in text and "test_prediction_mismatch sample 2 (1.600 dB)" in text


def test_mismatch_missing_sample(tmp_path, config):
    table = mismatch_table()
    folder = mismatch_folder(tmp_path, table)
    assert run_mismatch(config, folder, 5) == 2
    assert "lo_if_isolation sample 5" in (folder / "summary.txt").read_text()


@pytest.mark.parametrize("extra", [
    "lo_if_isolation,tt sample 9,50.0,dB,schematic\n",
    "lo_if_isolation,tt sample 2,50.0,dB,schematic\n",
    "lo_if_isolation,ss_hot sample 1,50.0,dB,schematic\n",
    "lo_if_isolation,tt,50.0,dB,schematic\n",
])
def test_mismatch_stray_sample(tmp_path, config, extra):
    folder = mismatch_folder(tmp_path, mismatch_table(), extra=extra)
    assert run_mismatch(config, folder, 4) == 2


def test_mismatch_missing_file(tmp_path, config):
    assert run_mismatch(config, tmp_path / "nothing", 4) == 2
