# ------------------------------------------------------------------------------------------------
# measure/noise_share.py: R1's share of SNK1's output noise
# ------------------------------------------------------------------------------------------------
import argparse
import contextlib
import os
import re
import sys

import numpy as np
from spicelib import RawRead

FREQUENCY_HZ = 1e3
SEGMENTS = 4
# Every resistor of the core is an R1 segment or one of its dummies. The extraction renames them, so
# they are found by the core's instance name, one vector per element (rhead, rbody) of each segment;
# the _thermal and _1overf vectors are the same noise split by generator.
R1_ELEMENT = re.compile(r"onoise_r\.xcore\.(\w+)\.(\w+)")
GENERATORS = ("_thermal", "_1overf")


class NoiseError(Exception):
    """A noise record that cannot give R1's share."""


def share(path):
    """R1's share, in %, of SNK1's output noise power at 1 kHz, from snk1_parts.raw."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    try:
        with contextlib.redirect_stdout(sys.stderr):  # stdout is for figures only
            raw = RawRead(path, dialect="ngspice", verbose=False)
            waves = {name.lower(): np.real(np.asarray(raw.get_wave(name)))
                     for name in raw.get_trace_names()}
    except Exception as err:  # spicelib raises several kinds on bad input
        raise NoiseError(f"{path}: unreadable ({err})") from err

    frequency = waves.get("frequency")
    total = waves.get("onoise_spectrum")
    if frequency is None or total is None:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    at = np.flatnonzero(np.isclose(frequency, FREQUENCY_HZ, rtol=1e-6))
    if at.size != 1:
        raise NoiseError(f"{path}: no point at {FREQUENCY_HZ:g} Hz")
    at = at[0]

    elements = {}
    for name, wave in waves.items():
        match = R1_ELEMENT.fullmatch(name)
        if match and not name.endswith(GENERATORS):
            elements[match.groups()] = wave[at]
    segments = {instance for instance, _ in elements}
    if len(segments) < SEGMENTS:
        raise NoiseError(f"{path}: {len(segments)} resistors found in xcore, not R1's "
                         f"{SEGMENTS} segments")
    if not np.isfinite(total[at]) or total[at] <= 0:
        raise NoiseError(f"{path}: output noise at {FREQUENCY_HZ:g} Hz is {total[at]:g}")
    return 100 * sum(value**2 for value in elements.values()) / total[at] ** 2


def main():
    parser = argparse.ArgumentParser(description="R1's share of SNK1's output noise power at 1 kHz")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    try:
        value = share(os.path.join(parser.parse_args().dir, "snk1_parts.raw"))
    except NoiseError as err:
        print(f"noise_share: {err}", file=sys.stderr)
        return 1
    print(f"r1_share_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
