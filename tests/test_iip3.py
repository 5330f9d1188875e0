# ---------------------------------------------------------------------------
# test_iip3.py   two-tone intercept of lna_top against compression
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nargen import benches
from nargen.models import inductor
from nargen.study import runner

CELL = runner.ROOT / "cells" / "lna_top.spice"
CORNER = ("tt", 27)
Z0 = benches.Z0_OHM

# single tone at the lower tone of the bench, on its own step
SINGLE_MHZ     = 5500
SINGLE_DBM     = (-40, -30, -25)
SINGLE_STEP_PS = 8
SETTLE_PS      = 2000
WINDOW_PS      = 2000

# agreement with the bench, well inside the 3 dB of a factor of 2 in power
TOLERANCE_DB   = 1.5
GAIN_DB        = 0.1


def emf(dbm):
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    """Available power of an amplitude behind 50 ohm."""
    return 10 * np.log10(amplitude ** 2 / (8 * Z0) / 1e-3)


def single_tone_deck(folder):
    """Calibration, then one transient for each amplitude, each written
    out as it stands."""
    stop = SETTLE_PS + WINDOW_PS
    lines = [
        f"* single-tone compression of lna_top at {SINGLE_MHZ} MHz",
        "",
        f".param id1_target = {benches.TARGET_MA:g}m",
        ".csparam cal_target = {id1_target}",
        "",
        benches.SUPPLIES,
        f"Vtone  tone   0      dc 0 sin(0 0 {SINGLE_MHZ}e6)",
        f"Rsrc   tone   rfin   {Z0}",
        f"Rload  rfout  0      {Z0}",
        "",
        benches.INSTANCE,
        "",
        ".control",
        "set num_threads=1",
        benches.calibration(),
        "",
        "option reltol=1e-5 trtol=1000",
    ]
    for level in SINGLE_DBM:
        lines += [
            f"alter @vtone[sin] = [ 0 {emf(level):.9e} {SINGLE_MHZ}e6 ]",
            f"tran {SINGLE_STEP_PS}p {stop}p {SETTLE_PS}p {SINGLE_STEP_PS}p",
            f"wrdata {folder / f'single{level}.dat'} v(rfout)",
        ]
    lines += [".endc", "", ".end", ""]
    path = folder / "single.sp"
    path.write_text("\n".join(lines))
    return path


def tone_gain(path, amplitude):
    """Complex RFOUT over the source amplitude at the tone, from the
    first whole window of samples."""
    time, value = np.loadtxt(path, unpack=True)
    count = round(WINDOW_PS / SINGLE_STEP_PS)
    time, value = time[:count], value[:count]
    steps = np.diff(time)
    assert len(time) == count
    assert np.ptp(steps) < 1e-3 * SINGLE_STEP_PS * 1e-12
    phase = np.exp(-2j * np.pi * SINGLE_MHZ * 1e6 * time)
    return 2 * np.mean(value * phase) / amplitude


def compression_intercept(gains):
    """IIP3 from G(E) = g0 + g1 E^2 + g2 E^4 over the source amplitudes,
    E_IIP3^2 being |g0 / g1|; the E^4 term takes up the fifth order."""
    amplitudes = np.array([emf(level) for level in SINGLE_DBM])
    g2, g1, g0 = np.polyfit(amplitudes ** 2, np.array(gains), 2)
    return dbm(np.sqrt(abs(g0 / g1))), g0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3")
    netlist = folder / "lna_top.spice"
    netlist.write_text(inductor.LIBRARY.read_text() + CELL.read_text())
    deck = single_tone_deck(folder)

    def two_tone():
        return runner.simulate(benches.FOLDER / "iip3.sp", netlist, *CORNER,
                               want=benches.FIGURES["iip3"])

    def compression():
        run = runner.simulate(deck, netlist, *CORNER, want=("code",))
        gains = [tone_gain(folder / f"single{level}.dat", emf(level))
                 for level in SINGLE_DBM]
        return run, gains

    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(two_tone)
        single = pool.submit(compression)
        return (bench.result(), *single.result())


def test_both_runs_trim_to_the_same_code(runs):
    bench, single, _ = runs
    assert bench.figures["code"] == single.figures["code"]


def test_intercept_matches_single_tone_compression(runs):
    bench, _, gains = runs
    expected, _ = compression_intercept(gains)
    print(f"iip3 fit {expected:.2f} dBm, bench "
          f"{bench.figures['iip3_dbm']:.2f} dBm")
    assert bench.figures["iip3_dbm"] == pytest.approx(expected,
                                                      abs=TOLERANCE_DB)


def test_tone_gain_matches_small_signal_gain(runs):
    bench, _, gains = runs
    _, g0 = compression_intercept(gains)
    # |V_out|^2 / (2 Z0) over E^2 / (8 Z0) is |2 g0|^2
    assert bench.figures["gain_db"] == pytest.approx(
        20 * np.log10(abs(2 * g0)), abs=GAIN_DB)
