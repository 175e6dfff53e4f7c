# ==============================================================================
# vaskor/ringtable.py   Ring frequency against band and DAC code
# ==============================================================================
import json
import math
import pathlib

import numpy

BANDS = 8
CODES = 256


class TableError(ValueError):
    pass


def _code(value, name, limit):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) \
            or not 0 <= value < limit:
        raise TableError(f"{name} must be an integer 0 to {limit - 1}, got {value!r}")
    return int(value)


class RingTable:
    """Measured ring frequencies, linear in code between measured codes of a band.

    Each band must hold codes 0 and 255 and rise with code. A measure callback
    (band, code) -> Hz, where given, is called for a code that was not
    measured, and its result is kept.
    """

    def __init__(self, points, measure=None):
        self.points = {}
        self.measure = measure
        self.whole = None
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
        for band in range(BANDS):
            codes = sorted(code for (b, code) in self.points if b == band)
            if self.measure is None and (not codes or codes[0] != 0 or codes[-1] != CODES - 1):
                raise TableError(f"band {band} lacks code 0 or {CODES - 1} (has {codes})")
            hertz = [self.points[(band, code)] for code in codes]
            falls = [codes[i + 1] for i in range(len(codes) - 1) if hertz[i + 1] <= hertz[i]]
            if falls:
                raise TableError(f"band {band} is not monotonic in code: frequency falls at "
                                 f"code {falls[0]}")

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
