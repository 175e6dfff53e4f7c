# ==============================================================================
# vaskor/ringtable.py   Ring frequency against band and DAC code
# ==============================================================================
import collections
import json
import math
import pathlib

import numpy

BANDS = 8
CODES = 256
COUNT = 195.3e-6        # one frequency-detector count, as a fraction of frequency

# A fall between two adjacent measured codes of a band, in counts of the lower code
Fall = collections.namedtuple("Fall", "band below code counts")


class TableError(ValueError):
    pass


def _code(value, name, limit):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) \
            or not 0 <= value < limit:
        raise TableError(f"{name} must be an integer 0 to {limit - 1}, got {value!r}")
    return int(value)


class RingTable:
    """Measured ring frequencies, linear in code between measured codes of a band.

    Each band must hold codes 0 and 255. A measured table may fall with code
    (a DAC under mismatch), and every fall between adjacent measured codes is
    kept in falls and named by messages(). A measure callback (band, code) ->
    Hz, where given, is called for a code that was not measured, and its
    result is kept.
    """

    def __init__(self, points, measure=None):
        self.points = {}
        self.measure = measure
        self.whole = None
        self.falls = []
        for key, hertz in dict(points).items():
            band, code = key
            self._add(_code(band, "band", BANDS), _code(code, "code", CODES), hertz)
        self.check()

    def _add(self, band, code, hertz):
        try:
            hertz = float(hertz)
        except (TypeError, ValueError):
            raise TableError(f"band {band} code {code}: {hertz!r} is not a frequency") from None
        if not math.isfinite(hertz) or hertz <= 0:
            raise TableError(f"band {band} code {code}: frequency {hertz} is not finite and positive")
        self.points[(band, code)] = hertz

    def check(self):
        falls = []
        for band in range(BANDS):
            codes = sorted(code for (b, code) in self.points if b == band)
            if self.measure is None and (not codes or codes[0] != 0 or codes[-1] != CODES - 1):
                raise TableError(f"band {band} lacks code 0 or {CODES - 1} (has {codes})")
            for below, code in zip(codes[:-1], codes[1:]):
                low, high = self.points[(band, below)], self.points[(band, code)]
                if high <= low:
                    falls.append(Fall(band, below, code, (1 - high / low) / COUNT))
        self.falls = falls

    def messages(self):
        """One line for each fall, as the loaders print them."""
        return [f"ring table: band {fall.band} falls at code {fall.code} by {fall.counts:.1f} "
                f"counts (from code {fall.below})" for fall in self.falls]

    def __call__(self, band, code):
        band = _code(band, "band", BANDS)
        code = _code(code, "code", CODES)
        if (band, code) in self.points:
            return self.points[(band, code)]
        if self.measure is not None:
            self._add(band, code, self.measure(band, code))
            self.check()
            return self.points[(band, code)]
        codes = sorted(c for (b, c) in self.points if b == band)
        above = next(c for c in codes if c > code)
        below = max(c for c in codes if c < code)
        low, high = self.points[(band, below)], self.points[(band, above)]
        return low + (high - low) * (code - below) / (above - below)

    def grid(self):
        """Every band's frequency at every code, as eight lists of 256, kept once made.

        Each value is the one that a call gives. A table that measures codes
        as it goes has no whole grid.
        """
        if self.measure is not None:
            raise TableError("a table that measures codes as they are asked for has no grid")
        if self.whole is None:
            self.whole = []
            for band in range(BANDS):
                codes = sorted(code for (b, code) in self.points if b == band)
                row = []
                for below, above in zip(codes[:-1], codes[1:]):
                    low, high = self.points[(band, below)], self.points[(band, above)]
                    row.append(low)
                    row += [low + (high - low) * (code - below) / (above - below)
                            for code in range(below + 1, above)]
                row.append(self.points[(band, codes[-1])])
                self.whole.append(row)
        return self.whole

    def band_range(self, band):
        return self(band, 0), self(band, CODES - 1)

    def scaled(self, factor):
        factor = float(factor)
        if not math.isfinite(factor) or factor <= 0:
            raise TableError(f"scale factor {factor} is not finite and positive")
        return RingTable({key: hertz * factor for key, hertz in self.points.items()})

    def with_codes(self, codes):
        """The same table with the given codes of every band added as points.

        Each added point is the value that a call gives, so no frequency of
        the table changes.
        """
        points = dict(self.points)
        for band in range(BANDS):
            for code in codes:
                points.setdefault((band, _code(code, "code", CODES)), self(band, code))
        return RingTable(points)

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------
    def to_list(self):
        return [[band, code, hertz] for (band, code), hertz in sorted(self.points.items())]

    @classmethod
    def from_list(cls, rows, measure=None):
        points = {}
        for row in rows:
            if not isinstance(row, (list, tuple)) or len(row) != 3:
                raise TableError(f"a ring table row must be [band, code, Hz], got {row!r}")
            points[(row[0], row[1])] = row[2]
        return cls(points, measure)

    @classmethod
    def from_json(cls, path, key="ring"):
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"cannot read the ring table in {path}: {error}") from None
        if not isinstance(data, dict) or key not in data:
            raise TableError(f"{path} has no {key!r} entry")
        return cls.from_list(data[key])


# ------------------------------------------------------------------------------
# Measured die tables
# ------------------------------------------------------------------------------
DIE_KEYS = ("corner", "seed", "sigma_vt", "band", "steps", "ring")


def read_die(path):
    """One die's measured table as the ring mismatch bench writes it.

    Returns the file's keys with ring read into table, steps as
    {(low, high): counts}, and name, the file's stem.
    """
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read the die table in {path}: {error}") from None
    if not isinstance(data, dict):
        raise TableError(f"{path} is not a JSON object")
    missing = [key for key in DIE_KEYS if key not in data]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise TableError(f"{path}: corner must be a name, got {data['corner']!r}")
    steps = {}
    if not isinstance(data["steps"], dict) or not data["steps"]:
        raise TableError(f"{path}: steps must map carries to counts")
    for key, value in data["steps"].items():
        try:
            low, high = (int(part) for part in key.split("-"))
            counts = float(value)
        except (TypeError, ValueError):
            raise TableError(f"{path}: step {key!r}: {value!r} is not a carry and its counts") \
                from None
        if not math.isfinite(counts):
            raise TableError(f"{path}: step {key} is not finite ({counts})")
        steps[(low, high)] = counts
    try:
        table = RingTable.from_list(data["ring"])
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    return dict(data, steps=steps, table=table, name=path.stem)


def worst_step(die):
    """The die's most negative DAC step in counts, and its carry."""
    carry = min(die["steps"], key=die["steps"].get)
    return die["steps"][carry], carry
