"""Conversion gain at one corner, on transistors and on the model."""

import os
import sys

from tarmix import model, spice


def main():
    corner = spice.Corner.from_environment()
    folder = os.environ["SIGNOFF_DIR"]

    # the gain needs only the linear network, so the DC sweeps of the LNTA and TIA are not run
    receiver = model.build(corner, os.path.join(folder, "model"), distortion=False)
    model_gain = model.Figures(receiver).gain_db()

    text = spice.run("benches/gain.sp", folder, corner, name="gain")
    measured = spice.values(text, ["gain_db", "power_mw", "offset_i_mv", "offset_q_mv"])
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"model_error_db = {abs(model_gain - measured['gain_db']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
