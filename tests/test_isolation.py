import math
import shutil
import subprocess

import pytest

from madix import plan, post
from madix.errors import MeasurementError

VECTORS = ["v(lop)", "v(lon)", "v(srfp)", "v(srfn)", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)",
           "v(xdut.gate_p)", "v(xdut.gate_n)"]

# every pin is a chain of sines: a common part, then half the differential part on each side
DECK = """\
synthetic isolation record
.param flo={flo} frf={frf} fif={fif} fsource={fsource}
.param source={source} lorf={lo_rf} rf={rf} rfif={rf_if} loif={lo_if} offset={offset} cm2lo={cm_2lo} cmlo={cm_lo}

vlop lop 0 sin(0 0.44 {{flo}} 0 0 0)
vlon lon 0 sin(0 0.44 {{flo}} 0 0 180)
xdut gates

.subckt gates
vgp gate_p 0 sin(0.9 0.35 {{flo}} 0 0 10)
vgn gate_n 0 sin(0.9 0.35 {{flo}} 0 0 190)
rgp gate_p 0 1k
rgn gate_n 0 1k
.ends

vsrfp srfp 0 sin(0 {{source}} {{fsource}} 0 0 0)
vsrfn srfn 0 sin(0 {{source}} {{fsource}} 0 0 180)

vrfc rfc 0 sin(0.9 {{cm2lo}} {{2*flo}} 0 0 30)
vrfcl rfcl rfc sin(0 {{cmlo}} {{flo}} 0 0 70)
vrflp rflp rfcl sin(0 {{lorf/2}} {{flo}} 0 0 20)
vrfp rfp rflp sin(0 {{rf/2}} {{frf}} 0 0 60)
vrfln rfln rfcl sin(0 {{lorf/2}} {{flo}} 0 0 200)
vrfn rfn rfln sin(0 {{rf/2}} {{frf}} 0 0 240)

vifl ifl 0 sin({{1.2+offset/2}} {{loif/2}} {{flo}} 0 0 50)
vifr ifr ifl sin(0 {{rfif/2}} {{frf}} 0 0 110)
vifp ifp ifr sin(0 4m {{fif}} 0 0 0)
vinl inl 0 sin({{1.2-offset/2}} {{loif/2}} {{flo}} 0 0 230)
vinr inr inl sin(0 {{rfif/2}} {{frf}} 0 0 290)
vifn ifn inr sin(0 4m {{fif}} 0 0 180)

rlop lop 0 1k
rlon lon 0 1k
rsrfp srfp 0 1k
rsrfn srfn 0 1k
rrfp rfp 0 1k
rrfn rfn 0 1k
rifp ifp 0 1k
rifn ifn 0 1k

.control
set num_threads=1
set filetype=binary
tran 1p {stop} 0 1p
write isolation.raw {vectors}
.endc
.end
"""

# ngspice starts with shorter steps, so the record is off the 1 ps grid and interpolation
# loses up to 1e-4 of a 4 GHz amplitude
AMPLITUDE = 5e-4
DECIBEL = 2e-3

LEVELS = {"fsource": plan.ISOLATION_RF_HZ, "source": 4e-3, "lo_rf": 0.1, "rf": 8e-3, "rf_if": 4e-5, "lo_if": 1e-4,
          "offset": 2e-3, "cm_2lo": 0.0, "cm_lo": 0.0}


def record(folder, vectors=VECTORS, **levels):
    """Run the deck above in folder and return it; levels override LEVELS (peak volts, differential or common)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    flo = plan.LO_HZ[2]
    deck = DECK.format(flo=flo, frf=plan.ISOLATION_RF_HZ, fif=plan.ISOLATION_RF_HZ - flo,
                       stop=plan.ISOLATION_SETTLE_S + plan.ISOLATION_WINDOW_S, vectors=" ".join(vectors),
                       **{**LEVELS, **levels})
    (folder / "isolation.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "isolation.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def figures(folder, capsys):
    capsys.readouterr()
    post.isolation(folder)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return printed


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return record(tmp_path_factory.mktemp("nominal"))


def test_power_into_100_ohm():
    # 0.1 V peak into 100 ohm is 50 uW
    assert post.dbm(0.1, 100.0) == pytest.approx(10 * math.log10(0.05), abs=1e-9)
    assert post.dbm(0.2, 100.0) - post.dbm(0.1, 100.0) == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("lo_rf, isolation", [(0.1, 13.0103), (0.02, 26.9897)])
def test_lo_across_rf_pins(tmp_path, capsys, lo_rf, isolation):
    assert figures(record(tmp_path, lo_rf=lo_rf), capsys)["lo_rf_db"] == pytest.approx(isolation, abs=DECIBEL)


def test_common_mode_is_not_lo_leak(nominal, tmp_path, capsys):
    plain = figures(nominal, capsys)
    common = figures(record(tmp_path, cm_2lo=0.05, cm_lo=0.03), capsys)
    assert plain["rf_cm_2lo_v"] == pytest.approx(0.0, abs=1e-9)
    assert common["rf_cm_2lo_v"] == pytest.approx(0.05, rel=AMPLITUDE)
    assert common["lo_rf_db"] == pytest.approx(plain["lo_rf_db"], abs=DECIBEL)


@pytest.mark.parametrize("rf, rf_if", [(8e-3, 4e-5), (4e-5, 8e-3)])
def test_rf_to_if_ratio(tmp_path, capsys, rf, rf_if):
    printed = figures(record(tmp_path, rf=rf, rf_if=rf_if), capsys)
    assert printed["rf_if_db"] == pytest.approx(20 * math.log10(rf / rf_if), abs=DECIBEL)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_if_offset_with_sign(tmp_path, capsys, offset):
    assert figures(record(tmp_path, offset=offset), capsys)["if_offset_mv"] == pytest.approx(1e3 * offset, abs=1e-5)


def test_lo_to_if_figures_stay(nominal, capsys):
    printed = figures(nominal, capsys)
    assert printed["lo_pin_v"] == pytest.approx(0.88, rel=AMPLITUDE)
    assert printed["gate_amp_v"] == pytest.approx(0.35, rel=AMPLITUDE)
    assert printed["lo_if_db"] == pytest.approx(20 * math.log10(0.88 / 1e-4), abs=DECIBEL)


@pytest.mark.parametrize("level, message", [("lo_rf", "no lo across the rf pins"),
                                            ("rf", "no rf tone across the rf pins"),
                                            ("rf_if", "no rf tone at the if output")])
def test_missing_tone_fails(tmp_path, level, message):
    folder = record(tmp_path, **{level: 0.0})
    with pytest.raises(MeasurementError, match=message):
        post.isolation(folder)


@pytest.mark.parametrize("levels, message", [({"source": 0.0}, "no rf tone at the rf sources"),
                                             ({"fsource": plan.ISOLATION_RF_HZ + 20e6}, "no rf tone at the rf sources"),
                                             ({"fsource": plan.ISOLATION_RF_HZ + 10e6}, "more than a tone")])
def test_rf_sources_checked(tmp_path, levels, message):
    folder = record(tmp_path, **levels)
    with pytest.raises(MeasurementError, match=message):
        post.isolation(folder)


def test_missing_vector_fails(tmp_path):
    folder = record(tmp_path, vectors=[name for name in VECTORS if name != "v(rfn)"])
    with pytest.raises(MeasurementError, match=r"no vector v\(rfn\)"):
        post.isolation(folder)


def test_garbled_record_fails(nominal, tmp_path):
    (tmp_path / "isolation.raw").write_bytes((nominal / "isolation.raw").read_bytes()[:-8])
    with pytest.raises(MeasurementError, match="cut short"):
        post.isolation(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.isolation(tmp_path)
