"""Post script of the read_snm bench: prints the lobes and read SNM in mV."""

import os
import sys
from pathlib import Path

from .snm import ButterflyError, lobes_from_files


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = lobes_from_files(folder / "butterfly_a.txt", folder / "butterfly_b.txt")
    except ButterflyError as error:
        print(f"error: read SNM: {error}", file=sys.stderr)
        return 1
    print(f"lobe_q0_mv = {1e3 * found.q0:.3f}")
    print(f"lobe_q1_mv = {1e3 * found.q1:.3f}")
    print(f"snm_mv = {1e3 * found.snm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
