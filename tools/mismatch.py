#!/usr/bin/env python3
"""One f3db record with mismatch at typical, beside the error budget's prediction"""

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
samples = 1
corners = ["tt"]
reason = "one record with mismatch, beside the budget's prediction"

[[spec]]
name = "gain_mismatch"
cell = "clkgen"
figure = "f3db.gain_ref_db"
min = -0.1
max = 0.1
unit = "dB"
samples = 1
corners = ["tt"]
reason = "one record with mismatch, beside the budget's prediction"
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
               "--samples", "1", "--seed", str(SEED), "-j", "2",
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
            found.setdefault(row["row"], (float(row["value"]), row["unit"]))
    needed = ["f3db_tt", "gain_50k", "f3db_mismatch", "gain_mismatch"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"mismatch: no figure for {', '.join(missing)} (exit {result.returncode})")
    budget = [line for line in args.budget_log.read_text().splitlines()
              if "mismatch" in line.lower() or "source" in line]
    if not budget:
        raise SystemExit(f"mismatch: {args.budget_log} holds no mismatch line")

    fc_shift = 100 * (found["f3db_mismatch"][0] / found["f3db_tt"][0] - 1)
    gain_shift = found["gain_mismatch"][0] - found["gain_50k"][0]
    lines = ["Mismatch", "========", "",
             f"Run on {datetime.date.today().isoformat()} at tt, integrator 1 extracted, with the",
             f"kit's mismatch models and seed {SEED}:", "", ".. code-block:: sh", "",
             "   " + " ".join(command), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - nominal", "     - with mismatch", "     - shift",
             "   * - -3 dB frequency", f"     - {found['f3db_tt'][0]:.3f} kHz",
             f"     - {found['f3db_mismatch'][0]:.3f} kHz", f"     - {fc_shift:+.3f} %",
             "   * - gain at 50 kHz", f"     - {found['gain_50k'][0]:+.4f} dB",
             f"     - {found['gain_mismatch'][0]:+.4f} dB", f"     - {gain_shift:+.4f} dB", "",
             "The error budget (`make budget`) predicts from the units' mismatch:", "",
             ".. code-block:: text", ""] + ["   " + line for line in budget] + [
             "", "One draw is one sample of the spread, not a measure of it; the budget's 3 sigma",
             "bounds what a draw may show."]
    args.report.write_text("\n".join(lines) + "\n")
    print(f"mismatch: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
