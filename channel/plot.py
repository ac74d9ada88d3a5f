"""Channel loss plot"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from channel import runs, stripline
from rowlock import spice

IMAGE = spice.ROOT / "doc" / "img" / "channel_loss.png"


def main():
    # Run the ladder and evaluate the equations on the same grid
    print("running the ladder AC sweep at tt", flush=True)
    freq, ladder = runs.ac_s21(runs.context("tt"), start=20e6, stop=16e9, points=800, name="plot_ac")
    analytic = stripline.s21(freq)

    # Draw both losses
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(freq / 1e9, stripline.loss_db(analytic), label="analytic (scikit-rf)", linewidth=2)
    axes.plot(freq / 1e9, stripline.loss_db(ladder), "--", label="ladder (ngspice AC)", linewidth=1.5)
    axes.axvline(4, color="gray", linewidth=0.8)
    axes.set_xlim(0, 16)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Analytic and ladder S21, channel/make_ladder.py\n"
                   "python3 -m channel.plot, model and ngspice AC at tt", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()

    # Save the image
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    at_4g = np.argmin(np.abs(freq - 4e9))
    print(f"loss at {freq[at_4g] / 1e9:.2f} GHz: analytic {stripline.loss_db(analytic[at_4g]):.2f} dB, "
          f"ladder {stripline.loss_db(ladder[at_4g]):.2f} dB")
    print(f"wrote {IMAGE.relative_to(spice.ROOT)}, {IMAGE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
