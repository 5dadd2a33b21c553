import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from model.blocks import band_noise

LOW, HIGH = 10e3, 10e6


def read_spectrum(path):
    """Frequency and input-referred density from ngspice's wrdata of one vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 3:
        raise SystemExit(f"{path}: two columns of at least three rows expected, found {table.shape}")
    return table[:, 0], table[:, 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    print(f"vn_uvrms = {band_noise(frequency, density, LOW, HIGH) * 1e6:.6g}")


if __name__ == "__main__":
    main()
