#!/usr/bin/env python3
"""Trim search alone"""

import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import deck, tone  # noqa: E402
from measure import trim  # noqa: E402


def main():
    setting = deck.environment()
    code = tone.search_trim(setting)
    deck.say(f"trim code {code} chosen")
    print(f"trim_code = {code}")

    # read the search's own log again for the frequency at the chosen code
    found = trim.parse((setting["folder"] / "trim.log").read_text(errors="replace"))
    error = trim.rc_error_pct(found[code])
    deck.say(f"unity gain {found[code] / 1e6:.2f} MHz at code {code}, target {trim.TARGET_HZ / 1e6:.2f} MHz")
    print(f"ugf_mhz = {found[code] / 1e6:.4f}")
    print(f"rc_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, trim.TrimError, subprocess.CalledProcessError, OSError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
