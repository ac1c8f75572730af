# =============================================================================
# plot.py  Model S21 over the transistors' S21
# =============================================================================
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.plot MODEL_TABLE TITLE PNG")
    table, title, png = sys.argv[1:]
    try:
        f, model_db, transistor_db = np.loadtxt(table, unpack=True)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {table}: {error}")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(f / 1e9, transistor_db, label="transistors (whole circuit)")
    axis.plot(f / 1e9, model_db, "--", label="model")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
