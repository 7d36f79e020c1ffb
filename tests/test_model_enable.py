"""Enable of the compiled Verilog-A model"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import ngspice, tones
from model import bench

ROOT = Path(__file__).resolve().parent.parent

# the time constant set on the model, and the enable step, s
WAKE_TAU = 10e-9
STEP = 20e-9
EDGE = 0.1e-9
STOP = 110e-9

# The deck gives the model the reverse coupling of the fit at tt, because its defaults have none
# and the off-state gain would be minus infinity. Its wake_tau, enable step and stop time are the
# values above.
DECK = ROOT / "tests" / "cases" / "model_enable_step.sp"


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    """Compile the model, step enable on it and return the run folder."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model_enable")
    print("compiling model/corduo.va")
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "corduo.va"), "-o", str(folder / "corduo.osdi")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not (folder / "corduo.osdi").is_file():
        pytest.fail(f"openvaf failed:\n{compiled.stdout[-2000:]}\n{compiled.stderr[-2000:]}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'corduo.osdi'}\n")
    if not DECK.is_file():
        pytest.fail(f"missing deck {DECK}")
    shutil.copy(DECK, folder / "step.sp")
    print("stepping enable on the compiled model")
    result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "step.log").write_text(log)
    if result.returncode != 0 or not (folder / "step.txt").is_file():
        pytest.fail(f"ngspice failed on the step deck:\n{log[-2000:]}")
    return folder


def table(folder):
    time, vectors = ngspice.read_table(folder / "step.txt",
                                       ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)", "lag", "supply_current"])
    vectors["emf"] = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    vectors["output"] = vectors["v(out_p)"] - vectors["v(out_n)"]
    return time, vectors


def test_enable_low_operating_point_converges(stepped):
    print("enable low: the operating point converged, the lag at 0, only the reference drawn")
    ngspice.check_operating_point(stepped / "step.log")
    values = bench.check_powered_down(stepped / "off_op.txt", {"lag": bench.OFF_LAG})
    # the reference's 100 uA through its own resistor, and none of the 10 mA of the supply
    assert values["supply_current"] == pytest.approx(100e-6, rel=1e-3)


def test_lag_follows_the_first_order_form(stepped):
    print(f"the lag rises as 1 - exp(-t / {WAKE_TAU * 1e9:g} ns) from the step")
    time, vectors = table(stepped)
    before = time < STEP
    assert np.max(np.abs(vectors["lag"][before])) < 1e-9
    # the enable edge is 100 ps long, so the lag starts from its middle
    after = time > STEP + EDGE
    expected = 1 - np.exp(-(time[after] - STEP - EDGE / 2) / WAKE_TAU)
    assert np.max(np.abs(vectors["lag"][after] - expected)) < 5e-3
    # the supply current scales with the lag
    at = np.searchsorted(time, STEP + WAKE_TAU)
    assert vectors["supply_current"][at] == pytest.approx(100e-6 + 10e-3 * (1 - np.exp(-1)), rel=0.02)


def test_gain_is_low_before_the_step_and_rises_with_the_lag(stepped):
    time, vectors = table(stepped)
    emf, output = vectors["emf"], vectors["output"]
    frequencies = bench.TONES
    off = tones.tone_gains(time, emf, output, frequencies, STEP - 12e-9, STEP - 2e-9)[0][0]
    on = tones.tone_gains(time, emf, output, frequencies, STOP - 20e-9, STOP)[0][0]
    print(f"2.44 GHz gain {off:.1f} dB before the step, {on:.1f} dB settled")
    assert on > 15
    assert off < -10 and off < on - 40

    # one lag after the step the gain is near 1 - 1/e of its settled value, two near 1 - 1/e^2
    # The gain runs up to 1.5 dB ahead of the lag, because the input's real part grows with gm and
    # the match improves. A lag twice as long or half as long reads about 4 dB under or 1.3 dB over.
    for lags in (1, 2):
        end = STEP + lags * WAKE_TAU
        found = tones.tone_gains(time, emf, output, frequencies, end - 1e-9, end + 1e-9)[0][0]
        expected = on + 20 * np.log10(1 - np.exp(-lags))
        print(f"{lags} lag after the step: {found:.2f} dB against {expected:.2f} dB")
        assert expected - 0.3 < found < expected + 1.5

    # the bench's wake time: within 0.5 dB after about three lags, never one or six
    seconds, settled = bench.wake_seconds(time, emf, output, STEP, "enable step")
    print(f"wake time {seconds * 1e9:.2f} ns, {seconds / WAKE_TAU:.2f} lags")
    assert settled == pytest.approx(on, abs=0.05)
    assert 2.4 * WAKE_TAU < seconds < 3.4 * WAKE_TAU
