import math

import numpy as np

import pipeline

SHORTEST = 16           # points in the shortest record taken
HARMONICS = 9           # THD takes the 2nd to the 9th harmonic


def record_of(values, length):
    """The record as floats; anything but a finite list of the given length fails."""
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise pipeline.InputError("record: not a list of numbers") from None
    if record.ndim != 1 or record.size == 0:
        raise pipeline.InputError("record: expected a non-empty list of numbers")
    if record.size < SHORTEST:
        raise pipeline.InputError(f"record: {record.size} points, at least {SHORTEST} needed")
    if not np.all(np.isfinite(record)):
        raise pipeline.InputError("record: holds a value that is not a finite number")
    if record.size != length:
        raise pipeline.InputError(f"record: {record.size} points where {length} were expected")
    return record


def harmonic_bins(signal, length, count=HARMONICS):
    """Bins of the 2nd to the count-th harmonic, folded into 0 to length/2."""
    bins = []
    for order in range(2, count + 1):
        folded = order * signal % length
        folded = min(folded, length - folded)
        if folded not in (0, signal) and folded not in bins:
            bins.append(folded)
    return bins


def analyse(values, signal, length, full_scale):
    """Spectrum of a coherently sampled sine from one FFT without a window.
    signal is the sine's bin and full_scale the peak amplitude of a
    full-scale sine, in the record's units. DC is neither noise nor a spur.
    Returns the signal's amplitude and level (dBFS), and SNDR, SFDR with the
    worst spur's bin, SNR and THD in dB against the signal."""
    record = record_of(values, length)
    try:
        full_scale = float(full_scale)
    except (TypeError, ValueError):
        full_scale = math.nan
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise pipeline.InputError("full scale must be a positive number")
    if isinstance(signal, bool) or not isinstance(signal, (int, np.integer)):
        raise pipeline.InputError(f"signal bin must be a whole number, not {signal!r}")
    signal = int(signal)
    if not 0 < signal < length / 2:
        raise pipeline.InputError(f"signal bin {signal} outside 1 to {(length - 1) // 2}")
    if math.gcd(signal, length) != 1:
        raise pipeline.InputError(f"signal bin {signal} and length {length} share a factor, "
                                  "so the record repeats and is not coherent")

    # one-sided power of every bin, so that the bins add up to the record's mean square
    spectrum = np.fft.rfft(record) / length
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2

    largest = 1 + int(np.argmax(power[1:]))
    if largest != signal:
        raise pipeline.InputError(f"the largest bin is {largest}, not the signal bin {signal}")

    rest = np.ones(power.size, dtype=bool)
    rest[[0, signal]] = False
    harmonics = np.zeros(power.size, dtype=bool)
    harmonics[harmonic_bins(signal, length)] = True
    spur = int(np.argmax(np.where(rest, power, -1.0)))
    carrier = float(power[signal])
    distortion = float(np.sum(power[harmonics]))
    noise = float(np.sum(power[rest & ~harmonics]))
    amplitude = math.sqrt(2 * carrier)

    def ratio_db(numerator, denominator):
        return 10 * math.log10(numerator / denominator) if denominator > 0 else math.inf

    return {
        "amplitude": amplitude,
        "dbfs": 20 * math.log10(amplitude / full_scale),
        "sndr_db": ratio_db(carrier, noise + distortion),
        "sfdr_db": ratio_db(carrier, float(power[spur])),
        "spur_bin": spur,
        "snr_db": ratio_db(carrier, noise),
        "thd_db": -ratio_db(carrier, distortion),
    }


def fit_sine(values, signal, length):
    """Least-squares sine at the given bin: values = offset + amplitude
    sin(2 pi signal n / length + phase). Returns the three and the fitted
    record."""
    record = record_of(values, length)
    if isinstance(signal, bool) or not isinstance(signal, (int, np.integer)) or not 0 < signal < length / 2:
        raise pipeline.InputError(f"signal bin {signal!r} outside 1 to {(length - 1) // 2}")
    angle = 2 * np.pi * int(signal) * np.arange(length) / length
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(length)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return {"amplitude": math.hypot(sine, cosine), "phase": math.atan2(cosine, sine), "offset": float(offset),
            "fitted": basis @ np.array([sine, cosine, offset])}
