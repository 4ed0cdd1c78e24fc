import os
import sys

import numpy as np

from funsync.measure import MeasureError, min_pulse_fraction, periods, read_wrdata

VECTORS = ("time", "vdd", "ckv", "ckout")


def narrowest_pulse_pct(data):
    """Narrowest whole CKOUT pulse, high or low, in percent of the mean CKV period."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    level = float(np.median(data["vdd"])) / 2
    period = float(np.mean(periods(data["time"], data["ckv"], level)))
    return 100 * min_pulse_fraction(data["time"], data["ckout"], level, period)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "outbuf.dat")
    else:
        print("outbuf_post: give the wrdata file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        value = narrowest_pulse_pct(read_wrdata(path))
    except MeasureError as error:
        print(f"outbuf_post: {path}: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_pct = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
