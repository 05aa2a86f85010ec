"""Overlapping Allan deviation of the input current from a record of the model

A record holds four header lines, one sample a line in amperes, one conversion apart, and an
end line with the number of samples written:

    # muna allan record
    # period_s 6.0e-05
    # unit A
    # count 18000000
    -1.2345e-12
    3.0e-13
    ...
    # end 18000000

Usage: allan.py RECORD [--csv FILE]
"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

# The only matrix work is small fits (the noise identification and the floor), where OpenBLAS
# threads spin on cores that other runs share; this holds only if numpy is not imported yet.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import allantools  # noqa: E402
import numpy as np  # noqa: E402

TITLE = "# muna allan record"
UNIT = "A"
END = re.compile(r"# end (\d+)")

# No sample of the channel comes near 1 uA, so a larger value is a damaged line, such as an
# exponent that lost a digit.
LARGEST = 1e-6

# Averaging times run in octaves from one period to a quarter of the record. The shortest
# record that we accept gives ten of them, 1 to 512 periods.
LONGEST_FRACTION = 4
MIN_TAUS = 10
MIN_COUNT = LONGEST_FRACTION * 2 ** (MIN_TAUS - 1)

CONFIDENCE = 0.95

# The minimum is searched only where the estimate is firm: at least 10 degrees of freedom, or
# an averaging time of at most an eighth of the record. On a record without drift the least
# value then sits at the last admitted point, which bounds the floor from above.
ADMIT_EDF = 10
ADMIT_FRACTION = 8

# The noise type at each averaging time comes from the lag-1 autocorrelation of at most the
# first 10000 averages, because allantools loops over them in Python. Below 1000 averages the
# type found at the last averaging time with enough of them is kept. In 200 seeded records of
# each, 30 averages took white noise for another type in 19 % and 1/f noise in 71 %, and 1000
# averages in none and 3.5 %.
ID_AVERAGES = 10000
ID_MIN_AVERAGES = 1000

CHUNK = 1 << 24


class RecordError(ValueError):
    pass


@dataclass
class Result:
    taus: np.ndarray
    deviations: np.ndarray
    lows: np.ndarray
    highs: np.ndarray
    alphas: np.ndarray
    edfs: np.ndarray
    admitted: np.ndarray
    min_index: int
    floor_tau_s: float
    turned_up: bool

    @property
    def min_fa(self):
        return 1e15 * self.deviations[self.min_index]

    @property
    def min_low_fa(self):
        return 1e15 * self.lows[self.min_index]

    @property
    def min_high_fa(self):
        return 1e15 * self.highs[self.min_index]

    @property
    def min_tau_s(self):
        return self.taus[self.min_index]

    @property
    def longest_tau_s(self):
        return self.taus[np.flatnonzero(self.admitted)[-1]]

    @property
    def min_at_edge(self):
        return self.min_index == np.flatnonzero(self.admitted)[-1]


def minimum_note(result):
    """What the least admitted deviation is, in a sentence"""
    if result.min_at_edge:
        return (f"the least deviation is the last admitted point, {result.min_fa:.4g} fA at "
                f"{result.min_tau_s:.4g} s, so it is an upper bound on the floor and not a point "
                "where the curve turns up")
    return (f"the least deviation, {result.min_fa:.4g} fA at {result.min_tau_s:.4g} s, lies inside "
            f"the admitted range, which ends at {result.longest_tau_s:.4g} s")


def header_value(line, key, number, path):
    words = line.split()
    if len(words) != 3 or words[:2] != ["#", key]:
        raise RecordError(f"{path}: expected '# {key} VALUE' in the header, found {line.strip()!r}")
    try:
        return number(words[2])
    except ValueError:
        raise RecordError(f"{path}: {key} is not a number: {words[2]!r}") from None


def read_header(handle, path):
    try:
        lines = [handle.readline().decode("ascii") for _ in range(4)]
    except UnicodeDecodeError:
        raise RecordError(f"{path}: the header is not ASCII text") from None
    if lines[0].rstrip("\r\n") != TITLE:
        raise RecordError(f"{path}: the first line is not {TITLE!r}")
    period = header_value(lines[1], "period_s", float, path)
    unit = header_value(lines[2], "unit", str, path)
    count = header_value(lines[3], "count", int, path)
    if not (math.isfinite(period) and period > 0):
        raise RecordError(f"{path}: period_s must be positive, found {period}")
    if unit != UNIT:
        raise RecordError(f"{path}: unit must be {UNIT}, found {unit}")
    return period, count


def read_end(handle, path, start):
    """Offset of the end line and the count that it gives"""
    size = handle.seek(0, os.SEEK_END)
    tail_start = max(0, size - 256)
    handle.seek(tail_start)
    tail = handle.read()
    if not tail.endswith(b"\n"):
        raise RecordError(f"{path}: the last line has no newline, so the record was cut inside it")
    offset = tail_start + tail.rfind(b"\n", 0, len(tail) - 1) + 1
    last = tail[offset - tail_start:].decode("ascii", errors="replace").rstrip("\r\n")
    match = END.fullmatch(last)
    if offset < start or not match:
        raise RecordError(f"{path}: the record has no end line '# end COUNT' (its last line is "
                          f"{last!r}), so it was not finished")
    return offset, int(match[1])


def count_lines(handle, start, stop):
    handle.seek(start)
    lines = 0
    while handle.tell() < stop:
        lines += handle.read(min(CHUNK, stop - handle.tell())).count(b"\n")
    return lines


def read_record(path):
    """Sample period in s and the samples in A"""
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise RecordError(f"{path}: cannot open the record ({error.strerror})") from None

    with handle:
        period, count = read_header(handle, path)
        start = handle.tell()
        stop, written = read_end(handle, path, start)
        lines = count_lines(handle, start, stop)
        if lines != count:
            raise RecordError(f"{path}: the header gives count {count} but the record holds {lines} samples")
        if written != lines:
            raise RecordError(f"{path}: the end line gives {written} samples but the record holds {lines}")

        handle.seek(start)
        try:
            samples = np.loadtxt(handle, dtype=np.float64, comments=None, ndmin=1, max_rows=lines,
                                 encoding="ascii")
        except (ValueError, UnicodeDecodeError) as error:
            raise RecordError(f"{path}: unreadable sample ({error})") from None

    if samples.ndim != 1:
        raise RecordError(f"{path}: more than one value on a sample line")
    if len(samples) != count:
        raise RecordError(f"{path}: {count} sample lines gave {len(samples)} samples")
    bad = np.flatnonzero(~np.isfinite(samples))
    if len(bad):
        raise RecordError(f"{path}: sample {bad[0] + 1} is {samples[bad[0]]}")
    large = np.flatnonzero(np.abs(samples) > LARGEST)
    if len(large):
        raise RecordError(f"{path}: sample {large[0] + 1} is {samples[large[0]]:g} A, beyond "
                          f"{LARGEST * 1e6:g} uA, which no sample of the channel reaches")
    return period, samples


def noise_alpha(samples, m, previous):
    """Power-law exponent of the noise at averaging factor m, from the lag-1 autocorrelation"""
    segment = samples[:m * ID_AVERAGES]
    if len(segment) // m < ID_MIN_AVERAGES:
        return previous
    alpha = allantools.autocorr_noise_id(segment, m, data_type="freq", dmin=0, dmax=2)[0]
    return int(min(2, max(-2, alpha)))


def degrees_of_freedom(alpha, m, phase_count):
    # Greenhall's algorithm has no case for white phase noise within two averaging times of the
    # end of the record; the table of NIST SP 1065 stands in there.
    try:
        return allantools.edf_greenhall(alpha, 2, m, phase_count, overlapping=True, modified=False)
    except NotImplementedError:
        return allantools.edf_simple(phase_count, m, alpha)


def knee(taus, deviations, edfs):
    """Averaging time where a white slope meets a flat floor, inf where no floor shows

    The Allan variance of white noise and a 1/f floor is a / tau + b, whose slope is half of
    white noise's at a / b, so we fit that pair to the points up to the minimum. Each point's
    variance is weighted by its degrees of freedom against the fitted curve, refitted a few times.
    """
    if len(taus) < 2:
        return float(taus[0])
    variances = deviations ** 2
    model = variances
    design = np.column_stack([1 / taus, np.ones_like(taus)])
    for _ in range(5):
        weights = np.sqrt(edfs / 2) / model
        (white, floor), *_ = np.linalg.lstsq(design * weights[:, None], variances * weights, rcond=None)
        model = np.maximum(design @ (white, floor), 1e-3 * variances)
    if floor <= 0:
        return math.inf
    return float(max(white / floor, taus[0]))


def analyse(samples, period):
    """Overlapping Allan deviation in octaves, confidence bounds, the minimum, floor and turn-up"""
    samples = np.asarray(samples, dtype=np.float64)
    if not (math.isfinite(period) and period > 0):
        raise RecordError(f"the sample period must be positive, found {period}")
    if len(samples) and np.all(samples == samples[0]):
        raise RecordError(f"every sample is {samples[0]:g} A, so the record holds no noise")
    if len(samples) < MIN_COUNT:
        raise RecordError(f"{len(samples)} samples are too few: at least {MIN_COUNT} give the "
                          f"{MIN_TAUS} averaging times from 1 to {2 ** (MIN_TAUS - 1)} periods")

    factors = 2 ** np.arange(int(math.log2(len(samples) // LONGEST_FRACTION)) + 1)
    taus, deviations, _, _ = allantools.oadev(samples, rate=1 / period, data_type="freq",
                                              taus=factors * period)
    if len(taus) != len(factors):
        raise RecordError(f"allantools returned {len(taus)} of {len(factors)} averaging times")
    flat = np.flatnonzero(~(deviations > 0))
    if len(flat):
        raise RecordError(f"the deviation is {deviations[flat[0]]} at {factors[flat[0]]} periods, so "
                          "the averages of the record do not vary")

    alphas = []
    edfs = []
    lows = []
    highs = []
    alpha = 0
    for m, deviation in zip(factors, deviations):
        alpha = noise_alpha(samples, int(m), alpha)
        edf = degrees_of_freedom(alpha, int(m), len(samples) + 1)
        low, high = allantools.confidence_interval(deviation, edf, ci=CONFIDENCE)
        alphas.append(alpha)
        edfs.append(edf)
        lows.append(low)
        highs.append(high)
    lows = np.array(lows)
    highs = np.array(highs)
    edfs = np.array(edfs)
    admitted = (edfs >= ADMIT_EDF) | (factors * ADMIT_FRACTION <= len(samples))

    index = int(np.argmin(np.where(admitted, deviations, np.inf)))
    floor_tau = knee(taus[:index + 1], deviations[:index + 1], edfs[:index + 1])

    # The curve has turned up when the 95 % interval of a later point lies wholly above the
    # minimum's interval, so a rise within the scatter of the estimates does not count.
    turned_up = bool(np.any(lows[index + 1:] > highs[index]))
    return Result(taus, deviations, lows, highs, np.array(alphas), edfs, admitted, index, floor_tau,
                  turned_up)


def write_csv(result, path):
    with open(path, "w") as handle:
        handle.write("tau_s,adev_fa,low_fa,high_fa,alpha,edf,admitted\n")
        rows = zip(result.taus, result.deviations, result.lows, result.highs, result.alphas, result.edfs,
                   result.admitted)
        for tau, deviation, low, high, alpha, edf, admitted in rows:
            handle.write(f"{tau:.6e},{1e15 * deviation:.6e},{1e15 * low:.6e},{1e15 * high:.6e},"
                         f"{alpha},{edf:.4g},{int(admitted)}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Overlapping Allan deviation of a MUNA record")
    parser.add_argument("record", help="record of the model, in A")
    parser.add_argument("--csv", help="write tau, the deviation and its 95 %% bounds in fA to this file")
    arguments = parser.parse_args(argv)

    try:
        period, samples = read_record(arguments.record)
        result = analyse(samples, period)
    except RecordError as error:
        print(f"allan: {error}", file=sys.stderr)
        return 1

    if arguments.csv:
        write_csv(result, arguments.csv)
    print(f"min_fa = {result.min_fa:.6g}")
    print(f"min_low_fa = {result.min_low_fa:.6g}")
    print(f"min_high_fa = {result.min_high_fa:.6g}")
    print(f"min_tau_s = {result.min_tau_s:.6g}")
    print(f"floor_tau_s = {result.floor_tau_s:.6g}")
    print(f"longest_tau_s = {result.longest_tau_s:.6g}")
    print(f"min_at_edge = {int(result.min_at_edge)}")
    print(f"turned_up = {int(result.turned_up)}")
    print(minimum_note(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
