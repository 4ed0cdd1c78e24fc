import sys
from pathlib import Path

import numpy as np

from funsync.measure import crossings, read_wrdata
from funsync.snapshot_post import COUNT_BITS, SAMPLE_ENABLE, counter_edges, sample_margin

COLUMNS = ["v(vsnap)", f"v({SAMPLE_ENABLE})"] + [f"v({bit})" for bit in COUNT_BITS]


def main(run_folder, output):
    """Write the 800 MHz record around the VPA sample nearest a counter transition, 4 ns either side."""
    data = read_wrdata(Path(run_folder) / "snapshot_800.txt")
    t = data["time"]
    half = float(np.mean(data["v(vsnap)"])) / 2
    edges = counter_edges(t, data, half)
    closes = crossings(t, data[SAMPLE_ENABLE], half, "fall")
    worst = closes[int(np.argmin([sample_margin(edges, close) for close in closes]))]
    keep = (t > worst - 4e-9) & (t < worst + 4e-9)
    table = np.column_stack([t[keep]] + [data[name][keep] for name in COLUMNS])
    np.savetxt(output, table, header=" ".join(["time"] + COLUMNS), comments="", fmt="%.9e")


if __name__ == "__main__":
    main(*sys.argv[1:])
