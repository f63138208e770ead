"""IIP3, baseband pole and gain of the model at one corner, from block runs at that corner."""

import os
import sys

import numpy as np

from tarmix import model, spice

# per tone, where the products still grow 3 dB per dB
LEVELS = (-40.0, -35.0, -30.0)


def main():
    corner = spice.Corner.from_environment()
    receiver = model.build(corner, os.path.join(os.environ["SIGNOFF_DIR"], "model"))
    figures = model.Figures(receiver)

    products = np.array([figures.im3(level) for level in LEVELS])
    for level, product in zip(LEVELS, products):
        print(f"im3_m{-level:.0f}_dbm = {product.max():.3f}")
    slopes = [model.slope(LEVELS, products[:, path]) for path in range(2)]
    worst_slope = max(slopes, key=lambda value: abs(value - 3.0))
    paths = [model.intercept(LEVELS[0], products[0, path], 3) for path in range(2)]
    print(f"iip3_slope = {worst_slope:.4f}")
    print(f"iip3_i_dbm = {paths[0]:.3f}")
    print(f"iip3_q_dbm = {paths[1]:.3f}")
    print(f"iip3_dbm = {min(paths):.3f}")

    # each contributor alone, worse path
    for group in model.GROUPS:
        alone = figures.im3(LEVELS[0], groups=(group,)).max()
        print(f"iip3_{group}_dbm = {model.intercept(LEVELS[0], alone, 3):.3f}")

    print(f"pole_mhz = {figures.pole_mhz():.4f}")
    print(f"model_gain_db = {figures.gain_db():.4f}")
    print(f"inband_gain_db = {20 * np.log10(figures.inband_gain().min()):.4f}")
    print(f"switch_split_error_pct = {100 * receiver.split_error:.3f}")
    print(f"lnta_fit_error_pct = {100 * receiver.lnta.fit_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
