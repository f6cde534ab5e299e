"""gm/gds and ID/W against gm/ID at tt, 27 C for each length (make plots)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from suction_gain import tables  # noqa: E402
from suction_gain.lookup import Tables  # noqa: E402

VDS = 0.6
VSB = 0.0
FLOOR = 1e-9  # A/um, below which no block of ours biases a device


def curve(table, length):
    """The grid's own points on the falling branch of gm/ID, at one length."""
    node = (tables.LENGTHS.index(length), tables.vsbs(table.device).index(VSB),
            int(np.argmin(np.abs(table.vds - VDS))))
    gm_id = table.curves["gm_id"][node]
    kept = np.arange(len(gm_id)) >= int(np.argmax(gm_id))
    kept &= table.curves["id_w"][node] >= FLOOR
    return gm_id[kept], table.curves["gm_gds"][node][kept], table.curves["id_w"][node][kept]


def main(folder, out):
    found = Tables(folder)
    figure, axes = plt.subplots(2, 3, figsize=(11, 6.2), sharex=True)
    for column, device in enumerate(tables.DEVICES):
        table = found.device(device, "tt", 27)
        for index, length in enumerate(tables.LENGTHS):
            gm_id, gm_gds, id_w = curve(table, length)
            colour = plt.cm.viridis(index / (len(tables.LENGTHS) - 1))
            axes[0, column].plot(gm_id, gm_gds, color=colour, label=f"L = {length:g} um")
            axes[1, column].semilogy(gm_id, id_w, color=colour)
        axes[0, column].set_title(device)
        axes[1, column].set_xlabel("gm/ID (1/V)")
    axes[0, 0].set_ylabel("gm/gds")
    axes[1, 0].set_ylabel("ID/W (A/um)")
    axes[0, 0].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"tt, 27 C, |VDS| = {VDS} V, VSB = {VSB:g} V, {tables.FINGERS} fingers of "
                    f"{tables.FINGER_WIDTH:g} um, ID/W from {FLOOR:g} A/um", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
