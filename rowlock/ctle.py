"""CTLE model and benches"""

import argparse
import copy
import itertools
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rowlock import spice

ROOT = Path(__file__).resolve().parent.parent
AC_BENCH = ROOT / "benches" / "ctle_ac.sp"
NOISE_BENCH = ROOT / "benches" / "ctle_noise.sp"
AC_FIGURES = ["dc_gain_db", "gain_4g_db", "peaking_db", "zero_ghz", "out_cm_v", "power_uw",
              "tail_r_product_v", "cal_off_db"]


class Ctle:
    """Rational transfer function with real zeros and poles in Hz

    H(f) = gain * prod(1 + j f / z) / prod(1 + j f / p). A negative zero is a
    right-half-plane zero.
    """

    def __init__(self, gain, zeros=(), poles=()):
        self.gain = float(gain)
        self.zeros = [float(zero) for zero in zeros]
        self.poles = [float(pole) for pole in poles]
        if any(zero == 0 for zero in self.zeros) or any(pole <= 0 for pole in self.poles):
            raise ValueError("zeros must be non-zero and poles positive")
        self.fit_rms = None
        self.fit_max = None

    def response(self, freq):
        freq = np.asarray(freq, dtype=float)
        h = np.full(freq.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            h = h * (1 + 1j * freq / zero)
        for pole in self.poles:
            h = h / (1 + 1j * freq / pole)
        return h

    def __repr__(self):
        zeros = ", ".join(f"{zero / 1e9:.3g}" for zero in self.zeros)
        poles = ", ".join(f"{pole / 1e9:.3g}" for pole in self.poles)
        return f"Ctle(gain={self.gain:.4g}, zeros=[{zeros}] GHz, poles=[{poles}] GHz)"

    @classmethod
    def fit(cls, freq, h, zeros=1, poles=2):
        """Least-squares fit of gain, zeros and poles to a complex response

        The residual is the complex error relative to |h| at each point, so
        magnitude and phase both count over the whole log-frequency span.
        """
        freq, h = check_response(freq, h)
        if len(freq) < 2 * (1 + zeros + poles):
            raise ValueError(f"{len(freq)} points are too few for {1 + zeros + poles} parameters")
        scale = np.abs(h)
        low, high = np.log10(freq[0]), np.log10(freq[-1])

        def unpack(x):
            gain = x[0]
            zero_list = [np.sign(value) * 10 ** abs(value) if value else 10 ** low
                         for value in x[1:1 + zeros]]
            pole_list = [10 ** value for value in x[1 + zeros:]]
            return gain, zero_list, pole_list

        def residual(x):
            gain, zero_list, pole_list = unpack(x)
            error = (cls(gain, zero_list, pole_list).response(freq) - h) / scale
            return np.concatenate([error.real, error.imag])

        # Start from several spreads of zeros and poles, with zeros in either half-plane, and keep the best
        best = None
        for start, sign in itertools.product(np.linspace(low + 0.3, high - 0.3, 5), (1, -1)):
            zero_start = sign * np.linspace(start, start + 0.3, zeros) if zeros else []
            pole_start = np.linspace(start + 0.4, high, poles) if poles else []
            x0 = np.concatenate([[h[0].real], zero_start, pole_start])
            # a start can send a pole far past the sweep, where 10**x overflows harmlessly
            try:
                with np.errstate(over="ignore", invalid="ignore"):
                    result = least_squares(residual, x0, method="lm", max_nfev=4000)
            except ValueError:
                continue
            if best is None or result.cost < best.cost:
                best = result
        if best is None or not np.all(np.isfinite(best.x)):
            raise ValueError("the fit did not converge")
        gain, zero_list, pole_list = unpack(best.x)
        model = cls(gain, sorted(zero_list, key=abs), sorted(pole_list))
        error = np.abs(model.response(freq) - h) / scale
        model.fit_rms = float(np.sqrt(np.mean(error ** 2)))
        model.fit_max = float(np.max(error))
        return model

    @classmethod
    def from_bench(cls, context, zeros=1, poles=3):
        """Run the AC bench at the context's corner and fit its response"""
        values, folder = spice.run_file(context, AC_BENCH, expect=AC_FIGURES)
        freq, h = read_ac(folder / "ctle_ac.dat")
        return cls.fit(freq, h, zeros=zeros, poles=poles), values, (freq, h)


def check_response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or h.ndim != 1 or len(freq) == 0:
        raise ValueError("response must be two non-empty 1-D arrays")
    if len(freq) != len(h):
        raise ValueError(f"{len(freq)} frequencies for {len(h)} response points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("response holds NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(np.abs(h) == 0):
        raise ValueError("response holds zero gain")
    return freq, h


def read_ac(path):
    """Read a wrdata file of one complex vector (freq, real, imag)"""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SpiceError(f"no AC data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise spice.SpiceError(f"{path}: {data.shape[1]} columns, expected freq, real, imag")
    return check_response(data[:, 0], data[:, 1] + 1j * data[:, 2])


def gain_db(h):
    return 20 * np.log10(np.abs(h))


def gain_at(freq, h, at):
    """Gain in dB at one frequency, interpolated on log frequency"""
    freq, h = check_response(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log10(at), np.log10(freq), gain_db(h)))


def peaking_db(freq, h, at=4e9):
    """Gain at a frequency over the gain at the lowest frequency"""
    freq, h = check_response(freq, h)
    return gain_at(freq, h, at) - float(gain_db(h[0]))


def crossing(freq, level, rising):
    """First frequency where a gain curve crosses a level in the named direction"""
    freq, curve = freq
    above = curve >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(edges) == 0:
        return None
    k = edges[0]
    fraction = (level - curve[k]) / (curve[k + 1] - curve[k])
    return float(10 ** (np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))))


def zero_frequency(freq, h):
    """Frequency where the gain first rises 3 dB above the low-frequency gain"""
    freq, h = check_response(freq, h)
    curve = gain_db(h)
    return crossing((freq, curve), curve[0] + 3, rising=True)


def pole_frequency(freq, h):
    """Frequency beyond the peak where the gain falls 3 dB below the low-frequency gain"""
    freq, h = check_response(freq, h)
    curve = gain_db(h)
    peak = int(np.argmax(curve))
    found = crossing((freq[peak:], curve[peak:]), curve[0] - 3, rising=False)
    return found


def offset_deck():
    """Operating point of the receiver with cal asserted and one mismatch draw"""
    return """
.param mismatch=1

Vdd_ctle vdd_ctle 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vtxp txp 0 0.5
Vtxn txn 0 0.5
Rtxp txp rxp 50
Rtxn txn rxn 50
Vcal cal_src 0 {vdd}
Rcal cal_src cal 1k
Xterm rxp rxn 0 rx_term
Xctle rxp rxn outp outn cal nbias vdd_ctle 0 ctle
Xbias nbias vdd_bias 0 bias
Cslicerp outp 0 {4*3f*cscale}
Cslicern outn 0 {4*3f*cscale}
.option noopiter

.control
op
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
echo "seed = $seed"
.endc
"""


def seeded_context(context, seed):
    """Copy of a context whose header sets its own seed

    ngspice keeps the first .option seed it reads and the header comes first,
    so a seed in the deck body is ignored. The header is copied with its seed
    line replaced instead.
    """
    text = Path(context.header).read_text()
    pattern = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise spice.SpiceError(f"{context.header}: expected one .option seed line")
    seeded = copy.copy(context)
    seeded.header = Path(context.workdir) / f"header_seed{seed}.spice"
    seeded.header.write_text(pattern.sub(f".option seed={seed}", text))
    return seeded


def run_offset(context, samples):
    """Output offset over fixed seeds 1..samples"""
    if samples < 2:
        raise ValueError("the offset sigma needs at least two samples")
    offsets = []
    for seed in range(1, samples + 1):
        values, _ = spice.run(seeded_context(context, seed), f"ctle_offset_{seed}", offset_deck(),
                              expect=["offset_mv", "seed"])
        if int(values["seed"]) != seed:
            raise spice.SpiceError(f"ngspice ran seed {values['seed']:g} where seed {seed} was set")
        offsets.append(values["offset_mv"])
        print(f"seed {seed}: offset {values['offset_mv']:+.2f} mV", flush=True)
    offsets = np.array(offsets)
    if len(set(np.round(offsets, 6))) < 2:
        raise spice.SpiceError("every seed gave the same offset, so the mismatch draws did not change")
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowlock.ctle", description="CTLE benches and fit")
    parser.add_argument("bench", choices=["ac", "noise", "offset"])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--workdir")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve() if args.workdir else None
    context = spice.Context(corner=args.corner, workdir=workdir, cells=spice.all_cells())
    print(f"running ctle {args.bench} at {context.corner} in {context.workdir}", flush=True)

    if args.bench == "ac":
        model, values, (freq, h) = Ctle.from_bench(context)
        for key in AC_FIGURES + ["pole_ghz", "ctle_power_uw", "bias_power_uw", "input_cap_ff"]:
            if key in values:
                print(f"{key} = {values[key]:.6g}")

        # Cross-check the bench measures on the written response
        print(f"data_peaking_db = {peaking_db(freq, h):.6g}")
        print(f"data_zero_ghz = {zero_frequency(freq, h) / 1e9:.6g}")
        print(f"fit_gain = {model.gain:.6g}")
        for index, zero in enumerate(model.zeros):
            print(f"fit_zero{index}_ghz = {zero / 1e9:.6g}")
        for index, pole in enumerate(model.poles):
            print(f"fit_pole{index}_ghz = {pole / 1e9:.6g}")
        print(f"fit_rms_error = {model.fit_rms:.6g}")
        print(f"fit_max_error = {model.fit_max:.6g}")
        if model.fit_max > 0.05:
            print("fit error above 5 percent", file=sys.stderr)
            return 1

    elif args.bench == "noise":
        values, _ = spice.run_file(context, NOISE_BENCH, expect=["noise_out_uv_rms"])
        print(f"noise_out_uv_rms = {values['noise_out_uv_rms']:.6g}")

    else:
        offsets = run_offset(context, args.samples)
        print(f"offset_mean_mv = {np.mean(offsets):.6g}")
        print(f"offset_sigma_mv = {np.std(offsets, ddof=1):.6g}")
        print(f"samples = {len(offsets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
