# =============================================================================
# plot.py  S21, S11 and NF of one band to a PNG
# =============================================================================
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rf import noise, sparams


def plot(touchstone, noise_file, title, out):
    network = sparams.read_touchstone(touchstone)
    f_noise, inoise = noise.read_inoise(noise_file)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    ghz = network.f / 1e9

    top.plot(ghz, sparams.db(network.s[:, 1, 0]), label="S21")
    top.plot(ghz, sparams.db(network.s[:, 0, 0]), label="S11")
    top.set_ylabel("dB")
    top.set_xlim(10, 60)
    top.grid(True)
    top.legend()
    top.set_title("\n".join(textwrap.wrap(title, 64)), fontsize=9)

    bottom.plot(f_noise / 1e9, noise.nf_db(inoise))
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.grid(True)

    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m rf.plot S2P NOISE TITLE OUT.png")
    try:
        plot(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], sys.argv[4])
    except sparams.ReaderError as error:
        sys.exit(f"error: {error}")
