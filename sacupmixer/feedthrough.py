# LO feedthrough

import os
import sys
from pathlib import Path

from sacupmixer import sideband

F_LO = 2.44e9
F_BB = 10e6
START = 20e-9
TONE_WINDOW = 100e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("feedthrough: SIGNOFF_DIR is not set, so this was not run by signoff", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        # sideband of the reference tone
        print(f"reading {folder / 'tone.txt'}", file=sys.stderr)
        time, columns = sideband.read_wrdata(folder / "tone.txt", ["out_p", "out_n"])
        reference = sideband.sideband_amplitude(
            time, columns["out_p"], columns["out_n"], F_LO, F_BB, START, TONE_WINDOW
        )

        # LO leakage over 50 cycles with the baseband at bias
        print(f"reading {folder / 'leak.txt'}", file=sys.stderr)
        time, columns = sideband.read_wrdata(folder / "leak.txt", ["out_p", "out_n"])
        dbc = sideband.feedthrough_dbc(time, columns["out_p"], columns["out_n"], F_LO, START, reference)
    except (ValueError, OSError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1

    print(f"sideband_mv = {reference * 1e3:.4f}")
    print(f"lo_feedthrough_dbc = {dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
