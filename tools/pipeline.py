import math

import numpy as np

STAGES = 7
DOUT_BITS = 11          # 9-bit converter plus two bits below its LSB
LSB_PER_VREF = 256      # full scale is 2 Vref over 512 codes
FIT_TURNS = 50          # turns of the two fit steps before g must have settled


class InputError(ValueError):
    pass


def _array(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise InputError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise InputError(f"{name}: holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise InputError(f"{name}: {array.size} values where {length} were expected")
    return array


# DECISIONS

def stage_code(high, low):
    """Thermometer pair of a 1.5-bit stage to D in {-1, 0, +1}."""
    high = np.asarray(high, dtype=int)
    low = np.asarray(low, dtype=int)
    if not (np.isin(high, (0, 1)).all() and np.isin(low, (0, 1)).all()):
        raise InputError("stage decisions must be 0 or 1")
    return high + low - 1


def flash_residue(bits):
    """Three flash decisions (thresholds -Vref/2, 0, +Vref/2) to the mid-bin
    value of the last residue, in units of Vref."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 3 or not np.isin(bits, (0, 1)).all():
        raise InputError("flash decisions must be rows of three bits")
    return (bits.sum(axis=1) - 1.5) * 0.5


# CORRECTION

def correct(codes, last_residue, coefficients):
    """Equation (4) of "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods",
    section II, applied from the last stage to the first:
    D_in = (D_res + alpha3 D_res^3 + alpha1 D) / g."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != len(coefficients):
        raise InputError("one column of stage codes per coefficient set")
    value = _array("last residue", last_residue, codes.shape[0])
    for stage in reversed(range(len(coefficients))):
        c = coefficients[stage]
        for key in ("g", "alpha1", "alpha3"):
            if key not in c or not math.isfinite(c[key]):
                raise InputError(f"stage {stage + 1}: coefficient {key} missing")
        if c["g"] <= 0:
            raise InputError(f"stage {stage + 1}: g must be positive")
        value = (value + c["alpha3"] * value**3 + c["alpha1"] * codes[:, stage]) / c["g"]
    return value


def dout(value):
    """Saturating two's-complement output word, LSB = Vref / 1024."""
    value = _array("converter value", value)
    full = 2 ** (DOUT_BITS - 1)
    return np.clip(np.round(value * full), -full, full - 1).astype(int)


def error_lsb(words, vin, vref):
    """Each output word against the ideal code of its input, in 9-bit LSB."""
    words = _array("output words", words)
    vin = _array("input", vin, words.size)
    if not (math.isfinite(vref) and vref > 0):
        raise InputError("reference must be a positive number")
    scale = 2 ** (DOUT_BITS - 1) // LSB_PER_VREF
    return words / scale - vin / vref * LSB_PER_VREF


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _array("values", values)
    return float(values[np.argmax(np.abs(values))])


def stage_error_lsb(vin, residue, codes, coefficient, gain_before):
    """How far a stage's residue lies from what its input, its decision and its
    fitted coefficients say, by its own correction (r + alpha3 r^3 + alpha1 D)/g
    against its input, divided by the gain of the stages before it and given in
    9-bit LSB. The mean is removed, because a stage offset is a converter offset.
    Input and residue are in units of Vref."""
    vin = _array("stage input", vin)
    residue = _array("stage residue", residue, vin.size)
    codes = _array("stage decisions", codes, vin.size)
    if not np.isin(codes, (-1, 0, 1)).all():
        raise InputError("stage decisions must be -1, 0 or 1")
    for key in ("g", "alpha1", "alpha3"):
        if key not in coefficient or not math.isfinite(coefficient[key]):
            raise InputError(f"coefficient {key} missing")
    if coefficient["g"] <= 0 or not (math.isfinite(gain_before) and gain_before > 0):
        raise InputError("gains must be positive")
    c = coefficient
    estimate = (residue + c["alpha3"] * residue**3 + c["alpha1"] * codes) / c["g"]
    error = (estimate - vin) / gain_before * LSB_PER_VREF
    return error - np.mean(error)


# SELF-MEASUREMENT FIT

def fit_stage(level_dac, residue_dac, level_both, residue_both, cubic, input_dac=None, input_both=None):
    """Least-squares form of the two LMS loops of the modified self-measurement,
    equations (6) and (9) of "A Calibration Technique for Pipelined ADCs Using
    Self-Measurement and Histogram-Based Test Methods", section III-B, each with
    its own offset, and with the input that each conversion sampled:
        D_res + alpha3 D_res^3 + alpha1 D_cal + c1 = g D_in         (zero input, level on the sub-DAC)
        g D_in - alpha1 D_cal - D_res - alpha3 D_res^3 + c2 = 0     (level on both paths)
    D_in is zero in the first step and D_cal in the second unless input_dac
    and input_both give what was sampled. g then enters the first step too, so
    the two steps are solved in turn until g settles.
    All values are in units of Vref."""
    level_dac = _array("levels on the sub-DAC", level_dac)
    residue_dac = _array("residues with the level on the sub-DAC", residue_dac, level_dac.size)
    level_both = _array("levels on both paths", level_both)
    residue_both = _array("residues with the level on both paths", residue_both, level_both.size)
    input_dac = (np.zeros(level_dac.size) if input_dac is None
                 else _array("inputs sampled with the level on the sub-DAC", input_dac, level_dac.size))
    input_both = (level_both if input_both is None
                  else _array("inputs sampled with the level on both paths", input_both, level_both.size))
    needed = 4 if cubic else 3
    for level in (level_dac, level_both):
        distinct = np.unique(np.round(level, 6))
        if distinct.size < needed or not (level.min() < 0 < level.max()):
            raise InputError(f"need {needed} distinct levels of both signs in each step")

    if cubic:
        matrix = np.column_stack([level_dac, residue_dac**3, np.ones_like(level_dac)])
    else:
        matrix = np.column_stack([level_dac, np.ones_like(level_dac)])
    g = 0.0
    for _ in range(FIT_TURNS):
        solution = np.linalg.lstsq(matrix, g * input_dac - residue_dac, rcond=None)[0]
        alpha1 = solution[0]
        alpha3 = solution[1] if cubic else 0.0
        c1 = solution[-1]

        target = residue_both + alpha3 * residue_both**3 + alpha1 * level_both
        settled = g
        g, c2 = np.linalg.lstsq(np.column_stack([input_both, np.ones_like(input_both)]), target, rcond=None)[0]
        if abs(g - settled) < 1e-12:
            break
    else:
        raise InputError(f"the fit's g did not settle in {FIT_TURNS} turns")
    return {"g": float(g), "alpha1": float(alpha1), "alpha3": float(alpha3), "c1": float(c1), "c2": float(c2)}


# STATIC TRANSFER

def fit_transfer(stage_input, residue, decisions, cubic=True):
    """Least-squares fit of a stage's static transfer to equation (4) of "A
    Calibration Technique for Pipelined ADCs Using Self-Measurement and
    Histogram-Based Test Methods", section II, with an offset c:
        g D_in = D_res + alpha3 D_res^3 + alpha1 D + c
    from the input that each conversion sampled, its residue and its decision,
    all in units of Vref. Returns g, alpha1, alpha3, c and the misfit
    referred to the input, rms and largest, in Vref (rms_error, max_error)."""
    stage_input = _array("stage inputs", stage_input)
    residue = _array("residues", residue, stage_input.size)
    decisions = _array("decisions", decisions, stage_input.size)
    if not np.isin(decisions, (-1, 0, 1)).all():
        raise InputError("stage decisions must be -1, 0 or 1")
    if not all(np.any(decisions == d) for d in (-1, 0, 1)):
        raise InputError("need conversions with each decision -1, 0 and +1")
    unknowns = 4 if cubic else 3
    if stage_input.size < unknowns + 2:
        raise InputError(f"need at least {unknowns + 2} conversions, got {stage_input.size}")
    columns = [stage_input, -decisions, -np.ones_like(stage_input)]
    if cubic:
        columns.insert(2, -residue**3)
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, residue, rcond=None)
    if rank < unknowns:
        raise InputError("the conversions do not determine every coefficient")
    g, alpha1 = solution[0], solution[1]
    alpha3 = solution[2] if cubic else 0.0
    c = solution[-1]
    if g <= 0:
        raise InputError("the fitted gain is not positive")
    misfit = (residue + alpha3 * residue**3 + alpha1 * decisions + c) / g - stage_input
    return {"g": float(g), "alpha1": float(alpha1), "alpha3": float(alpha3), "c": float(c),
            "rms_error": float(np.sqrt(np.mean(misfit**2))), "max_error": float(np.max(np.abs(misfit)))}


# LADDER LEVELS

def level_hold(previous, sampled):
    """Fraction of the previous level that the level lines still hold when a
    stage samples the idle code: the least-squares slope of the sampled input
    against the level before it, with an offset for the idle code's own."""
    previous = _array("previous levels", previous)
    sampled = _array("sampled idle inputs", sampled, previous.size)
    if previous.size < 3 or not (previous.min() < 0 < previous.max()):
        raise InputError("need at least three previous levels of both signs")
    slope, _ = np.linalg.lstsq(np.column_stack([previous, np.ones_like(previous)]), sampled, rcond=None)[0]
    return float(slope)


def level_gain(measured, nominal):
    """Mean of each measured level over its nominal value. Levels of both
    signs are needed, so that the idle offset cancels in the mean."""
    measured = _array("measured levels", measured)
    nominal = _array("nominal levels", nominal, measured.size)
    if np.any(nominal == 0):
        raise InputError("a nominal level is zero")
    if not (nominal.min() < 0 < nominal.max()):
        raise InputError("need levels of both signs")
    return float(np.mean(measured / nominal))


# THRESHOLD SEARCH

def bracketed_threshold(low, high, start_low, start_high, resolution):
    """Midpoint of a search's last bracket. Both ends must have left the
    starting window, or the threshold may lie outside it, and the bracket
    must be no wider than the resolution. An end within a hundredth of the
    resolution of the window's counts as not moved, since it comes back
    printed with fewer digits."""
    values = _array("bracket", [low, high, start_low, start_high, resolution])
    low, high, start_low, start_high, resolution = values
    if not start_low < start_high or resolution <= 0:
        raise InputError("the starting window or the resolution is not valid")
    margin = resolution / 100
    if not (start_low + margin < low < high < start_high - margin):
        raise InputError(f"bracket {low:.6g} to {high:.6g} does not lie inside the window "
                         f"{start_low:.6g} to {start_high:.6g}: the threshold may be outside it")
    if high - low > resolution:
        raise InputError(f"bracket {low:.6g} to {high:.6g} is wider than {resolution:.6g}")
    return float((low + high) / 2)


# NOISE

BOLTZMANN = 1.380649e-23


def ktc_noise_uv(capacitance, temperature_c):
    """Differential sampling noise 2kT/C of a pair of capacitors C, rms in uV."""
    capacitance, temperature_c = _array("capacitance and temperature", [capacitance, temperature_c])
    if capacitance <= 0 or temperature_c < -273.15:
        raise InputError("capacitance must be positive and temperature above absolute zero")
    return float(1e6 * math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


# WAVEFORMS

def crossings(time, value, threshold, falling):
    """Times where value crosses threshold in one direction, interpolated."""
    time = _array("time", time)
    value = _array("waveform", value, time.size)
    above = value > threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Waveform values at the given instants; an instant outside the record fails."""
    time = _array("time", time)
    value = _array("waveform", value, time.size)
    instants = _array("instants", instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise InputError("an instant lies outside the simulated record")
    return np.interp(instants, time, value)


def read_table(path, names):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    Returns a dict of columns; every name asked for must be there."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise InputError(f"{path}:{number}: not a number") from None
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not rows:
        raise InputError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds a value that is not a finite number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


# FIXED-POINT CORRECTION OF THE ENGINE
# The engine's arithmetic, step for step: coefficients in signed Q16, the
# back end of stages 3 to 7 and the flash as a weighted sum, stages 2 and 1
# with their cubic terms, an 11-bit word. Python's >> on ints is the floor
# that the RTL's >>> is.

Q16 = 1 << 16


def q16(value):
    """A coefficient as the engine holds it: round half away from zero."""
    if not math.isfinite(value):
        raise InputError("coefficient is not a finite number")
    scaled = value * Q16
    return int(math.floor(scaled + 0.5)) if scaled >= 0 else -int(math.floor(-scaled + 0.5))


def _wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def _saturate(value, bits):
    top = (1 << (bits - 1)) - 1
    return max(-top - 1, min(top, value))


def _mul_q16(a, b):
    return _saturate((a * b + 32768) >> 16, 20)


def engine_weights(coefficients):
    """h = 1/g and the weights that the engine derives from g and alpha1 by
    its rebuild: restoring division of 2^32, then the back end folded from
    the flash up to stage 3, and h alpha1 of stages 1 and 2."""
    if len(coefficients) != STAGES:
        raise InputError(f"need {STAGES} coefficient sets")
    a1 = [q16(c["alpha1"]) for c in coefficients]
    g = [q16(c["g"]) for c in coefficients]
    for k, value in enumerate(g, start=1):
        if value < (1 << 13):
            raise InputError(f"stage {k}: g under 0.125 cannot be divided")
    h = [min((1 << 32) // value, 131071) for value in g]
    weights, flash = [0] * (STAGES + 1), Q16
    for k in range(STAGES, 2, -1):
        flash = _mul_q16(h[k - 1], flash)
        for j in range(STAGES, k, -1):
            weights[j] = _mul_q16(h[k - 1], weights[j])
        weights[k] = _mul_q16(h[k - 1], a1[k - 1])
    return {"h": h, "w": weights, "wf": flash,
            "ws": [_mul_q16(h[0], a1[0]), _mul_q16(h[1], a1[1])],
            "a3": [q16(coefficients[0]["alpha3"]), q16(coefficients[1]["alpha3"])]}


def _cube(x):
    xs = 1023 if x > 131071 else -1024 if x < -131072 else x >> 7
    x2 = _wrap((xs * xs) >> 9, 13)
    return _wrap((x2 * xs) >> 9, 14)


def _cubic(a3, x3):
    a3 = max(-8192, min(8191, a3))
    return _wrap((a3 * x3) >> 9, 20)


def _scale(h, value):
    return _wrap((h * value + 32768) >> 16, 20)


def engine_words(codes, flash_count, shifts, coefficients):
    """Output words of the engine for aligned decisions (one row of seven
    codes a conversion), the flash's count of set comparators and the flash
    shift of each conversion."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[1] != STAGES or not np.isin(codes, (-1, 0, 1)).all():
        raise InputError("codes must be rows of seven values in -1, 0, +1")
    counts = np.asarray(flash_count)
    shifts = np.asarray(shifts)
    if counts.shape != (codes.shape[0],) or not np.isin(counts, (0, 1, 2, 3)).all():
        raise InputError("one flash count of 0 to 3 a conversion")
    if shifts.shape != (codes.shape[0],) or not np.isin(shifts, range(-4, 4)).all():
        raise InputError("one flash shift of -4 to 3 a conversion")
    derived = engine_weights(coefficients)
    w, wf, ws, h, a3 = derived["w"], derived["wf"], derived["ws"], derived["h"], derived["a3"]
    words = []
    for row, count, shift in zip(codes.tolist(), counts.tolist(), shifts.tolist()):
        f16 = 8 * count - 12 + shift
        v3 = _wrap((wf * f16 + 8) >> 4, 20)
        for j in range(3, STAGES + 1):
            v3 = _wrap(v3 + w[j] * row[j - 1], 20)
        y2 = _wrap(v3 + _cubic(a3[1], _cube(v3)), 20)
        v2 = _wrap(_scale(h[1], y2) + ws[1] * row[1], 20)
        y1 = _wrap(v2 + _cubic(a3[0], _cube(v2)), 20)
        v1 = _wrap(_scale(h[0], y1) + ws[0] * row[0], 20)
        words.append(max(-1024, min(1023, (v1 + 32) >> 6)))
    return np.array(words, dtype=int)
