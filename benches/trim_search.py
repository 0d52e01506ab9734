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


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, trim.TrimError, subprocess.CalledProcessError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
