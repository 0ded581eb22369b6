"""Configuration for the long mismatch sweeps: the locked rows alone, and a sampled CMFB row.

The project's own rows are left out, because those with `at` points would take the sweep's sample
count at every point. The CMFB row of the specification has no samples, so one is added.
"""

import argparse
import pathlib
import sys

from ctdsm.crossed import without_rows

CMFB_ROW = """
[[spec]]
name = "cmfb_phase_margin_mismatch"
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
samples = 100
corners = ["tt", "ss_cold", "ff_hot"]
about = "Phase margin of each OTA's common-mode feedback loop, with mismatch, for the sweep"
"""


def configuration(base):
    return without_rows(pathlib.Path(base).read_text()) + CMFB_ROW


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ctdsm.toml")
    parser.add_argument("--out", default="build/mc/mc.toml")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(configuration(args.config))
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
