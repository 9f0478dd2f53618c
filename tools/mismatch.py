#!/usr/bin/env python3
"""Two f3db records with mismatch at typical, beside the error budget's prediction

signoff sim takes no single sample (--samples is 0, or 2 or more), so two draws are run.
"""

import argparse
import csv
import datetime
import subprocess
import sys
from pathlib import Path

from crossings import CONFIG, LIMITS, ROOT, strip_blocks

SEED = 1
ROWS = """
[[spec]]
name = "f3db_mismatch"
cell = "clkgen"
figure = "f3db.f3db_khz"
min = 485
max = 515
unit = "kHz"
samples = 2
corners = ["tt"]
reason = "two records with mismatch, beside the budget's prediction"

[[spec]]
name = "gain_mismatch"
cell = "clkgen"
figure = "f3db.gain_ref_db"
min = -0.1
max = 0.1
unit = "dB"
samples = 2
corners = ["tt"]
reason = "two records with mismatch, beside the budget's prediction"
"""


def mismatch_config():
    config = strip_blocks(CONFIG.read_text(), "fault")
    config = "\n".join(line for line in config.splitlines() if not line.startswith("include"))
    return LIMITS.read_text() + "\n\n" + config + "\n" + ROWS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mismatch")
    parser.add_argument("--budget-log", type=Path, required=True)
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "mismatch.rst")
    args = parser.parse_args()

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    config = out / "mismatch.toml"
    config.write_text(mismatch_config())
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "f3db", "--corner", "tt",
               "--samples", "2", "--seed", str(SEED), "-j", "3",
               "--out", str((out / "runs").relative_to(ROOT))]
    print("mismatch:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    print(result.stdout[-2000:], result.stderr[-2000:], sep="\n")

    # collect the nominal and the mismatched figures
    values = out / "runs" / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"mismatch: signoff sim left no {values} (exit {result.returncode})")
    with values.open() as handle:
        found = {}
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append(float(row["value"]))
    needed = {"f3db_tt": 1, "gain_50k": 1, "f3db_mismatch": 2, "gain_mismatch": 2}
    wrong = [f"{name} ({len(found.get(name, []))} values, {count} expected)"
             for name, count in needed.items() if len(found.get(name, [])) != count]
    if wrong:
        raise SystemExit(f"mismatch: {', '.join(wrong)} (exit {result.returncode})")
    budget = [line for line in args.budget_log.read_text().splitlines()
              if "mismatch" in line.lower() or "source" in line]
    if not budget:
        raise SystemExit(f"mismatch: {args.budget_log} holds no mismatch line")

    fc_nominal, gain_nominal = found["f3db_tt"][0], found["gain_50k"][0]
    lines = ["Mismatch", "========", "",
             f"Run on {datetime.date.today().isoformat()} at tt, integrator 1 extracted, with the",
             f"kit's mismatch models and seed {SEED}:", "", ".. code-block:: sh", "",
             "   " + " ".join(command), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - record", "     - -3 dB frequency", "     - shift", "     - gain at 50 kHz",
             "     - shift",
             "   * - nominal", f"     - {fc_nominal:.3f} kHz", "     - ",
             f"     - {gain_nominal:+.4f} dB", "     - "]
    for draw, (fc, gain) in enumerate(zip(found["f3db_mismatch"], found["gain_mismatch"]), 1):
        lines += [f"   * - draw {draw}", f"     - {fc:.3f} kHz",
                  f"     - {100 * (fc / fc_nominal - 1):+.3f} %", f"     - {gain:+.4f} dB",
                  f"     - {gain - gain_nominal:+.4f} dB"]
    lines += ["",
             "The error budget (`make budget`) predicts from the units' mismatch:", "",
             ".. code-block:: text", ""] + ["   " + line for line in budget] + [
             "", "Two draws are two samples of the spread, not a measure of it; the budget's 3 sigma",
             "bounds what a draw may show."]
    args.report.write_text("\n".join(lines) + "\n")
    print(f"mismatch: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
