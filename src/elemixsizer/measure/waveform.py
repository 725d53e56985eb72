import math
import re
from pathlib import Path

# A window counts as whole, and a time point as on the grid, within this fraction of one time step.
# wrdata prints times to 9 significant digits, so before 1.2 us a point sits within 5e-4 of a step
# (a 48th of the LO period) of its true place.
WHOLE_STEPS = 0.01

# An amplitude under this fraction of its column's largest sample is below what 9 printed digits resolve.
RESOLUTION = 1e-8

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf(?:inity)?)", re.IGNORECASE)


class MeasureError(Exception):
    """A problem with one input, reported as one line that names the file or variable."""

    def __init__(self, where, problem):
        self.where = str(where)
        self.problem = problem
        super().__init__(f"{self.where}: {problem}")


def nanoseconds(seconds):
    return f"{seconds * 1e9:.6g} ns"


class Waveform:
    """Columns of one wrdata file on a uniform time grid that starts and ends at the window's edges."""

    def __init__(self, path, time, columns):
        self.path = path
        self.columns = columns
        self.intervals = len(time) - 1
        self.window = time[-1] - time[0]
        self.step = self.window / self.intervals
        self.twiddles = None

    def multiple_of(self, period, what):
        count = round(self.window / period)
        if count < 1:
            raise MeasureError(self.path, f"window of {nanoseconds(self.window)} is shorter than {what} of {nanoseconds(period)}")
        if abs(self.window - count * period) > WHOLE_STEPS * self.step:
            raise MeasureError(self.path, f"window of {nanoseconds(self.window)} ({self.intervals} steps of "
                                          f"{self.step * 1e12:.6g} ps) is not a whole multiple of {what} of {nanoseconds(period)}")
        return count

    def periods(self, frequency, label):
        """The whole number of periods of a tone in the window, which is also the index of its bin."""
        count = round(self.window * frequency)
        if count < 1 or abs(self.window - count / frequency) > WHOLE_STEPS * self.step:
            raise MeasureError(self.path, f"window of {nanoseconds(self.window)} holds {self.window * frequency:.6g} periods "
                                          f"of {label} at {frequency / 1e6:.6g} MHz, not a whole number")
        return count

    def resolves(self, periods, label):
        if self.intervals <= 2 * periods:
            raise MeasureError(self.path, f"too few points: {self.intervals} steps for {periods} periods of {label}, "
                                          "which needs more than two points a period")

    def amplitude(self, name, periods):
        """Single-bin DFT over the window's intervals with a rectangular window, as a peak amplitude."""
        count = self.intervals
        if self.twiddles is None:
            turn = 2 * math.pi / count
            self.twiddles = ([math.cos(turn * index) for index in range(count)],
                             [math.sin(turn * index) for index in range(count)])
        cosines, sines = self.twiddles

        # the phase index steps by the bin modulo the count, so the angle never loses precision
        real = imaginary = 0.0
        position = 0
        values = self.columns[name]
        for index in range(count):
            value = values[index]
            real += value * cosines[position]
            imaginary += value * sines[position]
            position += periods
            if position >= count:
                position -= count
        return 2 * math.hypot(real, imaginary) / count

    def tone(self, name, periods, label):
        """As amplitude, refusing a tone that the file can't resolve, so that no figure becomes inf."""
        value = self.amplitude(name, periods)
        largest = max(map(abs, self.columns[name]))
        if not value > RESOLUTION * largest:
            raise MeasureError(self.path, f"no tone at {label} in {name} (amplitude {value:.3g} V against a largest "
                                          f"sample of {largest:.3g} V)")
        return value

    def mean(self, name):
        """Trapezoidal mean over the window, exact for a periodic signal and for a linear drift."""
        values = self.columns[name]
        return (math.fsum(values[:self.intervals]) + (values[-1] - values[0]) / 2) / self.intervals


def read_table(path, wanted):
    """Rows of the wanted columns of a wrdata file with vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(path, "missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(path, f"unreadable ({error})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    # header
    header = lines[0].split() if lines else []
    if not header or NUMBER.fullmatch(header[0]) or NOT_FINITE.fullmatch(header[0]):
        raise MeasureError(path, "the first line holds no vector names (wrdata writes them after set wr_vecnames)")
    for name in header:
        if header.count(name) > 1:
            raise MeasureError(path, f"column {name} appears {header.count(name)} times")
    for name in wanted:
        if name not in header:
            raise MeasureError(path, f"no column {name} (the header names {' '.join(header)})")
    positions = [header.index(name) for name in wanted]

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(path, f"line {number} holds {len(words)} fields where the header names {len(header)}")
        row = []
        for word in words:
            if NOT_FINITE.fullmatch(word):
                raise MeasureError(path, f"line {number} holds {word}, not a finite number")
            if not NUMBER.fullmatch(word):
                raise MeasureError(path, f"line {number}: '{word}' is not a number")
            value = float(word)
            if not math.isfinite(value):
                raise MeasureError(path, f"line {number}: {word} overflows to inf")
            row.append(value)
        rows.append([row[position] for position in positions])
    return rows


def read_operating_point(path, names):
    """The named vectors of an operating point, which wrdata writes as one row after its plot's scale."""
    rows = read_table(path, names)
    if len(rows) != 1:
        raise MeasureError(path, f"{len(rows)} rows where an operating point has exactly one")
    return dict(zip(names, rows[0]))


def read_waveform(path, names):
    """Reads a wrdata file with vector names and checks that it holds the named columns on a uniform grid."""
    rows = read_table(path, ["time", *names])

    # grid
    if len(rows) < 3:
        raise MeasureError(path, f"too few points ({len(rows)}), a window needs at least 3")
    time, *columns = map(list, zip(*rows))
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise MeasureError(path, "time does not increase from the first point to the last")
    for index, value in enumerate(time):
        if abs(value - (time[0] + index * step)) > WHOLE_STEPS * step:
            raise MeasureError(path, f"line {index + 2}: time {value:.9g} s is off the uniform grid of "
                                     f"{step:.6g} s steps (the vectors must be linearized)")
    return Waveform(path, time, dict(zip(names, columns)))
