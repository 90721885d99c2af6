# Harmonic phasors over whole cycles
import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_CYCLE = 128
MIN_SAMPLES_PER_CYCLE = 16


class Window:
    """A read window of whole RF cycles that ends at a given time.

    The simulator's time step is uneven, so each waveform is fitted with a cubic
    spline through its own points and resampled on an even grid of whole cycles;
    the discrete Fourier sums over that grid are then exact for every harmonic
    below half the grid rate.
    """

    def __init__(self, time, stop, cycles, freq, points_per_cycle=POINTS_PER_CYCLE):
        if freq <= 0 or cycles < 1 or int(cycles) != cycles:
            raise ValueError(f"a window needs a positive frequency and a whole number of cycles, got {freq} Hz, {cycles}")
        time = np.asarray(time, dtype=float)
        cycles = int(cycles)
        self.freq = float(freq)
        self.cycles = cycles
        self.stop = float(stop)
        self.start = self.stop - cycles / self.freq
        slack = 1e-6 / self.freq
        if self.start < time[0] - slack or self.stop > time[-1] + slack:
            raise ValueError(
                f"window {self.start:.4e} s to {self.stop:.4e} s lies outside the data "
                f"({time[0]:.4e} s to {time[-1]:.4e} s)"
            )

        # Simulator points in the window
        first = int(np.searchsorted(time, self.start, side="left"))
        last = int(np.searchsorted(time, self.stop, side="right"))
        self._inside = slice(first, last)
        per_cycle = (last - first) / cycles
        if per_cycle < MIN_SAMPLES_PER_CYCLE:
            raise ValueError(
                f"only {per_cycle:.1f} time points per RF cycle in the window ending at {self.stop:.4e} s; "
                f"at least {MIN_SAMPLES_PER_CYCLE} are needed (lower the transient's maximum step)"
            )

        # Spline support with neighbours
        low = max(first - 3, 0)
        high = min(last + 3, len(time))
        self._fit = slice(low, high)
        fit_time = time[low:high]
        # Repeated time points would stop the spline; keep the first of each
        self._keep = np.concatenate(([True], np.diff(fit_time) > 0))
        self._fit_time = fit_time[self._keep]

        # Even grid
        count = cycles * points_per_cycle
        self.grid = self.start + np.arange(count) / (points_per_cycle * self.freq)
        self._angle = 2 * np.pi * self.freq * (self.grid - self.start)

    def resample(self, values):
        """Values on the even grid."""
        values = np.asarray(values, dtype=float)[self._fit][self._keep]
        return CubicSpline(self._fit_time, values)(self.grid)

    def phasors(self, values, orders=(1,)):
        """Complex peak amplitudes of the given harmonics, phase referred to the window start."""
        even = self.resample(values)
        return [2 * np.mean(even * np.exp(-1j * order * self._angle)) for order in orders]

    def phasor(self, values, order=1):
        """Complex peak amplitude of one harmonic."""
        return self.phasors(values, (order,))[0]

    def mean(self, values):
        """Average over the window."""
        return float(np.mean(self.resample(values)))

    def samples(self, values):
        """The simulator's own points inside the window, for extremes."""
        return np.asarray(values, dtype=float)[self._inside]
