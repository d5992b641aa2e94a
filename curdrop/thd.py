# ----------------------------------------------------------------------------
# thd.py    Harmonic distortion of a sampled tone by FFT
# ----------------------------------------------------------------------------
"""Harmonic distortion of a tone from a transient record.

The last `periods` whole periods of the record are resampled by cubic
spline onto a uniform grid of exactly `points_per_period` samples a period
(the simulator's time steps are not uniform), so a rectangular window
holds whole periods and harmonic k sits alone in FFT bin k * periods.

    python -m curdrop.thd tran.raw --frequency 100 --periods 4 --output out --minus ref

prints

    thd_db = -72.31
    thd_fundamental_v = 5.000937e-01
    thd_hd2_db = -72.52
    thd_hd3_db = -84.08
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from curdrop import rawfile


@dataclass(frozen=True)
class ThdResult:
    """THD in dB, the fundamental's and each harmonic's peak amplitude, and DC.

    harmonics[k] is the peak amplitude of harmonic k (k = 1 is the
    fundamental); harmonics[0] is the magnitude of the DC level.
    """

    thd_db: float
    fundamental: float
    harmonics: np.ndarray
    dc: float

    def hd_db(self, k):
        """Harmonic k relative to the fundamental, in dB."""
        with np.errstate(divide="ignore"):
            return float(20 * np.log10(self.harmonics[k] / self.fundamental))


def thd(time, signal, frequency, periods, harmonics=10, points_per_period=256):
    """THD of harmonics 2..harmonics over the last whole periods of a record."""
    amplitudes, dc = _harmonics(time, signal, frequency, periods, harmonics, points_per_period)
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise ValueError(f"fundamental amplitude at {frequency} Hz is {fundamental}, no tone to measure")
    with np.errstate(divide="ignore"):
        thd_db = 20 * np.log10(np.sqrt(np.sum(amplitudes[2:] ** 2)) / fundamental)
    return ThdResult(float(thd_db), float(fundamental), amplitudes, float(dc))


def amplitude(time, signal, frequency, periods, points_per_period=256):
    """Peak amplitude of the fundamental over the last whole periods."""
    amplitudes, _ = _harmonics(time, signal, frequency, periods, 1, points_per_period)
    return float(amplitudes[1])


def spectrum(time, signal, frequency, periods, points_per_period=256):
    """FFT over the last whole periods, resampled evenly, scaled by the point count.

    Bin k * periods holds harmonic k.
    """
    time = np.asarray(time)
    signal = np.asarray(signal)
    if np.iscomplexobj(time) or np.iscomplexobj(signal):
        raise ValueError("time and signal must be real: a transient record, not an AC one")
    time = time.astype(float)
    signal = signal.astype(float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise ValueError(f"time and signal must be 1-D of one length, at least 4 points (got {time.shape}, {signal.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinity")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        held = (time[-1] - time[0]) * frequency
        raise ValueError(f"record holds {held:.3f} periods of {frequency} Hz, fewer than the {periods} asked for")
    start = max(start, time[0])
    count = periods * points_per_period
    grid = start + np.arange(count) * (span / count)
    first = max(np.searchsorted(time, start) - 4, 0)
    samples = CubicSpline(time[first:], signal[first:])(grid)
    return np.fft.rfft(samples) / count


def _harmonics(time, signal, frequency, periods, harmonics, points_per_period):
    """Peak amplitudes of harmonics 0..harmonics (0 as |DC|) and the DC level."""
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, got {harmonics}")
    if 2 * harmonics >= points_per_period:
        raise ValueError(f"harmonic {harmonics} is beyond Nyquist at {points_per_period} points a period")
    bins = spectrum(time, signal, frequency, periods, points_per_period)
    amplitudes = 2 * np.abs(bins[np.arange(int(harmonics) + 1) * int(periods)])
    amplitudes[0] = abs(bins[0].real)
    return amplitudes, bins[0].real


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m curdrop.thd", description="THD of a tone in an ngspice transient raw file")
    parser.add_argument("raw", help="ngspice raw file of a transient analysis")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record to analyse")
    parser.add_argument("--output", required=True, help="node or vector of the tone")
    parser.add_argument("--minus", help="node or vector subtracted from the output")
    parser.add_argument("--terminal", help="node of the terminal source, checked for its amplitude")
    parser.add_argument("--terminal-minus", default="ref", help="node subtracted from the terminal node (default ref)")
    parser.add_argument("--terminal-amplitude", type=float, help="expected peak amplitude at the terminals, V")
    parser.add_argument("--terminal-tolerance", type=float, default=0.01, help="relative tolerance on that amplitude (default 0.01)")
    parser.add_argument("--prefix", default="thd", help="name before each printed figure (default thd)")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted (default 10)")
    parser.add_argument("--points-per-period", type=int, default=256, help="resampling points a period (default 256)")
    args = parser.parse_args(argv)
    if args.harmonics < 3:
        parser.error("--harmonics must be at least 3 to report hd2 and hd3")
    try:
        raw = rawfile.read(args.raw)
        signal = raw[args.output]
        if args.minus:
            signal = signal - raw[args.minus]
        result = thd(raw["time"], signal, args.frequency, args.periods, args.harmonics, args.points_per_period)
        terminal = None
        if args.terminal:
            drive = raw[args.terminal] - raw[args.terminal_minus]
            terminal = amplitude(raw["time"], drive, args.frequency, args.periods, args.points_per_period)
    except (rawfile.RawFileError, ValueError) as error:
        print(f"curdrop.thd: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}_db = {result.thd_db:.2f}")
    print(f"{args.prefix}_fundamental_v = {result.fundamental:.6e}")
    print(f"{args.prefix}_hd2_db = {result.hd_db(2):.2f}")
    print(f"{args.prefix}_hd3_db = {result.hd_db(3):.2f}")
    if terminal is not None:
        print(f"{args.prefix}_terminal_mv = {terminal * 1e3:.5f}")
        if args.terminal_amplitude and abs(terminal / args.terminal_amplitude - 1) > args.terminal_tolerance:
            print(f"curdrop.thd: error: terminal amplitude {terminal:.4e} V, expected {args.terminal_amplitude:.4e} V", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
