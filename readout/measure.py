"""Figures of the channel benches, taken from ngspice wrdata files."""

import re
import warnings

import numpy as np


class MeasureError(ValueError):
    """A waveform or sweep from which the figure cannot be formed."""


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors; returns (scale, [vector, ...]).

    wrdata repeats the scale before every vector and writes complex vectors
    as a real and an imaginary column, so the width tells which it is.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.size == 0:
        raise MeasureError(f"{path}: no data")
    width = data.shape[1]
    if width == 2 * columns:
        step = 2
    elif width == 3 * columns:
        step = 3
    else:
        raise MeasureError(f"{path}: {width} columns, expected {columns} vectors")
    scale = data[:, 0]
    vectors = []
    for index in range(columns):
        block = data[:, index * step:(index + 1) * step]
        if not np.array_equal(block[:, 0], scale):
            raise MeasureError(f"{path}: vector {index} has another scale")
        vectors.append(block[:, 1] if step == 2 else block[:, 1] + 1j * block[:, 2])
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise MeasureError(f"{path}: non-finite values")
    return scale, vectors


def read_raw(path):
    """Read an ngspice ASCII raw file of one real plot; returns (names, values).

    values holds one row a point and one column a vector, in the file's
    order. Names may repeat, as the kit's device models list one noise
    source twice.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = {}
    names = []
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            count = int(header.get("No. Variables", 0))
            names = [row.split()[1] for row in lines[index + 1:index + 1 + count] if len(row.split()) >= 2]
        elif key == "Values":
            body = lines[index + 1:]
            break
        elif value:
            header[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no Values section")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if len(names) != count or points < 1:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    words = " ".join(body).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    values = np.array([number(word, path) for word in words]).reshape(points, count + 1)
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: points are not numbered in order")
    return names, values[:, 1:]


def number(text, where):
    """A finite number from its text, or an error naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_figures(path, names):
    """Figures a bench printed as `name = number`, for every one of `names`.

    Other lines are passed over. A name that is missing, not a number, or
    given twice with two values fails.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split("=")
        name = words[0].strip()
        if len(words) != 2 or name not in names:
            continue
        value = number(words[1].strip(), f"{path}, line {line_number}, {name}")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}, line {line_number}: {name} is given twice with two values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


# loop gain

def loop_gain(v_out, v_fb, i_inj):
    """Middlebrook's double injection.

    v_out and v_fb come from the run with the voltage source between the OTA
    output (out) and its feedback network (fb) driven; i_inj is the current
    through that source, from fb to out, when a unit current is injected
    into fb instead.
    """
    t_voltage = -np.asarray(v_out) / np.asarray(v_fb)
    i_inj = np.asarray(i_inj)
    t_current = i_inj / (1 - i_inj)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def ota_gain(gain, v_fb, v_diff):
    """OTA gain with its real load, from the loop gain T of double injection.

    The network alone maps v(fb) to the OTA's differential input, so the OTA
    is T over that ratio. Taking v(out)/v_diff of the voltage-injection run
    instead would add the injected current through the output impedance.
    """
    return np.asarray(gain) * np.asarray(v_fb) / np.asarray(v_diff)


def _crossing(freq, magnitude, level):
    """First frequency where magnitude falls through level, log-interpolated."""
    above = magnitude >= level
    if not above[0]:
        raise MeasureError(f"magnitude starts below {level:g}")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError(f"magnitude never falls below {level:g}")
    k = falls[0]
    x0, x1 = np.log(freq[k]), np.log(freq[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    x = x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)
    return float(np.exp(x)), k


def phase_margin(freq, gain):
    """Phase margin in degrees and crossover frequency of a loop gain T.

    T is positive at low frequency for negative feedback, so the margin is
    180 deg plus its unwrapped phase where |T| = 1.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    crossover, k = _crossing(freq, np.abs(gain), 1.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    w = (np.log(crossover) - np.log(freq[k])) / (np.log(freq[k + 1]) - np.log(freq[k]))
    phase_at = phase[k] + w * (phase[k + 1] - phase[k])
    return 180.0 + phase_at, crossover


def unity_gain_frequency(freq, gain):
    """Frequency where |gain| falls through 1."""
    freq = np.asarray(freq, dtype=float)
    return _crossing(freq, np.abs(np.asarray(gain)), 1.0)[0]


def dc_gain(freq, gain, flatness=0.01):
    """Magnitude of a gain at the lowest frequency of its sweep.

    The sweep must be flat there: over its first decade |gain| may move by
    no more than `flatness` of its first value. A sweep that starts on a
    slope fails instead of reading low, because one pole a decade above the
    start already takes 0.5% off the first point and far more past it.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if freq[-1] < 10 * freq[0]:
        raise MeasureError("the sweep is shorter than a decade")
    if magnitude[0] == 0:
        raise MeasureError("zero gain at the lowest frequency")
    decade = magnitude[freq <= 10 * freq[0] * (1 + 1e-9)]
    spread = np.max(np.abs(decade / magnitude[0] - 1))
    if spread > flatness:
        raise MeasureError(f"gain moves {100 * spread:.2g}% over the first decade from "
                           f"{freq[0]:g} Hz, so the sweep must start lower")
    return float(magnitude[0])


# transient waveforms

def window_mean(time, value, start, stop):
    """Time average of a waveform with uneven steps over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def level_means(time, level, value, average, settling=1):
    """Mean of value over the last `average` seconds of each constant level.

    Runs of equal level shorter than the average (the points on a step's
    ramp) are passed over, and the first `settling` levels are dropped.
    Returns the levels and the means, in the order of the run.
    """
    time = np.asarray(time, dtype=float)
    level = np.round(np.asarray(level, dtype=float), 6)
    bounds = np.concatenate(([0], np.nonzero(np.diff(level))[0] + 1, [level.size]))
    runs = [(first, last - 1) for first, last in zip(bounds[:-1], bounds[1:])
            if time[last - 1] - time[first] >= average]
    if len(runs) <= settling:
        raise MeasureError("no level after the settling run")
    levels, means = [], []
    for first, last in runs[settling:]:
        stop = time[last]
        levels.append(float(level[first]))
        means.append(window_mean(time, value, stop - average, stop))
    return np.array(levels), np.array(means)


def slope_fit(delta, output):
    """Least-squares slope of output against delta."""
    delta = np.asarray(delta, dtype=float)
    if np.unique(delta).size < 2:
        raise MeasureError("need at least two distinct levels")
    return float(np.polyfit(delta, np.asarray(output, dtype=float), 1)[0])


def transfer_fit(delta, output, full_scale):
    """Least-squares slope and largest residual as a share of full scale.

    Returns (slope in output units per delta unit, nonlinearity in percent
    of |slope| * full_scale).
    """
    delta = np.asarray(delta, dtype=float)
    output = np.asarray(output, dtype=float)
    if np.unique(delta).size < 3:
        raise MeasureError("need at least three distinct levels")
    slope, intercept = np.polyfit(delta, output, 1)
    residual = output - (slope * delta + intercept)
    return float(slope), float(100 * np.max(np.abs(residual)) / (abs(slope) * full_scale))


def tone_phasor(time, value, frequency, start, periods):
    """Tone at `frequency` over whole periods from start, as a complex amplitude.

    The phase is taken against sin(2 pi f (t - start)), so a tone that lags
    a sine starting at `start` has a negative angle.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number")
    stop = start + periods / frequency
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the run is shorter than the periods asked for")
    stop = min(stop, time[-1])
    points = 64 * int(periods) * 16
    grid = np.linspace(start, stop, points, endpoint=False)
    sample = np.interp(grid, time, np.asarray(value, dtype=float))
    phase = 2 * np.pi * frequency * (grid - start)
    sine = 2 * np.mean(sample * np.sin(phase))
    cosine = 2 * np.mean(sample * np.cos(phase))
    return complex(sine, cosine)


def harmonic_phasors(time, value, frequency, start, periods, harmonics, points_per_period=4096):
    """Tones at whole multiples of `frequency` over whole periods from start.

    Returns one complex amplitude for each of `harmonics`, against
    sin(2 pi k f (t - start)) as in tone_phasor. The waveform is resampled
    on an even grid fine enough for the highest harmonic asked for.
    """
    harmonics = np.asarray(harmonics)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number")
    if harmonics.size == 0 or np.any(harmonics < 1) or np.any(harmonics != np.round(harmonics)):
        raise MeasureError("harmonics must be whole numbers from 1")
    if 2 * np.max(harmonics) >= points_per_period:
        raise MeasureError("too few points a period for the highest harmonic")
    time = np.asarray(time, dtype=float)
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the run is shorter than the periods asked for")
    count = int(periods) * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    sample = np.interp(grid, time, np.asarray(value, dtype=float))
    spectrum = np.fft.rfft(sample) / count
    bins = (harmonics * int(periods)).astype(int)
    # value = Im(c e^(j w t)) puts c / (2j) in the bin of +w
    return 2j * spectrum[bins]


def running_mean(time, value, window, points=200):
    """Mean of a waveform with uneven steps over the window before each point
    of an even grid, `points` to a window, from time[0] + window to the end.

    Over one carrier period this leaves the baseband level without the
    commutator's ripple and clock spikes.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if window <= 0 or time[-1] - time[0] < window:
        raise MeasureError("the run is shorter than the averaging window")
    step = window / points
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    if grid[-1] > time[-1]:
        grid = grid[:-1]
    sample = np.interp(grid, time, value)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (sample[1:] + sample[:-1]) * step)))
    return grid[points:], (area[points:] - area[:-points]) / window


def crossings(time, value, level):
    """Times where value passes level, with +1 for a rise and -1 for a fall."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        edges.append((float(t), 1 if above[k + 1] else -1))
    return edges


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of the tone at `frequency` over whole periods from start."""
    return abs(tone_phasor(time, value, frequency, start, periods))


def settle_time(time, value, final, tolerance):
    """Last time value lies outside final * (1 +- tolerance).

    Fails where the run ends outside that band, since a signal that never
    arrives must not read as settled.
    """
    return settle_within(time, value, final, abs(final) * tolerance)


def settle_within(time, value, final, band):
    """Last time value lies outside final +- band, with the same failure."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasureError("the run ends outside the settling band")
    if not outside.any():
        return float(time[0])
    k = np.nonzero(outside)[0][-1]
    # the crossing into the band, between step k and k+1
    v0, v1 = value[k] - final, value[k + 1] - final
    edge = band if v0 > 0 else -band
    return float(time[k] + (edge - v0) * (time[k + 1] - time[k]) / (v1 - v0))


# noise of a chopped channel

def demodulated_density(frequency, density, carrier, least_harmonic=15, fall_db=20.0):
    """Density that a square-wave commutator folds from the carrier's odd harmonics.

    density is the .noise spectrum in V/rtHz at f, 3f, 5f and so on. The
    square wave weighs harmonic k by 4/(pi k) and the in-phase parts of both
    sidebands fold together, so each adds 8/(pi^2 k^2) of its power. The sum
    stops once the density has fallen fall_db below its value at the carrier,
    and not before least_harmonic. Returns the density at baseband and the
    last harmonic summed.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size == 0 or frequency.shape != density.shape:
        raise MeasureError("harmonics and densities do not pair up")
    harmonic = frequency / carrier
    odd = np.arange(1, 2 * harmonic.size, 2)
    if not np.allclose(harmonic, odd, rtol=0, atol=1e-6):
        raise MeasureError("the spectrum is not taken at 1, 3, 5, ... times the carrier")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    fallen = (density <= density[0] * 10 ** (-fall_db / 20)) & (odd >= least_harmonic)
    if not fallen.any():
        raise MeasureError(f"the density has not fallen {fall_db:g} dB by harmonic {odd[-1]}")
    last = int(np.argmax(fallen))
    power = np.sum(8 / (np.pi * odd[:last + 1]) ** 2 * density[:last + 1] ** 2)
    return float(np.sqrt(power)), int(odd[last])


# parts of a device's noise that ngspice writes beside its total: the kit's
# PSP transistors, its r3_cmc resistors, and plain resistors
NOISE_PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain",
               "rgate", "rjund", "rjuns", "rsource", "rwell", "body", "end", "thermal", "1overf")


def noise_sources(names, values, total, tolerance=0.01):
    """Each device's output density in a written noise run, by instance path.

    ngspice writes a device's total under its own name and the parts of it
    under that name with a suffix of NOISE_PARTS, which are left out. The
    path drops the leading model letter and the kit's inner device
    (xchip.xcharge.xm1a for onoise_n.xchip.xcharge.xm1a.nsg13_lv_pmos). The
    totals must add up to the run's total, in power, within tolerance, so a
    part of an unknown name fails rather than counting twice.
    """
    part = re.compile(r"_(" + "|".join(NOISE_PARTS) + r")$")
    power = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum" or part.search(name):
            continue
        path = re.sub(r"^onoise_([a-z]\.)?", "", name)
        path = re.sub(r"\.(nsg13_lv_[np]mos|nr1|r1)$", "", path)
        if path in power:
            raise MeasureError(f"{name}: a second source on {path}")
        power[path] = values[:, index] ** 2
    if not power:
        raise MeasureError("the noise run holds no device")
    if np.any(np.abs(sum(power.values()) - total ** 2) > tolerance * total ** 2):
        raise MeasureError("the devices' noise does not add up to the run's total")
    return {path: np.sqrt(value) for path, value in power.items()}


def change_pct(reference, other):
    """Size of the relative change from reference to other, in percent."""
    if reference == 0:
        raise MeasureError("reference is zero")
    return float(100 * abs(other - reference) / abs(reference))
