# =============================================================================
# report.py  Figures of an sp bench run
# =============================================================================
import os
import sys
from pathlib import Path

from rf import noise, sparams

BANDS = {
    "lb": {"own": 28e9, "other": 39e9, "edges": (24.25e9, 29.5e9)},
    "hb": {"own": 39e9, "other": 28e9, "edges": (37e9, 43.5e9)},
}
SWEEP_RANGE = (1e9, 80e9)


def figures(band, folder):
    plan = BANDS[band]
    network = sparams.check_forward(sparams.read_touchstone(folder / f"sp_{band}.s2p"))
    return {
        "gain_db": sparams.gain_db(network, plan["own"]),
        "nf_db": noise.nf_at(folder / f"noise_{band}.txt", plan["own"]),
        "s11_max_db": sparams.s11_max_db(network, *plan["edges"]),
        "s22_max_db": sparams.s22_max_db(network, *plan["edges"]),
        "rejection_db": sparams.rejection_db(network, plan["own"], plan["other"]),
        "mu_min": sparams.mu_min(network, *SWEEP_RANGE),
        "mu_min_ghz": sparams.mu_min_ghz(network, *SWEEP_RANGE),
        "mu_prime_min": sparams.mu_prime_min(network, *SWEEP_RANGE),
        "mu_prime_min_ghz": sparams.mu_prime_min_ghz(network, *SWEEP_RANGE),
        "gain_peak_ghz": sparams.gain_peak_ghz(network, *SWEEP_RANGE),
    }


def run(argv, usage, compute):
    """Print compute(band, $SIGNOFF_DIR) as name = value lines, or exit with the error."""
    if len(argv) != 2 or argv[1] not in BANDS:
        sys.exit(usage)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = compute(argv[1], folder)
    except sparams.ReaderError as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


def main(argv):
    run(argv, "usage: python3 -m rf.report lb|hb  (reads $SIGNOFF_DIR)", figures)


if __name__ == "__main__":
    main(sys.argv)
