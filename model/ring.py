"""The ring's frequency against band and vtune, from the ring bench's tagged lines."""

import bisect
import json
from pathlib import Path

import numpy as np


class BadData(Exception):
    pass


class RingTable:
    """Frequency of each band at a few vtune points, interpolated piecewise linearly in vtune.

    points: (band, vtune, frequency) triples. Every band from 0 to 15 (or of bands, where only some were run)
    needs two or more distinct vtune points, and its frequency must rise with vtune.
    """

    BANDS = 16

    def __init__(self, points, vmid, half_window=0.3, bands=None):
        self.vmid = float(vmid)
        self.half_window = float(half_window)
        table = {}
        for band, vtune, frequency in points:
            if not (np.isfinite(vtune) and np.isfinite(frequency)) or frequency <= 0:
                raise BadData(f"band {band}: vtune {vtune} and frequency {frequency} are not a valid point")
            table.setdefault(int(band), []).append((float(vtune), float(frequency)))
        if missing := sorted(set(range(self.BANDS) if bands is None else bands) - set(table)):
            raise BadData(f"no ring data for band {', '.join(map(str, missing))}")
        if extra := sorted(set(table) - set(range(self.BANDS))):
            raise BadData(f"band {', '.join(map(str, extra))} does not exist")
        self.vtunes, self.frequencies = {}, {}
        for band, rows in table.items():
            rows.sort()
            vtunes = np.array([vtune for vtune, _ in rows])
            frequencies = np.array([frequency for _, frequency in rows])
            if vtunes.size < 2 or np.any(np.diff(vtunes) <= 0):
                raise BadData(f"band {band} needs two or more distinct vtune points")
            if np.any(np.diff(frequencies) <= 0):
                raise BadData(f"band {band}: the frequency does not rise with vtune")
            self.vtunes[band], self.frequencies[band] = vtunes, frequencies

    @classmethod
    def from_log(cls, text, vmid, half_window=0.3):
        """From 'ring: band B vtune V freq F' lines, as the ring bench prints them."""
        points = []
        for number, line in enumerate(text.splitlines(), 1):
            if not line.startswith("ring:"):
                continue
            words = line.split()[1:]
            fields = dict(zip(words[::2], words[1::2]))
            try:
                points.append((int(float(fields["band"])), float(fields["vtune"]), float(fields["freq"])))
            except (KeyError, ValueError):
                raise BadData(f"line {number}: '{line.strip()}' is not 'ring: band B vtune V freq F'") from None
        if not points:
            raise BadData("no 'ring:' line was found")
        return cls(points, vmid, half_window)

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        try:
            return cls([tuple(point) for point in data["points"]], data["vmid"], data.get("half_window", 0.3),
                       bands=data.get("bands"))
        except (KeyError, TypeError) as error:
            raise BadData(f"{path} is not a ring table ({error})") from None

    def to_json(self, **extra):
        points = [[band, float(vtune), float(frequency)] for band in sorted(self.vtunes)
                  for vtune, frequency in zip(self.vtunes[band], self.frequencies[band])]
        return json.dumps({**extra, "vmid": self.vmid, "half_window": self.half_window, "bands": sorted(self.vtunes),
                           "points": points}, indent=1)

    @property
    def window(self):
        return self.vmid - self.half_window, self.vmid + self.half_window

    def frequency(self, band, vtune):
        """Frequency at vtune, linear between points and extended along the end segments."""
        if np.ndim(vtune) == 0:
            vtunes, frequencies, slopes = self._segments(band)
            segment = self._segment(vtunes, vtune)
            return frequencies[segment] + slopes[segment] * (vtune - vtunes[segment])
        vtunes, frequencies = self.vtunes[band], self.frequencies[band]
        vtune = np.asarray(vtune, float)
        segment = np.clip(np.searchsorted(vtunes, vtune) - 1, 0, vtunes.size - 2)
        slope = (frequencies[segment + 1] - frequencies[segment]) / (vtunes[segment + 1] - vtunes[segment])
        return frequencies[segment] + slope * (vtune - vtunes[segment])

    def gain(self, band, vtune):
        """Kvco in Hz/V: the slope of the segment that holds vtune."""
        vtunes, _, slopes = self._segments(band)
        return slopes[self._segment(vtunes, vtune)]

    @staticmethod
    def _segment(vtunes, vtune):
        return min(max(bisect.bisect_left(vtunes, vtune) - 1, 0), len(vtunes) - 2)

    def _segments(self, band):
        # plain floats: the cycle model asks for one point at a time, where numpy's per-call cost dominates
        cache = self.__dict__.setdefault("_cache", {})
        if band not in cache:
            vtunes = [float(value) for value in self.vtunes[band]]
            frequencies = [float(value) for value in self.frequencies[band]]
            slopes = [(frequencies[index + 1] - frequencies[index]) / (vtunes[index + 1] - vtunes[index])
                      for index in range(len(vtunes) - 1)]
            cache[band] = (vtunes, frequencies, slopes)
        return cache[band]

    def range(self, band):
        """Lowest and highest frequency of the band inside the control window."""
        low, high = self.window
        return float(self.frequency(band, low)), float(self.frequency(band, high))

    def vtune_for(self, band, target):
        """vtune at which the band runs at target, or None where it lies outside the control window."""
        low, high = self.window
        f_low, f_high = self.range(band)
        if not f_low <= target <= f_high:
            return None
        grid = np.linspace(low, high, 601)
        return float(np.interp(target, self.frequency(band, grid), grid))

    def margin_pct(self, band, target):
        """How far target lies inside the band's range over the window, as a share of target (negative outside)."""
        f_low, f_high = self.range(band)
        return 100 * min(target - f_low, f_high - target) / target

    def scaled(self, factor):
        """The same ring with every frequency multiplied by factor (a process or model offset)."""
        copy = object.__new__(RingTable)
        copy.vmid, copy.half_window = self.vmid, self.half_window
        copy.vtunes = dict(self.vtunes)
        copy.frequencies = {band: values * factor for band, values in self.frequencies.items()}
        return copy
