"""Oscillator frequency against codes and temperature, fitted to measured tuning points."""

import math

import numpy as np

BANDS = 32
FINE_UNITS = 64
PROP_UNITS = 2
TRACK_UNITS = 32
TRACK_CENTRE = 16
SWEEPS = 20
# runs that disagree by more than this rms are fitted apart (CodeTable._staged)
AGREEMENT_HZ = 100e3
# a corrected temperature must meet its own points within this rms, about a quarter of a tracking step
CORRECTION_HZ = 1e6


class TuningError(ValueError):
    pass


def check_codes(band, fine, prop, track):
    if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS and 0 <= prop <= PROP_UNITS and 0 <= track <= TRACK_UNITS):
        raise TuningError(f"codes out of range: band {band}, fine {fine}, prop {prop}, track {track}")


def _filled(values, known, name):
    """values at every code, interpolated in code between measured ones and extended by the nearest step."""
    codes = np.flatnonzero(known)
    if codes.size < 2:
        raise TuningError(f"the tuning points cover fewer than two {name} codes")
    everywhere = np.arange(values.size)
    filled = np.interp(everywhere, codes, values[codes])
    low, high = codes[0], codes[-1]
    below, above = filled[codes[1]] - filled[low], filled[high] - filled[codes[-2]]
    filled[:low] = filled[low] - below * (low - everywhere[:low]) / (codes[1] - low)
    filled[high + 1:] = filled[high] + above * (everywhere[high + 1:] - high) / (high - codes[-2])
    return filled


def checked_points(points, least=8):
    """Tuning points as a float array of rows band, fine, prop, track, frequency, and their codes as integers."""
    try:
        points = np.asarray(points, float)
    except (TypeError, ValueError):
        raise TuningError("a tuning point is not a number") from None
    if points.ndim != 2 or points.shape[1] != 5 or points.shape[0] < least:
        raise TuningError(f"tuning points must be rows of band, fine, prop, track, frequency, {least} or more")
    if not np.all(np.isfinite(points)) or np.any(points[:, 4] <= 0):
        raise TuningError("a tuning point is not a positive finite number")
    codes = points[:, :4]
    if np.any(codes != np.round(codes)):
        raise TuningError("a tuning code is not a whole number")
    codes = codes.astype(int)
    for band, fine, prop, track in codes:
        check_codes(band, fine, prop, track)
    return points, codes


class CodeTable:
    """Tank of one temperature as 1/f^2 = band[b] + scale[b] * (fine[f] + prop[p]) + track[t].

    1/f^2 is linear in the tank capacitance, so the groups add there. The scale of each band carries the
    change of the varactor groups' capacitance with the swing, which differs from band to band."""

    def __init__(self, points):
        points, codes = checked_points(points)
        self.points = points
        band, fine, prop, track = codes.T
        self._joint(points, codes)
        if self.residual_hz <= AGREEMENT_HZ:
            return
        sweep = ((fine == 0) & (prop == 0)) | ((fine == FINE_UNITS) & (prop == PROP_UNITS))
        if np.count_nonzero(sweep) >= 4 and np.count_nonzero(~sweep) >= 8:
            self._staged(points, codes, sweep)

    def _staged(self, points, codes, sweep):
        """Band sweeps and the detail runs on one band, fitted apart.

        A band sweep reads each band a few nanoseconds after its step, while the tail current that the band trims
        is still settling, so its readings are offset by megahertz in the sweep's direction, and differently in
        the upward and the downward sweep. The group tables therefore come from the detail runs alone, with a
        level of their own and a drift linear in the order of their points, which takes up most of the bank nodes'
        slow settling over the run, and each band's level is the mean of its sweep readings less those tables. The band
        scales stay at one, since a varactor's capacitance adds the same 1/f^2 in every band to first order."""
        inverse = points[:, 4] ** -2.0
        band, fine, prop, track = codes.T
        detail = ~sweep
        seen = {name: np.zeros(size, bool) for name, size in (("fine", FINE_UNITS + 1), ("prop", PROP_UNITS + 1),
                                                               ("track", TRACK_UNITS + 1))}
        for name, column in (("fine", fine), ("prop", prop), ("track", track)):
            seen[name][column[detail]] = True
        levels = sorted(set(band[detail].tolist()))
        reference = {"fine": int(np.flatnonzero(seen["fine"])[0]), "prop": int(np.flatnonzero(seen["prop"])[0]),
                     "track": int(min(np.flatnonzero(seen["track"]), key=lambda code: abs(code - TRACK_CENTRE)))}
        columns = [("level", code) for code in levels] + [("drift", 0)]
        columns += [(name, int(code)) for name in ("fine", "prop", "track") for code in np.flatnonzero(seen[name])
                    if code != reference[name]]
        position = {column: index for index, column in enumerate(columns)}
        rows = np.flatnonzero(detail)
        matrix = np.zeros((rows.size, len(columns)))
        for row_index, row in enumerate(rows):
            matrix[row_index, position[("level", int(band[row]))]] = 1.0
            matrix[row_index, position[("drift", 0)]] = (row_index - (rows.size - 1) / 2) / rows.size
            for name, column in (("fine", fine), ("prop", prop), ("track", track)):
                key = (name, int(column[row]))
                if key in position:
                    matrix[row_index, position[key]] = 1.0
        solution, _, rank, _ = np.linalg.lstsq(matrix, inverse[rows], rcond=None)
        if rank < len(columns):
            raise TuningError("the detail runs do not separate the groups")
        tables = {}
        for name, size in (("fine", FINE_UNITS + 1), ("prop", PROP_UNITS + 1), ("track", TRACK_UNITS + 1)):
            table = np.zeros(size)
            for code in np.flatnonzero(seen[name]):
                if code != reference[name]:
                    table[code] = solution[position[(name, int(code))]]
            tables[name] = _filled(table, seen[name], name)

        groups = tables["fine"][fine] + tables["prop"][prop] + tables["track"][track]
        band_level = np.zeros(BANDS)
        known = np.zeros(BANDS, bool)
        for code in range(BANDS):
            mine = sweep & (band == code)
            if np.any(mine):
                band_level[code] = np.mean(inverse[mine] - groups[mine])
                known[code] = True
        for code in levels:
            if not known[code]:
                band_level[code] = solution[position[("level", code)]]
                known[code] = True
        self.band = _filled(band_level, known, "band")
        self.fine, self.prop, self.track = tables["fine"], tables["prop"], tables["track"]
        self.scale = np.ones(BANDS)
        self.band = self.band + self.track[TRACK_CENTRE]
        self.track = self.track - self.track[TRACK_CENTRE]
        found = np.array([self.frequency(*row) for row in codes])
        self.residual_hz = float(np.sqrt(np.mean((found - points[:, 4]) ** 2)))

    def _joint(self, points, codes):
        inverse = points[:, 4] ** -2.0
        band, fine, prop, track = codes.T

        seen = {"band": np.zeros(BANDS, bool), "fine": np.zeros(FINE_UNITS + 1, bool),
                "prop": np.zeros(PROP_UNITS + 1, bool), "track": np.zeros(TRACK_UNITS + 1, bool)}
        for name, column in (("band", band), ("fine", fine), ("prop", prop), ("track", track)):
            seen[name][column] = True
        reference = {"fine": int(np.flatnonzero(seen["fine"])[0]), "prop": int(np.flatnonzero(seen["prop"])[0]),
                     "track": int(min(np.flatnonzero(seen["track"]), key=lambda code: abs(code - TRACK_CENTRE)))}
        columns = {"band": [code for code in range(BANDS) if seen["band"][code]]}
        for name in ("fine", "prop", "track"):
            columns[name] = [code for code in np.flatnonzero(seen[name]) if code != reference[name]]
        offsets, start = {}, 0
        for name in ("band", "fine", "prop", "track"):
            offsets[name] = start
            start += len(columns[name])
        index = {name: {code: offsets[name] + position for position, code in enumerate(columns[name])}
                 for name in columns}
        one_hot = np.zeros((points.shape[0], start))
        for name, column in (("band", band), ("fine", fine), ("prop", prop), ("track", track)):
            for row, code in enumerate(column):
                if code in index[name]:
                    one_hot[row, index[name][code]] = 1.0
        varactor_columns = np.zeros(start, bool)
        varactor_columns[offsets["fine"]:offsets["track"]] = True

        # Gauss-Newton on the additive tables and the band scales together
        varactor_rows = np.any(one_hot[:, varactor_columns] > 0, axis=1)
        counts = np.bincount(band[varactor_rows], minlength=BANDS)
        free = [code for code in range(BANDS) if counts[code] and code != counts.argmax()]
        scale = np.ones(BANDS)
        solution, _, rank, _ = np.linalg.lstsq(one_hot, inverse, rcond=None)
        if rank < start:
            raise TuningError("the tuning points do not separate the groups")
        for _ in range(SWEEPS):
            matrix = one_hot.copy()
            matrix[:, varactor_columns] *= scale[band][:, None]
            varactor = one_hot[:, varactor_columns] @ solution[varactor_columns]
            jacobian = np.hstack([matrix, np.stack([np.where(band == code, varactor, 0.0) for code in free], axis=1)
                                  if free else np.zeros((band.size, 0))])
            norms = np.linalg.norm(jacobian, axis=0)
            if np.any(norms == 0):
                raise TuningError("the tuning points do not separate the groups")
            residual = matrix @ solution - inverse
            update, _, rank, _ = np.linalg.lstsq(jacobian / norms, -residual, rcond=None)
            if rank < jacobian.shape[1]:
                raise TuningError("the tuning points do not separate the groups")
            update /= norms
            solution += update[:start]
            scale[free] += update[start:]
            if np.max(np.abs(update[start:]), initial=0.0) < 1e-12 and np.max(np.abs(update[:start])) < 1e-12 * np.max(
                    np.abs(solution)):
                break
        tables = {}
        for name, size in (("band", BANDS), ("fine", FINE_UNITS + 1), ("prop", PROP_UNITS + 1),
                           ("track", TRACK_UNITS + 1)):
            table = np.zeros(size)
            for code, position in index[name].items():
                table[code] = solution[position]
            tables[name] = table
        varactor = tables["fine"][fine] + tables["prop"][prop]

        self.residual_hz = float(np.sqrt(np.mean((self._frequencies(tables, scale, band, fine, prop, track)
                                                  - points[:, 4]) ** 2)))
        known_scale = np.array([np.any((band == code) & (np.abs(varactor) > 0)) for code in range(BANDS)])
        if known_scale.sum() >= 2:
            scale = _filled(scale, known_scale, "band scale")
        self.band = _filled(tables["band"], seen["band"], "band")
        self.fine = _filled(tables["fine"], seen["fine"], "fine")
        self.prop = _filled(tables["prop"], seen["prop"], "prop")
        self.track = _filled(tables["track"], seen["track"], "track")
        self.scale = scale
        self.band = self.band + self.track[TRACK_CENTRE]
        self.track = self.track - self.track[TRACK_CENTRE]

    @staticmethod
    def _frequencies(tables, scale, band, fine, prop, track):
        varactor = tables["fine"][fine] + tables["prop"][prop]
        inverse = tables["band"][band] + scale[band] * varactor + tables["track"][track]
        return inverse ** -0.5

    def parts(self, band, fine, prop, track):
        """1/f^2 at these codes, with its varactor and tracking terms."""
        varactor = self.scale[band] * (self.fine[fine] + self.prop[prop])
        tracking = self.track[track]
        return self.band[band] + varactor + tracking, varactor, tracking

    def frequency(self, band, fine, prop, track):
        return self.parts(band, fine, prop, track)[0] ** -0.5


class CorrectedTable:
    """A temperature measured at a few codes: the base table's 1/f^2 (u) corrected by
    c0 + c1 u + c2 varactor + c3 tracking + c4 u^2, fitted to its points, so every code keeps the base table's
    detail. The u^2 term lets the end bands drift against the middle ones, which the measured spot points do."""

    def __init__(self, base, points):
        points, codes = checked_points(points, least=5)
        self.points = points
        self.base = base
        parts = np.array([base.parts(*row) for row in codes])
        matrix = np.column_stack((np.ones(len(parts)), parts, parts[:, 0] ** 2))
        norms = np.linalg.norm(matrix, axis=0)
        if np.any(norms == 0):
            raise TuningError("the tuning points at this temperature do not move every group")
        coefficients, _, rank, _ = np.linalg.lstsq(matrix / norms, points[:, 4] ** -2.0 - parts[:, 0], rcond=None)
        if rank < 5:
            raise TuningError("the tuning points at this temperature do not separate the groups and the bands")
        self.coefficients = tuple(float(value) for value in coefficients / norms)
        found = np.array([self.frequency(*row) for row in codes])
        self.residual_hz = float(np.sqrt(np.mean((found - points[:, 4]) ** 2)))

    def frequency(self, band, fine, prop, track):
        inverse, varactor, tracking = self.base.parts(band, fine, prop, track)
        offset, gain, varactor_gain, tracking_gain, curvature = self.coefficients
        return (inverse + offset + gain * inverse + varactor_gain * varactor + tracking_gain * tracking
                + curvature * inverse ** 2) ** -0.5


class MeasuredTuning:
    """Frequency at any code and temperature: a code table at each measured temperature, and the polynomial
    through them in temperature (quadratic with three temperatures). The temperature with the most points (the
    corner's own, where every band is measured) gives the base table, and the others correct it.

    nodes() gives three frequencies and weights() three weights, padded with zeros below three temperatures."""

    def __init__(self, tuning):
        if not isinstance(tuning, list) or not tuning:
            raise TuningError("the tuning must list at least one temperature")
        entries = sorted(tuning, key=lambda entry: float(entry["temperature_c"]))
        self.temperatures = tuple(float(entry["temperature_c"]) for entry in entries)
        if len(set(self.temperatures)) != len(self.temperatures) or len(self.temperatures) > 3:
            raise TuningError("the tuning needs one to three distinct temperatures")
        richest = max(range(len(entries)), key=lambda index: len(entries[index]["points"]))
        base = CodeTable(entries[richest]["points"])
        self.tables = [base if index == richest else CorrectedTable(base, entry["points"])
                       for index, entry in enumerate(entries)]
        for temperature, table in zip(self.temperatures, self.tables):
            if table is not base and not table.residual_hz <= CORRECTION_HZ:
                raise TuningError(f"the correction at {temperature:g} C misses its points by "
                                  f"{table.residual_hz / 1e3:.0f} kHz rms, more than {CORRECTION_HZ / 1e3:.0f} kHz")
        self.polynomials = []
        for index, node in enumerate(self.temperatures):
            others = [other for other_index, other in enumerate(self.temperatures) if other_index != index]
            coefficients = np.poly(others) / np.prod([node - other for other in others])
            self.polynomials.append(tuple(float(value) for value in np.concatenate((np.zeros(3 - len(coefficients)),
                                                                                    coefficients))))
        self._cache = {}

    def weights(self, temperature_c):
        if not math.isfinite(temperature_c):
            raise TuningError("the temperature is not a number")
        found = tuple((square * temperature_c + linear) * temperature_c + constant
                      for square, linear, constant in self.polynomials)
        return found + (0.0,) * (3 - len(found))

    def nodes(self, band, fine, prop, track):
        """Frequency at each measured temperature, for one set of codes (cached)."""
        key = band | fine << 5 | prop << 12 | track << 14
        found = self._cache.get(key)
        if found is None:
            check_codes(band, fine, prop, track)
            found = tuple(table.frequency(band, fine, prop, track) for table in self.tables)
            found += (0.0,) * (3 - len(found))
            self._cache[key] = found
        return found

    def frequency(self, band, fine, prop, track, temperature_c):
        first, second, third = self.weights(temperature_c)
        low, middle, high = self.nodes(band, fine, prop, track)
        return first * low + second * middle + third * high


class LinearTuning:
    """Frequency linear in each group's code around a preset, as the loop bench's stand-ins are fitted."""

    def __init__(self, fitted):
        try:
            self.preset = tuple(int(fitted[name]) for name in ("band", "fine", "track"))
            self.frequency_hz = float(fitted["frequency_hz"])
            self.steps = tuple(float(fitted[f"{name}_step_hz"]) for name in ("band", "fine", "prop", "track"))
        except (KeyError, TypeError, ValueError) as error:
            raise TuningError(f"fitted stand-in parameters are incomplete: {error}") from None
        if not (math.isfinite(self.frequency_hz) and self.frequency_hz > 0 and all(map(math.isfinite, self.steps))):
            raise TuningError("a fitted stand-in parameter is not a finite number")
        self.temperatures = (27.0,)
        self._cache = {}

    def weights(self, temperature_c):
        return (1.0, 0.0, 0.0)

    def nodes(self, band, fine, prop, track):
        key = band | fine << 5 | prop << 12 | track << 14
        found = self._cache.get(key)
        if found is None:
            check_codes(band, fine, prop, track)
            band_step, fine_step, prop_step, track_step = self.steps
            found = (self.frequency_hz + band_step * (band - self.preset[0]) + fine_step * (fine - self.preset[1])
                     + prop_step * (prop - 1) + track_step * (track - self.preset[2]), 0.0, 0.0)
            self._cache[key] = found
        return found

    def frequency(self, band, fine, prop, track, temperature_c=27.0):
        return self.nodes(band, fine, prop, track)[0]
