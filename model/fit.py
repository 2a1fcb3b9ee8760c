"""Parameters of the real-number model from the block benches' raw results."""

import math


class FitError(Exception):
    pass


def read_columns(path, columns):
    """Rows of floats from a wrdata file, each with the given number of columns."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                try:
                    values = [float(field) for field in line.split()]
                except ValueError:
                    raise FitError(f"{path}:{number}: not a number in '{line.strip()}'")
                if len(values) != columns:
                    raise FitError(f"{path}:{number}: {len(values)} columns, {columns} expected")
                rows.append(values)
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if not rows:
        raise FitError(f"{path}: no data")
    return rows


def tagged_lines(log, tag, count):
    """The numbers after each line of the log that starts with the tag."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise FitError(f"unreadable '{tag}' line: {line.strip()}")
            if len(values) != count:
                raise FitError(f"'{tag}' line with {len(values)} numbers, {count} expected: {line.strip()}")
            found.append(values)
    if not found:
        raise FitError(f"no '{tag}' line in the log")
    return found


def bisect(function, low, high, steps=100):
    """Root of a function that changes sign between low and high."""
    f_low = function(low)
    f_high = function(high)
    if f_low * f_high > 0:
        raise FitError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def crossing(x, y, level, rising):
    """First x at which y crosses the level, interpolated on log x."""
    for index in range(1, len(x)):
        before, after = y[index - 1], y[index]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            share = (level - before) / (after - before)
            return math.exp(math.log(x[index - 1]) + share * (math.log(x[index]) - math.log(x[index - 1])))
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def stage(frequencies, gains, f_if):
    """Mid-band gain, ac-coupling corner and output pole of an IF stage.

    The corners are the -3 dB points either side of the peak. The mid-band gain is then
    chosen so that the one-pole, one-zero response equals the simulated gain at f_if.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise FitError("stage response needs matching frequency and gain lists")
    peak_index = max(range(len(gains)), key=lambda index: gains[index])
    level = gains[peak_index] / math.sqrt(2.0)
    f_hp = crossing(frequencies[:peak_index + 1], gains[:peak_index + 1], level, rising=True)
    f_lp = crossing(frequencies[peak_index:], gains[peak_index:], level, rising=False)
    gain_at_if = interpolate(frequencies, gains, f_if)
    midband = gain_at_if * math.sqrt(1 + (f_hp / f_if) ** 2) * math.sqrt(1 + (f_if / f_lp) ** 2)
    return 20 * math.log10(midband), f_hp, f_lp


def interpolate(x, y, at):
    """y at x = at, straight between the neighbouring points on log scales."""
    for index in range(1, len(x)):
        if x[index - 1] <= at <= x[index]:
            share = math.log(at / x[index - 1]) / math.log(x[index] / x[index - 1])
            return math.exp(math.log(y[index - 1]) + share * math.log(y[index] / y[index - 1]))
    raise FitError(f"{at:g} lies outside the simulated range")


def two_poles(frequencies, impedance):
    """Two real poles of a transimpedance, from (Z0/|Z|)^2 - 1 = p f^2 + q f^4.

    p = 1/f1^2 + 1/f2^2 and q = 1/(f1 f2)^2, by least squares over the points down to a
    tenth of Z0. 1/f1^2 and 1/f2^2 are then the roots of x^2 - p x + q.
    """
    z0 = impedance[0]
    if z0 <= 0:
        raise FitError("transimpedance must be positive at the lowest frequency")
    s11 = s12 = s22 = b1 = b2 = 0.0
    used = 0
    for f, z in zip(frequencies, impedance):
        if z < 0.1 * z0:
            break
        g = (z0 / z) ** 2 - 1
        u, w = f * f, f ** 4
        s11 += u * u
        s12 += u * w
        s22 += w * w
        b1 += u * g
        b2 += w * g
        used += 1
    if used < 4:
        raise FitError("too few points above a tenth of the low-frequency transimpedance")
    determinant = s11 * s22 - s12 * s12
    p = (b1 * s22 - b2 * s12) / determinant
    q = (s11 * b2 - s12 * b1) / determinant
    discriminant = p * p - 4 * q
    if p <= 0 or q <= 0 or discriminant < 0:
        raise FitError(f"the response is not two real poles (p {p:g}, q {q:g})")
    roots = ((p - math.sqrt(discriminant)) / 2, (p + math.sqrt(discriminant)) / 2)
    return 1 / math.sqrt(roots[1]), 1 / math.sqrt(roots[0])


def square_law_mean(k, step_max, amplitude, points=200):
    """Mean over one cycle of k v^2 / (1 + k v^2 / step_max) for v = amplitude sin(theta)."""
    total = 0.0
    for index in range(points):
        v = amplitude * math.sin(2 * math.pi * (index + 0.5) / points)
        total += k * v * v / (1 + k * v * v / step_max)
    return total / points


def detector(points):
    """Threshold, square-law coefficient and saturated step from (amplitude, DET - REF) points.

    The first point has no tone and gives the threshold step. The smallest tone gives the
    coefficient, with the steady step k a^2 / 2, and the largest the saturation level.
    """
    if len(points) < 3:
        raise FitError("the detector fit needs a quiet point and two tones")
    quiet_amplitude, v_th = points[0]
    if quiet_amplitude > 1e-3:
        raise FitError("the first detector point must have no tone")
    tones = sorted(points[1:])
    small, large = tones[0], tones[-1]
    small_step = v_th - small[1]
    large_step = v_th - large[1]
    if small_step <= 0 or large_step <= small_step:
        raise FitError("the detector step must grow with the tone")
    k = 2 * small_step / small[0] ** 2
    step_max = bisect(lambda s: square_law_mean(k, s, large[0]) - large_step, large_step, large_step * 100)
    worst = max(abs(square_law_mean(k, step_max, amplitude) / (v_th - level) - 1) for amplitude, level in tones)
    return v_th, k, step_max, worst


def slicer(decisions, ramp):
    """Hysteresis, offset, delay and overdrive charge of the slicer.

    decisions holds (overdrive, rise time, fall time) after an overload, and ramp holds
    (rate, rising trip, falling trip). A step of overdrive v past a trip point H decides
    in T0 + Q/(v - H), and a ramp of rate r trips at H + sqrt(2 Q r) + r T0. For a trial H,
    T0 and Q follow from the steps by least squares, and H is then found from the ramp.
    """
    if len(decisions) < 2:
        raise FitError("the slicer fit needs two overdrive steps")
    rate, trip_rise, trip_fall = ramp
    if trip_rise <= trip_fall:
        raise FitError("the rising trip point must lie above the falling one")
    offset = (trip_rise + trip_fall) / 2
    half_width = (trip_rise - trip_fall) / 2
    least_overdrive = min(step[0] for step in decisions)

    def delay_line(h):
        xs = [1 / (step[0] - h) for step in decisions]
        ts = [(step[1] + step[2]) / 2 for step in decisions]
        n = len(xs)
        mean_x, mean_t = sum(xs) / n, sum(ts) / n
        q = sum((x - mean_x) * (t - mean_t) for x, t in zip(xs, ts)) / sum((x - mean_x) ** 2 for x in xs)
        return mean_t - q * mean_x, q

    def ramp_error(h):
        t0, q = delay_line(h)
        return h + math.sqrt(2 * max(q, 0.0) * rate) + rate * max(t0, 0.0) - half_width

    hysteresis = bisect(ramp_error, 0.0, 0.9 * least_overdrive)
    t0, q = delay_line(hysteresis)
    if q <= 0:
        raise FitError("the decision time must fall as the overdrive grows")
    return hysteresis, offset, t0, q


def slicer_fit_error(decisions, hysteresis, t0, q):
    """Worst relative error of T0 + Q/(v - H) against every simulated rise and fall time."""
    if not decisions:
        raise FitError("no overdrive steps to compare")
    worst = 0.0
    for overdrive, rise, fall in decisions:
        if overdrive <= hysteresis:
            raise FitError(f"an overdrive of {overdrive:g} V does not pass the trip point")
        model = t0 + q / (overdrive - hysteresis)
        for simulated in (rise, fall):
            if simulated <= 0:
                raise FitError(f"decision time {simulated:g} s at {overdrive:g} V is not positive")
            worst = max(worst, abs(model / simulated - 1))
    return worst


def limit_level(small_gain, amplitude_in, amplitude_out, points=200):
    """Output limit V of V tanh(g v / V) whose fundamental gives amplitude_out at amplitude_in."""
    linear = small_gain * amplitude_in
    if amplitude_out >= linear:
        raise FitError("no compression: the large-signal gain is not below the small-signal gain")

    def fundamental(v_lim):
        total = 0.0
        for index in range(points):
            theta = 2 * math.pi * (index + 0.5) / points
            total += v_lim * math.tanh(linear * math.sin(theta) / v_lim) * math.sin(theta)
        return 2 * total / points

    return bisect(lambda v: fundamental(v) - amplitude_out, amplitude_out * 0.5, linear * 100)
