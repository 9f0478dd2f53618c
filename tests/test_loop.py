"""Known-answer tests of the loop-gain measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "loop.py"
sys.path.insert(0, str(ROOT / "design"))

import loop  # noqa: E402


def probe_runs(frequency, gain, driver, load):
    # Solve the probed loop of V(y) = -H V(x) - Zd ip, V(x) = Zl (ip + injected) for both runs
    runs = {}
    for run, (volts, amps) in (("v", (1.0, 0.0)), ("i", (0.0, 1.0))):
        # V(x) = V(y) + volts and V(x) = Zl (ip + amps)
        ip = (-(1 + gain) * load * amps + volts) / ((1 + gain) * load + driver)
        vx = load * (ip + amps)
        runs[f"vx_{run}"], runs[f"vy_{run}"], runs[f"ip_{run}"] = vx, vx - volts, ip
    return runs


def two_pole(frequency, dc=1000.0, first=1e5, second=50e6):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write_runs(path, frequency, runs, prefix="ac1."):
    names = ["frequency"] + [f"{prefix}{name}" for name in loop.COLUMNS for _ in range(2)]
    lines = [" ".join(names)]
    for i, freq in enumerate(frequency):
        row = [freq]
        for name in loop.COLUMNS:
            row += [runs[name][i].real, runs[name][i].imag]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


FREQ = np.logspace(3, 10, 701)


DENSE = np.logspace(3, 10, 2_000_001)


def expected(second=50e6):
    # Crossing and margin of the analytic loop on a fine grid
    loop_gain = two_pole(DENSE, second=second)
    index = np.argmax(np.abs(loop_gain) < 1)
    return DENSE[index], 180 + np.degrees(np.angle(loop_gain[index]))


def test_return_ratio_of_a_loaded_driver():
    gain = two_pole(FREQ)
    driver = 2e3 + 0 * FREQ
    load = 1 / (1 / 5e3 + 2j * np.pi * FREQ * 1e-12)
    runs = probe_runs(FREQ, gain, driver, load)
    result = loop.return_ratio(*(runs[name] for name in loop.COLUMNS))
    assert np.allclose(result, gain * load / (load + driver), rtol=1e-9)


def test_margin_of_a_two_pole_loop():
    gain = two_pole(FREQ)
    runs = probe_runs(FREQ, gain, 0 * FREQ + 1.0, 0 * FREQ + 1e9)
    crossing, pm = loop.margin(FREQ, loop.return_ratio(*(runs[name] for name in loop.COLUMNS)))
    # unity gain near 1000 x 100 kHz, second pole at 50 MHz
    want_crossing, want_pm = expected()
    assert crossing == pytest.approx(want_crossing, rel=0.005)
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert 30 < pm < 45


def test_swapped_probe_runs_do_not_give_the_same_margin():
    gain = two_pole(FREQ)
    runs = probe_runs(FREQ, gain, 0 * FREQ + 3e3, 1 / (2j * np.pi * FREQ * 1e-12))
    right = loop.return_ratio(*(runs[name] for name in loop.COLUMNS))
    swapped = loop.return_ratio(runs["vx_i"], runs["vy_i"], runs["ip_i"],
                                runs["vx_v"], runs["vy_v"], runs["ip_v"])
    assert not np.allclose(right, swapped)


@pytest.mark.parametrize("second, order", [(20e6, "low first"), (200e6, "high first")])
def test_margin_follows_the_second_pole(second, order):
    gain = two_pole(FREQ, second=second)
    runs = probe_runs(FREQ, gain, 0 * FREQ + 1.0, 0 * FREQ + 1e9)
    _, pm = loop.margin(FREQ, loop.return_ratio(*(runs[name] for name in loop.COLUMNS)))
    assert pm == pytest.approx(expected(second)[1], abs=0.3)


def test_loop_below_one_from_the_start_fails():
    with pytest.raises(loop.LoopError, match="below one"):
        loop.margin(FREQ, 0.5 + 0 * FREQ)


def test_loop_that_never_crosses_fails():
    with pytest.raises(loop.LoopError, match="stays above one"):
        loop.margin(FREQ, 10 + 0 * FREQ)


def test_command_line(tmp_path):
    gain = two_pole(FREQ)
    runs = probe_runs(FREQ, gain, 0 * FREQ + 1.0, 0 * FREQ + 1e9)
    write_runs(tmp_path / "a.txt", FREQ, runs)
    write_runs(tmp_path / "b.txt", FREQ, probe_runs(FREQ, two_pole(FREQ, second=100e6),
                                                    0 * FREQ + 1.0, 0 * FREQ + 1e9), prefix="")
    print("running loop.py on two synthetic loops")
    result = subprocess.run([sys.executable, str(SCRIPT), "pm=a.txt", "wide=b.txt",
                             "--shift", "pm=wide"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(found["pm_deg"]) == pytest.approx(expected()[1], abs=0.3)
    assert float(found["pm_low_db"]) == pytest.approx(60.0, abs=0.01)
    shift = float(found["wide_deg"]) - float(found["pm_deg"])
    assert float(found["pm_shift_deg"]) == pytest.approx(shift, abs=1e-3)
    assert shift > 5


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("frequency vx_v vx_v\n1 2 3\n2 3 4\n", "real and an imaginary"),
    ("freq a b\n1 2 3\n2 3 4\n", "not 'frequency'"),
    ("frequency " + " ".join(n for n in loop.COLUMNS for _ in range(2)) + "\n"
     + "1 " + "x " * 12 + "\n" + "2 " + "1 " * 12 + "\n", "does not parse"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_ac(path)


def test_missing_file_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "pm=none.txt"], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert " = " not in result.stdout
