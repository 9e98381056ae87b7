"""Rate spectrum of the model from a model bench log: python3 -m model.plot COMMAND_LOG PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from readout import measure, plot  # noqa: E402

from . import rate  # noqa: E402
from .channel import LowPass  # noqa: E402

NEEDED = ("sens_mv_per_ff", "lowpass_dc_gain", "lowpass_corner_khz", "lowpass_q",
          "noise_af_rthz", "snr_db")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.plot command.log out.png", file=sys.stderr)
        return 2
    try:
        figures = measure.read_figures(argv[0], NEEDED)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lowpass = LowPass(figures["lowpass_dc_gain"], 1e3 * figures["lowpass_corner_khz"],
                      figures["lowpass_q"])
    baseband = rate.Baseband(1e-3 * figures["sens_mv_per_ff"], lowpass, figures["noise_af_rthz"])
    _, record = rate.rate_record(baseband)

    # rate output spectrum, referred to fF of Coriolis amplitude
    window = np.hanning(record.size)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(record.size, 1 / rate.SAMPLE_HZ)
    shown = frequency <= 2 * rate.RATE_BAND_HZ
    full_scale = rate.RATE_FULL_SCALE_FF * 1e-3 * figures["sens_mv_per_ff"]

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(frequency[shown], 20 * np.log10(spectrum[shown] / full_scale + 1e-12), linewidth=0.7)
    axis.axvspan(0, rate.RATE_BAND_HZ, color="0.9", zorder=0, label="100 Hz rate band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB of full-scale rate")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Rate output, 10 fF full-scale tone at {rate.RATE_TONE_HZ:g} Hz, "
                   f"SNR {figures['snr_db']:.1f} dB in the band")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    plot.save(figure, f"view: model, parameters from the block benches    run: {argv[0]}", argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
