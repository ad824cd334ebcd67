# LO feedthrough

import os
import sys
from pathlib import Path

from sacupmixer import sideband

F_LO = 2.44e9
# The reference tone sits at the top of the band, where the gain is below the 10 MHz gain (benches/feedthrough.sp)
F_BB = 40e6
LEAK_START = 10e-9
TONE_START = LEAK_START + sideband.FEEDTHROUGH_CYCLES / F_LO + 5e-9
TONE_WINDOW = 1 / F_BB


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("feedthrough: SIGNOFF_DIR is not set, so this was not run by signoff", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        # sideband of the reference tone, which starts once the leak window has closed
        print(f"reading {folder / 'record.txt'}", file=sys.stderr)
        time, columns = sideband.read_wrdata(folder / "record.txt", ["out_p", "out_n"])
        reference = sideband.sideband_amplitude(
            time, columns["out_p"], columns["out_n"], F_LO, F_BB, TONE_START, TONE_WINDOW
        )

        # LO leakage over 50 cycles with the baseband at bias
        dbc = sideband.feedthrough_dbc(time, columns["out_p"], columns["out_n"], F_LO, LEAK_START, reference)
    except (ValueError, OSError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1

    print(f"sideband_mv = {reference * 1e3:.4f}")
    print(f"lo_feedthrough_dbc = {dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
