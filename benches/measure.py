"""Measurements on ngspice wrdata results for the Davrin signoff benches."""

import math
import re
from pathlib import Path

import numpy as np

# operating point window
OP_SUPPLY_MIN_A = 5e-6
OP_SUPPLY_MAX_A = 80e-6
OP_VOUT_VREF_MAX_V = 20e-3
OP_VREF_MIN_V = 0.15
OP_VREF_MAX_V = 0.45
OP_IIN_VREF_MAX_V = 5e-3

# physical constants
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

HALF_POWER = 1.0 / math.sqrt(2.0)
MIN_SWEEP_ROWS = 10
MIN_TRAN_ROWS = 10

# Time windows are compared with this slack because a window often ends
# exactly at tstop, which the sums of the bench arguments miss by a rounding.
TIME_SLACK = 1e-12

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


class CircuitFailure(MeasureError):
    """The data are sound but the circuit is not in its working state."""


# wrdata reader

def read_wrdata(path, count, complex_values, min_rows=1, max_rows=None):
    path = Path(path)
    width = 3 if complex_values else 2
    columns = width * count
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            kind = "complex" if complex_values else "real"
            plural = "s" if count > 1 else ""
            raise MeasureError(f"{path}: line {number}: {len(tokens)} columns, "
                               f"expected {columns} for {count} {kind} vector{plural}")
        row = []
        for token in tokens:
            if not _NUMBER.fullmatch(token):
                if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                    raise MeasureError(f"{path}: line {number}: {token} value")
                raise MeasureError(f"{path}: line {number}: not a number: {token!r}")
            row.append(float(token))
        rows.append(row)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least {min_rows}")
    if max_rows is not None and len(rows) > max_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at most {max_rows}")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of range")
    scale = data[:, 0]
    vectors = []
    for index in range(count):
        first = index * width
        if not np.array_equal(data[:, first], scale):
            raise MeasureError(f"{path}: scale of vector {index + 1} differs from vector 1")
        if complex_values:
            vectors.append(data[:, first + 1] + 1j * data[:, first + 2])
        else:
            vectors.append(data[:, first + 1].copy())
    return scale, vectors


def check_frequencies(path, freq):
    if freq.size < MIN_SWEEP_ROWS or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequency not positive and increasing")


def read_sweep(path, count, complex_values):
    freq, vectors = read_wrdata(path, count, complex_values, min_rows=MIN_SWEEP_ROWS)
    check_frequencies(path, freq)
    return freq, vectors


def read_transient(path, count):
    # wrdata prints 9 digits, so close time points can repeat
    time, vectors = read_wrdata(path, count, False, min_rows=MIN_TRAN_ROWS)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: zero time span")
    return time, vectors


def read_value(path):
    _, (values,) = read_wrdata(path, 1, False, min_rows=1, max_rows=1)
    return float(values[0])


# operating point

def check_bias(supply_current, vref, where):
    """Bias alive: supply current and vref in their windows."""
    drawn = -supply_current
    if not OP_SUPPLY_MIN_A <= drawn <= OP_SUPPLY_MAX_A:
        raise CircuitFailure(
            f"{where}: supply current {drawn * 1e6:.3g} uA outside "
            f"{OP_SUPPLY_MIN_A * 1e6:g} to {OP_SUPPLY_MAX_A * 1e6:g} uA")
    if not OP_VREF_MIN_V < vref < OP_VREF_MAX_V:
        raise CircuitFailure(
            f"{where}: vref {vref:.4g} V outside {OP_VREF_MIN_V:g} to {OP_VREF_MAX_V:g} V")


def check_operating_point(supply_current, vout, vref):
    check_bias(supply_current, vref, "operating point")
    if not abs(vout - vref) < OP_VOUT_VREF_MAX_V:
        raise CircuitFailure(
            f"operating point: vout - vref is {(vout - vref) * 1e3:.3g} mV, "
            f"limit {OP_VOUT_VREF_MAX_V * 1e3:g} mV")


def check_linear_point(light, supply_current, vout, iin, vref, vdd):
    """A working state at one light level: bias alive, iin held at vref, vout inside the rails."""
    where = f"at {light * 1e9:.4g} nA"
    check_bias(supply_current, vref, where)
    if not abs(iin - vref) < OP_IIN_VREF_MAX_V:
        raise CircuitFailure(f"{where}: iin - vref is {(iin - vref) * 1e3:.3g} mV, "
                             f"limit {OP_IIN_VREF_MAX_V * 1e3:g} mV")
    if not 0.0 < vout < vdd:
        raise CircuitFailure(f"{where}: vout {vout:.4g} V outside the rails 0 to {vdd:g} V")


# frequency response

def falling_crossing(freq, magnitude, level, name, start=0):
    """First frequency at or above freq[start] where magnitude falls through level."""
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude[start:] <= 0):
        raise MeasureError(f"{name} is zero in the sweep")
    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude) - math.log10(level)
    below = np.nonzero(log_magnitude[start + 1:] < 0)[0] + start + 1
    for index in below:
        if log_magnitude[index - 1] >= 0:
            fraction = log_magnitude[index - 1] / (log_magnitude[index - 1] - log_magnitude[index])
            log_cross = log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1])
            return 10.0 ** log_cross, index, fraction
    raise MeasureError(f"{name} never falls through {level:.4g} between "
                       f"{freq[start]:.4g} and {freq[-1]:.4g} Hz")


def magnitude_at(freq, response, at):
    """|response| at the frequency at, log-interpolated."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {at:.4g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("zero response in the sweep")
    return 10.0 ** np.interp(math.log10(at), np.log10(freq), np.log10(magnitude))


def least_rejection(freq, gain, low, high):
    """The least of -20 log10 |gain| over the sweep's points from low to high, and its frequency."""
    if not (freq[0] <= low * (1 + 1e-9) and freq[-1] >= high * (1 - 1e-9)):
        raise MeasureError(f"the sweep does not reach {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    magnitude = np.abs(gain[inside])
    if np.any(magnitude <= 0):
        raise MeasureError("zero response in the sweep")
    worst = int(np.argmax(magnitude))
    return -20.0 * math.log10(magnitude[worst]), float(freq[inside][worst])


def ripple_current(freq, gain, zt, at, ripple):
    """The input current that gives the same vout as a ripple on the supply at the frequency at."""
    return ripple * magnitude_at(freq, gain, at) / magnitude_at(freq, zt, at)


def transconductance(freq, current, at):
    """|current| per volt of drive at the frequency at."""
    return magnitude_at(freq, current, at)


def unity_crossing(freq, gain):
    """First frequency where |gain| falls through 1."""
    f_cross, _, _ = falling_crossing(freq, np.abs(gain), 1.0, "|gain|")
    return f_cross


def bandwidth(freq, response):
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the lowest frequency")
    ratio = magnitude / magnitude[0]
    f_cross, _, _ = falling_crossing(freq, ratio, HALF_POWER, "relative |zt|")
    return f_cross


def peaking_db(response):
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the lowest frequency")
    return max(0.0, 20.0 * math.log10(magnitude.max() / magnitude[0]))


def loop_gain(va, vb, ip):
    """Return ratio from Middlebrook's double injection."""
    if np.any(vb == 0) or np.any(ip == 1):
        raise MeasureError("probe data singular")
    voltage_ratio = -va / vb
    current_ratio = ip / (1.0 - ip)
    denominator = voltage_ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise MeasureError("probe data singular")
    return (voltage_ratio * current_ratio - 1.0) / denominator


def unity_crossings(freq, gain):
    """Every crossing of |gain| through 1, as (frequency, unwrapped phase in degrees)."""
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("|T| is zero in the sweep")
    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = log_magnitude >= 0
    crossings = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossings.append((10.0 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])),
                          phase[index] + fraction * (phase[index + 1] - phase[index])))
    return crossings


def loop_phase(freq, gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A loop with a dominant pole far below the sweep starts near -90 deg, so
    # only a start in the upper half plane (positive feedback) is refused.
    if not -180.0 < phase[0] < 10.0:
        raise MeasureError(
            f"loop gain phase {phase[0]:.1f} deg at {freq[0]:.4g} Hz, not negative feedback")
    return phase


def phase_margin(freq, gain):
    """Least margin in degrees over every unity crossing of |gain|, and the crossover in Hz.

    The crossover is the last crossing, where |gain| falls below 1 for good.
    """
    loop_phase(freq, gain)
    crossings = unity_crossings(freq, gain)
    if not crossings or abs(gain[0]) < 1:
        raise MeasureError(f"|T| never falls through 1 between {freq[0]:.4g} and {freq[-1]:.4g} Hz")
    if abs(gain[-1]) >= 1:
        raise MeasureError(f"|T| still at or above 1 at {freq[-1]:.4g} Hz, the end of the sweep")
    # A phase above 0 deg at a crossing is positive feedback there, which a
    # margin of more than 180 deg would hide behind a lone minimum.
    for frequency, phase in crossings:
        if phase > 0:
            raise MeasureError(f"loop gain phase {phase:.1f} deg at its unity crossing at "
                               f"{frequency:.4g} Hz, positive feedback")
    margin = min(180.0 + phase for _, phase in crossings)
    return margin, crossings[-1][0]


def phase_clearance(freq, gain):
    """Least distance in degrees of the phase from -180 (or +180) wherever |gain| is 1 or more.

    Negative once the phase has passed -180 there: such a loop is only
    conditionally stable, and saturation can make it oscillate.
    """
    phase = loop_phase(freq, gain)
    loud = np.abs(gain) >= 1
    if not np.any(loud):
        raise MeasureError("|T| is below 1 across the sweep")
    return float(np.min(np.minimum(phase[loud] + 180.0, 180.0 - phase[loud])))


def feedback_pole(freq, vfb, vb, reference_hz=300e3):
    if not freq[0] <= reference_hz <= freq[-1]:
        raise MeasureError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz misses {reference_hz:.4g} Hz")
    if np.any(vb == 0):
        raise MeasureError("zero vb in sweep")
    magnitude = np.abs(vfb / vb)
    reference = int(np.argmin(np.abs(np.log(freq / reference_hz))))
    if magnitude[reference] <= 0:
        raise MeasureError("zero feedback response at the reference frequency")
    f_cross, _, _ = falling_crossing(freq, magnitude / magnitude[reference], HALF_POWER,
                                     "relative |vfb/vb|", start=reference)
    return f_cross


# noise

def trapezoid(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def band_rms(freq, density, low, high):
    """RMS over [low, high] of a density given on a frequency sweep."""
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                           f"{low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    log_freq = np.log(freq)
    edges = np.interp(np.log([low, high]), log_freq, density)
    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_density = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return math.sqrt(trapezoid(band_density ** 2, band_freq))


def read_raw(path):
    """Names and values of a real ASCII rawfile written by ngspice's write command."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII rawfile") from None
    lines = text.splitlines()

    def header(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} '{key}' lines, expected one")
        return found[0]

    if header("Flags") != "real":
        raise MeasureError(f"{path}: flags {header('Flags')!r}, expected real")
    try:
        count = int(header("No. Variables"))
        points = int(header("No. Points"))
    except ValueError:
        raise MeasureError(f"{path}: variable or point count is not a number") from None
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path}: no Variables or Values section")
    start = lines.index("Variables:") + 1
    names = []
    for number, line in enumerate(lines[start:start + count], start=start + 1):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: line {number}: not variable {len(names)}")
        names.append(fields[1])
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated variable names")

    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    values = np.empty((points, count + 1))
    for index, token in enumerate(tokens):
        if not _NUMBER.fullmatch(token):
            raise MeasureError(f"{path}: not a number: {token!r}")
        values.flat[index] = float(token)
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    return names, values[:, 1:]


def device_totals(names, prefix):
    """Per-device totals among names that start with prefix, leaving out their parts.

    ngspice lists each noise generator's total and then its parts, whose
    names add a suffix after '.' or '_' (.id, .1overf, _thermal).
    """
    candidates = [name for name in names if name.startswith(prefix)]
    known = set(candidates)

    def is_part(name):
        return any(name[cut] in "._" and name[:cut] in known for cut in range(len(prefix), len(name)))
    return [name for name in candidates if not is_part(name)]


def noise_groups(freq, inoise, onoise, contributions, classify, low, high):
    """Input-referred RMS of each group of output noise contributions over [low, high].

    contributions maps a generator's name to its output density; classify
    names its group. The groups must add up to onoise at every frequency.
    """
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError("noise density not positive")
    gain = onoise / inoise
    power = {}
    for name, density in contributions.items():
        group = classify(name)
        power[group] = power.get(group, 0.0) + np.asarray(density, dtype=float) ** 2
    if not power:
        raise MeasureError("no noise contributions")
    total = sum(power.values())
    error = np.max(np.abs(np.sqrt(total) / onoise - 1.0))
    if error > 1e-3:
        raise MeasureError(f"contributions add up to onoise only within {error:.3g}")
    return {group: band_rms(freq, np.sqrt(value) / gain, low, high) for group, value in power.items()}


def thermal_current_noise(resistance, temp_c, low, high):
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance:.4g} ohm not positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c:g} C below absolute zero")
    return math.sqrt(4.0 * BOLTZMANN * kelvin / resistance * (high - low))


# transient

def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if start < time[0] - TIME_SLACK or stop > time[-1] + TIME_SLACK:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.interp(window_time, time, values)
    return trapezoid(window_values, window_time) / (stop - start)


def square_transimpedance(time, vout, period, step, start):
    """Transimpedance in ohms from a square-wave input, down half first in every period."""
    if not period > 0 or not step > 0:
        raise MeasureError("period and step must be positive")
    first = max(0, math.ceil(start / period - 1e-9))
    last = math.floor((time[-1] + TIME_SLACK) / period) - 1
    if last < first:
        raise MeasureError(f"no whole period between {start:.6g} and {time[-1]:.6g} s")
    values = []
    for number in range(first, last + 1):
        begin = number * period
        down = window_mean(time, vout, begin + 0.3 * period, begin + 0.5 * period)
        up = window_mean(time, vout, begin + 0.8 * period, begin + period)
        values.append((up - down) / step)
    return float(np.mean(values))


def last_exit(time, vout, target, tol, start):
    """Time after which vout stays within tol of target, searching from start."""
    deviation = vout - target
    outside = np.nonzero((np.abs(deviation) > tol) & (time >= start))[0]
    if outside.size == 0:
        raise MeasureError(f"vout never outside {tol:g} V of {target:.4g} V after "
                           f"{start:.6g} s, nothing to time")
    index = outside[-1]
    if index == time.size - 1:
        raise MeasureError(f"vout still outside {tol:g} V of {target:.4g} V at the end of the run")
    edge = tol if deviation[index] > 0 else -tol
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def ready_time(time, vout, final_from, tol, origin=None, final_span=200e-6, drift=0.1):
    """Time from origin until vout stays within tol of its mean from final_from on."""
    if origin is None:
        origin = time[0]
    if not time[0] - TIME_SLACK <= origin < final_from:
        raise MeasureError(f"origin {origin:.6g} s not between the start of the run "
                           f"({time[0]:.6g} s) and final_from ({final_from:.6g} s)")
    if time[-1] - final_from < final_span - TIME_SLACK:
        raise MeasureError(f"run ends {(time[-1] - final_from) * 1e6:.4g} us after "
                           f"{final_from:.6g} s, need {final_span * 1e6:g} us")
    final = window_mean(time, vout, final_from, time[-1])

    # A final window that still moves by a tenth of the band means the run
    # ends before the vref filter's residual has decayed.
    middle = 0.5 * (final_from + time[-1])
    moved = window_mean(time, vout, middle, time[-1]) - window_mean(time, vout, final_from, middle)
    if abs(moved) > drift * tol:
        raise MeasureError(f"vout still moves {moved * 1e3:.3g} mV across the final window "
                           f"from {final_from:.6g} s, run too short")

    # A run in which vout never leaves the band has nothing to time, but one
    # that settles before the origin is ready at the origin.
    if not np.any(np.abs(vout - final) > tol):
        raise MeasureError(f"vout never outside {tol:g} V of {final:.4g} V, nothing to time")
    late = (time >= origin) & (np.abs(vout - final) > tol)
    if not np.any(late):
        return 0.0
    return last_exit(time, vout, final, tol, origin) - origin


def dark_level(time, vout, on, dark_span=20e-6):
    return window_mean(time, vout, on - dark_span, on)


def overload_recovery(time, vout, on, off, tol, dark_span=20e-6, late_span=50e-6,
                      settle=20e-6, swing=0.5):
    """Recovery time in s after off and whether vout swung high during the overload."""
    if not on + settle < off:
        raise MeasureError("overload window too short")
    if time[-1] - late_span < off:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, too close to off at {off:.6g} s")
    dark = dark_level(time, vout, on, dark_span)
    late = window_mean(time, vout, time[-1] - late_span, time[-1])
    if abs(late - dark) > tol:
        raise MeasureError(f"dark level {dark:.4g} V before on and {late:.4g} V at the end "
                           "differ, run too short")
    recovered = last_exit(time, vout, dark, tol, off)

    during = (time >= on + settle) & (time <= off)
    if not np.any(during):
        raise MeasureError("no samples during the overload")
    polarity_ok = bool(np.all(vout[during] > dark + swing))
    return recovered - off, polarity_ok


def overload_ring(time, vout, on, off, tol, dark_span=20e-6, settle=20e-6):
    """How vout comes back past the dark level after off.

    Returns the largest excursion beyond the dark level on the far side from the
    overload, in V, and the number of times vout leaves the tol band on the side
    opposite to its previous excursion. The count starts once vout has crossed the
    dark level, so a slow approach from the overload's side reads 0.
    """
    if not on + settle < off:
        raise MeasureError("overload window too short")
    dark = dark_level(time, vout, on, dark_span)
    during = window_mean(time, vout, on + settle, off)
    if abs(during - dark) <= tol:
        raise MeasureError(f"vout {during:.4g} V during the overload is within {tol:g} V "
                           f"of its dark level {dark:.4g} V")
    side = 1.0 if during > dark else -1.0

    after = time > off
    deviation = side * (vout[after] - dark)
    crossed = np.nonzero(deviation <= 0)[0]
    if crossed.size == 0:
        return 0.0, 0
    deviation = deviation[crossed[0]:]

    excursion = max(0.0, float(-deviation.min()))
    count = 0
    last = 1.0
    for value in deviation:
        if abs(value) > tol:
            current = 1.0 if value > 0 else -1.0
            if current != last:
                count += 1
                last = current
    return excursion, count


# linearity

def linearity(light, vout, at, span, top):
    """Chord of vout from light at to the level that puts vout at top, against the slope at at.

    Returns the chord's error in parts (chord / local - 1), the full-scale level in A,
    and the local slope in ohms, taken as a central difference over at +- span.
    """
    if not span > 0:
        raise MeasureError("span must be positive")
    if light.size < 3 or np.any(np.diff(light) <= 0):
        raise MeasureError("light levels not increasing")
    if not light[0] <= at - span or not at + span <= light[-1]:
        raise MeasureError(f"light levels {light[0]:.4g} to {light[-1]:.4g} A miss "
                           f"{at:.4g} +- {span:.4g} A")
    above = np.nonzero(vout >= top)[0]
    if above.size == 0:
        raise MeasureError(f"vout never reaches {top:g} V, largest {vout.max():.4g} V")
    last = above[0]
    if last == 0 or light[last - 1] < at + span:
        raise MeasureError(f"vout reaches {top:g} V at {light[last]:.4g} A, "
                           f"below {at + span:.4g} A")
    if np.any(np.diff(vout[:last + 1]) <= 0):
        raise MeasureError(f"vout not rising with light below {top:g} V")

    rising = slice(0, last + 1)
    low, middle, high = np.interp([at - span, at, at + span], light[rising], vout[rising])
    local = (high - low) / (2 * span)
    fraction = (top - vout[last - 1]) / (vout[last] - vout[last - 1])
    full_scale = light[last - 1] + fraction * (light[last] - light[last - 1])
    chord = (top - middle) / (full_scale - at)
    return chord / local - 1.0, full_scale, local


def last_half_mean(time, values):
    return window_mean(time, values, 0.5 * (time[0] + time[-1]), time[-1])


# range switching

def switch_settling(time, vout, edge, settled_from, settled_to, tol, drift=0.1):
    """Time from edge until vout stays within tol of its mean over [settled_from, settled_to].

    Returns the time in s and that settled level. The search stops at settled_to,
    so a later edge in the same run is not counted.
    """
    if not edge < settled_from < settled_to:
        raise MeasureError(f"edge {edge:.6g} s, settled window {settled_from:.6g} to "
                           f"{settled_to:.6g} s out of order")
    final = window_mean(time, vout, settled_from, settled_to)
    middle = 0.5 * (settled_from + settled_to)
    moved = window_mean(time, vout, middle, settled_to) - window_mean(time, vout, settled_from, middle)
    if abs(moved) > drift * tol:
        raise MeasureError(f"vout still moves {moved * 1e3:.3g} mV across the settled window "
                           f"from {settled_from:.6g} s")

    before = np.nonzero((time >= edge) & (time <= settled_to) & (np.abs(vout - final) > tol))[0]
    if before.size == 0:
        raise MeasureError(f"vout never outside {tol:g} V of {final:.4g} V after {edge:.6g} s, "
                           "nothing to time")
    index = before[-1]
    deviation = vout - final
    edge_level = tol if deviation[index] > 0 else -tol
    fraction = (deviation[index] - edge_level) / (deviation[index] - deviation[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]) - edge, final


# logic waveforms at transistor level

def logic_edges(time, wave, threshold, start, stop=None):
    """Crossings of threshold after start (and before stop), as (time, +1 rising or -1 falling)."""
    stop = time[-1] if stop is None else stop
    above = wave > threshold
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
        at = time[index] + fraction * (time[index + 1] - time[index])
        if start <= at <= stop:
            edges.append((at, 1 if above[index + 1] else -1))
    return edges


def first_edge(time, wave, threshold, start, direction, name, stop=None):
    for at, sense in logic_edges(time, wave, threshold, start, stop):
        if sense == direction:
            return at
    kind = "rising" if direction > 0 else "falling"
    raise CircuitFailure(f"no {kind} edge of {name} after {start:.6g} s")


def intervals_above(time, wave, threshold):
    """The spans of time during which wave is above threshold, edges interpolated."""
    spans, start = [], time[0] if wave[0] > threshold else None
    for at, sense in logic_edges(time, wave, threshold, time[0]):
        if sense > 0:
            start = at
        else:
            spans.append((start, at))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def overlap_time(time, first, second, threshold):
    """Time during which both waves are above threshold."""
    total = 0.0
    for start, stop in intervals_above(time, first, threshold):
        for other_start, other_stop in intervals_above(time, second, threshold):
            total += max(0.0, min(stop, other_stop) - max(start, other_start))
    return total
