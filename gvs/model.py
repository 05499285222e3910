# ----------------------------------------------------------------------------
# model.py   behavioural model of the vector-modulator phase shifter
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gvs.measure import rms_about_mean, rms_phase_error_deg

CARRIER_HZ = 2.2e9
MAX_GAIN   = 7
STATES     = range(16)
GAIN_CODES = range(8)

# Signed unit weights (wI, wQ) of phase codes 0 to 7; codes 8 to 15 invert both
WEIGHTS = [(13, 0), (12, 5), (9, 9), (5, 12), (0, 13), (-5, 12), (-9, 9), (-12, 5)]

# Segments of each half: units, and the weight magnitude that turns each on
SEGMENT_UNITS      = (5, 4, 3, 1)
SEGMENT_THRESHOLDS = (5, 9, 12, 13)

# VGA units on at each gain code (3 always on, then groups of 1, 1, 2, 3, 3, 5, 6)
VGA_UNITS = (3, 4, 5, 7, 10, 13, 18, 24)

PLUS, MINUS, DUMP = 0, 1, 2
HALVES = ("i", "q")


def unit_weights(state):
    if state not in STATES:
        raise ValueError(f"phase state {state!r} is not 0 to 15")
    weight_i, weight_q = WEIGHTS[state % 8]
    sign = -1 if state >= 8 else 1
    return sign * weight_i, sign * weight_q


def segment_signs(weight):
    """+1, -1 or 0 (dumped) for each segment of a half carrying weight."""
    signs = []
    for threshold in SEGMENT_THRESHOLDS:
        if abs(weight) < threshold:
            signs.append(0)
        else:
            signs.append(1 if weight > 0 else -1)
    return signs


def active_units(state):
    """Units whose switches connect them to the VM tank, both halves."""
    return sum(units for weight in unit_weights(state)
               for units, sign in zip(SEGMENT_UNITS, segment_signs(weight)) if sign)


def rc_hybrid(frequency_hz, resistance, capacitance):
    """Unloaded RC-CR hybrid outputs per volt at its input, Q/I = j w R C."""
    wrc = 2j * np.pi * np.asarray(frequency_hz, dtype=float) * resistance * capacitance
    return 1 / (1 + wrc), wrc / (1 + wrc)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Name and shape of each block figure; F is the number of frequency points.
# Halves are ordered I, Q and gain codes 0 to 7.
FIGURES = {
    "hybrid_i":         (),        # hybrid outputs per volt of source EMF, baluns as load
    "hybrid_q":         (),
    "chain_gain":       (2,),      # VM gate voltage per volt at the balun gate
    "chain_feedback":   (2,),      # gate voltage per tank volt per signed unit
    "unit_current":     (2,),      # short-circuit tank current per gate volt, per unit
    "segment_error":    (2, 4),    # relative error of each segment's units
    "segment_common":   (2, 4),    # current alike in plus and minus, per gate volt
    "feedthrough":      (2,),      # current with the half's segments dumped
    "tank_admittance":  (8,),      # VM tank admittance with no unit switched to it
    "unit_admittance":  (),        # admittance that each switched unit adds
    "vga_gain":         (8,),      # output per VM tank volt
}

# Standard deviations under the kit's mismatch
MISMATCH_KEYS = ("hybrid_ratio_db", "hybrid_ratio_deg", "chain_ratio_db", "chain_ratio_deg",
                 "unit_gain_pct", "unit_phase_deg")


@dataclass
class Parameters:
    frequency_hz: np.ndarray
    figures: dict
    mismatch: dict = field(default_factory=dict)

    def __getattr__(self, name):
        figures = self.__dict__.get("figures", {})
        if name in figures:
            return figures[name]
        raise AttributeError(name)


def parameters_from_blocks(frequency, hybrid_i, hybrid_q, chain, core):
    """Parameters from the block runs.

    chain maps (state, 'drive' or 'inject') at states 0 and 4 to gate_i,
    gate_q and tank. core maps each VM run (vm_{half}_dump,
    vm_{half}_{segment}_{plus|minus}) and VGA run (vga_{code}) to gate, tank,
    output and impedance (tank volts per ampere into the tank).
    """
    frequency = np.asarray(frequency, dtype=float)

    def current(name):
        run = core[name]
        return run["tank"] / (run["gate"] * run["impedance"])

    def admittance(name):
        return 1 / core[name]["impedance"]

    # VM units, segments and feedthrough
    unit_current, error, common, feedthrough = [], [], [], []
    loading = []
    empty = admittance("vm_i_dump")
    for half in HALVES:
        dumped = current(f"vm_{half}_dump")
        plus = [current(f"vm_{half}_{segment}_plus") - dumped for segment in range(4)]
        minus = [current(f"vm_{half}_{segment}_minus") - dumped for segment in range(4)]
        swing = [(p - m) / 2 for p, m in zip(plus, minus)]
        unit = sum(swing) / sum(SEGMENT_UNITS)
        unit_current.append(unit)
        error.append([s / (units * unit) - 1 for s, units in zip(swing, SEGMENT_UNITS)])
        common.append([(p + m) / 2 for p, m in zip(plus, minus)])
        feedthrough.append(dumped)
        for segment, units in enumerate(SEGMENT_UNITS):
            for mode in ("plus", "minus"):
                loading.append((admittance(f"vm_{half}_{segment}_{mode}") - empty) / units)
    unit_admittance = np.mean(loading, axis=0)

    # VGA: state 0 switches 13 units to the tank
    switched = active_units(0)
    tank = [admittance(f"vga_{code}") - switched * unit_admittance for code in GAIN_CODES]
    vga = [core[f"vga_{code}"]["output"] / core[f"vga_{code}"]["tank"] for code in GAIN_CODES]

    # Chain: state 0 switches 13 I units plus, state 4 13 Q units plus
    feedback_i = chain[(0, "inject")]["gate_i"] / (13 * chain[(0, "inject")]["tank"])
    feedback_q = chain[(4, "inject")]["gate_q"] / (13 * chain[(4, "inject")]["tank"])
    gain_i = chain[(0, "drive")]["gate_i"] - 13 * feedback_i * chain[(0, "drive")]["tank"]
    gain_q = chain[(4, "drive")]["gate_q"] - 13 * feedback_q * chain[(4, "drive")]["tank"]

    figures = {"hybrid_i": np.asarray(hybrid_i), "hybrid_q": np.asarray(hybrid_q),
               "chain_gain": np.array([gain_i, gain_q]),
               "chain_feedback": np.array([feedback_i, feedback_q]),
               "unit_current": np.array(unit_current), "segment_error": np.array(error),
               "segment_common": np.array(common), "feedthrough": np.array(feedthrough),
               "tank_admittance": np.array(tank), "unit_admittance": unit_admittance,
               "vga_gain": np.array(vga)}
    return Parameters(frequency, figures)


def _carrier(parameters):
    matches = np.flatnonzero(np.isclose(parameters.frequency_hz, CARRIER_HZ, rtol=1e-9))
    if len(matches) != 1:
        raise ValueError(f"no block data at {CARRIER_HZ:.6g} Hz")
    return int(matches[0])


def _ratios(parameters):
    """Q/I ratio of the hybrid, Q/I gain of chain and VM half, and each segment's current."""
    point = _carrier(parameters)
    figures = parameters.figures
    hybrid = figures["hybrid_q"][point] / figures["hybrid_i"][point]
    half = figures["chain_gain"][:, point] * figures["unit_current"][:, point]
    segments = np.array([[units * figures["unit_current"][row, point]
                          * (1 + figures["segment_error"][row, segment, point])
                          for segment, units in enumerate(SEGMENT_UNITS)]
                         for row in range(2)])
    return hybrid, half[1] / half[0], segments


def mismatch_deviations(nominal, samples):
    """Standard deviations of the mismatch figures, about the nominal run.

    The hybrid and the chain give their Q/I ratio in dB and deg. A segment's
    deviation from its half's mean is taken as that of n independent units,
    so the unit's own deviation is sqrt(n) times larger.
    """
    if len(samples) < 2:
        raise ValueError("mismatch deviations need at least two samples")
    hybrid_0, chain_0, segments_0 = _ratios(nominal)
    hybrid_db, hybrid_deg, chain_db, chain_deg, unit_pct, unit_deg = ([] for _ in range(6))
    for sample in samples:
        hybrid, chain, segments = _ratios(sample)
        for ratio, db, deg in ((hybrid / hybrid_0, hybrid_db, hybrid_deg),
                               (chain / chain_0, chain_db, chain_deg)):
            db.append(20 * math.log10(abs(ratio)))
            deg.append(math.degrees(np.angle(ratio)))
        relative = segments / segments_0
        relative = relative / relative.mean(axis=1, keepdims=True)
        for row in range(2):
            for segment, units in enumerate(SEGMENT_UNITS):
                unit_pct.append(100 * (abs(relative[row, segment]) - 1) * math.sqrt(units))
                unit_deg.append(math.degrees(np.angle(relative[row, segment])) * math.sqrt(units))

    def deviation(values):
        return float(np.sqrt(np.mean(np.square(values))))

    return {"hybrid_ratio_db": deviation(hybrid_db), "hybrid_ratio_deg": deviation(hybrid_deg),
            "chain_ratio_db": deviation(chain_db), "chain_ratio_deg": deviation(chain_deg),
            "unit_gain_pct": deviation(unit_pct), "unit_phase_deg": deviation(unit_deg)}


def write_parameters(parameters, path):
    data = {"frequency_hz": [float(f) for f in parameters.frequency_hz]}
    for name in FIGURES:
        values = np.asarray(parameters.figures[name])
        data[name] = np.stack([values.real, values.imag], axis=-1).tolist()
    data["mismatch"] = dict(parameters.mismatch)
    Path(path).write_text(json.dumps(data) + "\n")


def read_parameters(path):
    """Parameters from a file that write_parameters wrote; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a parameter file")

    frequency = _array(data, "frequency_hz", path)
    if frequency.ndim != 1 or len(frequency) < 1 or np.any(frequency <= 0):
        raise ValueError(f"{path}: frequency_hz must be a list of positive frequencies")
    figures = {}
    for name, shape in FIGURES.items():
        values = _array(data, name, path)
        expected = shape + (len(frequency), 2)
        if values.shape != expected:
            raise ValueError(f"{path}: {name} has shape {values.shape}, expected {expected}")
        figures[name] = values[..., 0] + 1j * values[..., 1]
    unknown = set(data) - set(FIGURES) - {"frequency_hz", "mismatch"}
    if unknown:
        raise ValueError(f"{path}: unknown entries {sorted(unknown)}")

    mismatch = data.get("mismatch", {})
    if not isinstance(mismatch, dict):
        raise ValueError(f"{path}: mismatch must be a table")
    for key, value in mismatch.items():
        if key not in MISMATCH_KEYS:
            raise ValueError(f"{path}: unknown mismatch figure {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: mismatch {key} must be a finite number >= 0")
    return Parameters(frequency, figures, dict(mismatch))


def _array(data, name, path):
    if name not in data:
        raise ValueError(f"{path}: no {name} in the parameter file")
    try:
        values = np.asarray(data[name], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{path}: {name} holds something other than numbers") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: {name} holds a non-finite value")
    return values


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class VectorShifter:
    """Small-signal transfer of the whole chain for any code pair.

    For phase state k and gain code g, with u the hybrid outputs, a and b the
    chains' gain and feedback, w the signed unit weights and N the units
    switched to the tank:

        i(k)  = F + sum over segments on of (s n g_u (1 + e) + c),  s = +1 or -1
        Y(k)  = Y_0(g) + N(k) Y_u
        v_t   = sum(i a u) / (Y(k) - sum(i b w))
        S21   = 2 G_vga(g) v_t
    """

    def __init__(self, parameters):
        self.p = parameters

    @classmethod
    def from_file(cls, path):
        return cls(read_parameters(path))

    def _index(self, frequency_hz):
        matches = np.flatnonzero(np.isclose(self.p.frequency_hz, frequency_hz, rtol=1e-9))
        if len(matches) != 1:
            raise ValueError(f"no block data at {frequency_hz:.6g} Hz")
        return int(matches[0])

    def half_current(self, row, weight, point, segment_gain=None):
        """Short-circuit tank current per gate volt of one half carrying weight."""
        unit = self.p.unit_current[row, point]
        total = self.p.feedthrough[row, point]
        for segment, sign in enumerate(segment_signs(weight)):
            if sign:
                gain = 1 + self.p.segment_error[row, segment, point]
                if segment_gain is not None:
                    gain = gain * segment_gain[row][segment]
                total = total + sign * SEGMENT_UNITS[segment] * unit * gain \
                    + self.p.segment_common[row, segment, point]
        return total

    def transfer(self, state, gain_code, frequency_hz, draw=None):
        """S21 of one code pair, 2 v_out per volt of source EMF into 50 ohm."""
        if gain_code not in GAIN_CODES:
            raise ValueError(f"gain code {gain_code!r} is not 0 to 7")
        point = self._index(frequency_hz)
        weights = unit_weights(state)
        drive = [self.p.hybrid_i[point], self.p.hybrid_q[point]]
        gain = list(self.p.chain_gain[:, point])
        segment_gain = None
        if draw is not None:
            drive[1] = drive[1] * draw["hybrid_ratio"]
            gain[1] = gain[1] * draw["chain_ratio"]
            segment_gain = draw["segment_gain"]
        currents = [self.half_current(row, weights[row], point, segment_gain) for row in range(2)]
        admittance = self.p.tank_admittance[gain_code, point] \
            + active_units(state) * self.p.unit_admittance[point]
        feedback = sum(currents[row] * self.p.chain_feedback[row, point] * weights[row]
                       for row in range(2))
        tank = sum(currents[row] * gain[row] * drive[row] for row in range(2)) \
            / (admittance - feedback)
        return 2 * self.p.vga_gain[gain_code, point] * tank

    def states(self, frequency_hz, gain_code, draw=None):
        return np.array([self.transfer(state, gain_code, frequency_hz, draw)
                         for state in STATES])

    def rms_phase_error_deg(self, frequency_hz, gain_code, draw=None):
        phases = np.degrees(np.angle(self.states(frequency_hz, gain_code, draw)))
        return rms_phase_error_deg(phases)

    def rms_gain_error_db(self, frequency_hz, gain_code, draw=None):
        return rms_about_mean(20 * np.log10(np.abs(self.states(frequency_hz, gain_code, draw))))

    # ------------------------------------------------------------------------
    # Records
    # ------------------------------------------------------------------------

    def hybrid_phase_error_deg(self, frequency_hz):
        """RMS phase error of the hybrid alone, with ideal units and chains."""
        point = self._index(frequency_hz)
        ratio = self.p.hybrid_q[point] / self.p.hybrid_i[point]
        vectors = [weight_i + weight_q * ratio
                   for weight_i, weight_q in (unit_weights(state) for state in STATES)]
        return rms_phase_error_deg(np.degrees(np.angle(vectors)))

    def band_figures(self):
        """Worst RMS phase and gain error over every frequency and gain code."""
        phase = max(self.rms_phase_error_deg(f, code)
                    for f in self.p.frequency_hz for code in GAIN_CODES)
        gain = max(self.rms_gain_error_db(f, code)
                   for f in self.p.frequency_hz for code in GAIN_CODES)
        return phase, gain

    def draws(self, samples, seed):
        """Mismatch draws of the block figures, Gaussian with the kit's deviations."""
        missing = [key for key in MISMATCH_KEYS if key not in self.p.mismatch]
        if missing:
            raise ValueError(f"no mismatch deviations for {', '.join(missing)}")
        sigma = self.p.mismatch
        generator = np.random.default_rng(seed)

        def ratio(db_key, deg_key):
            return 10 ** (generator.normal(0, sigma[db_key]) / 20) \
                * np.exp(1j * np.radians(generator.normal(0, sigma[deg_key])))

        result = []
        for _ in range(samples):
            draw = {"hybrid_ratio": ratio("hybrid_ratio_db", "hybrid_ratio_deg"),
                    "chain_ratio": ratio("chain_ratio_db", "chain_ratio_deg")}
            segments = []
            for _half in HALVES:
                row = []
                for units in SEGMENT_UNITS:
                    scale = 1 / math.sqrt(units)
                    row.append((1 + generator.normal(0, sigma["unit_gain_pct"] / 100 * scale))
                               * np.exp(1j * np.radians(
                                   generator.normal(0, sigma["unit_phase_deg"] * scale))))
                segments.append(row)
            draw["segment_gain"] = segments
            result.append(draw)
        return result

    def spread(self, samples, seed, frequency_hz=CARRIER_HZ, gain_code=MAX_GAIN):
        """RMS phase error of each mismatch draw."""
        return np.array([self.rms_phase_error_deg(frequency_hz, gain_code, draw)
                         for draw in self.draws(samples, seed)])

    def figures(self):
        """Block and chain figures at the carrier, and the worst over the band."""
        phase, gain = self.band_figures()
        point = self._index(CARRIER_HZ)
        ratio = self.p.hybrid_q[point] / self.p.hybrid_i[point]
        vga = np.abs(self.p.vga_gain[:, point])
        return {"hybrid_ratio_db": 20 * math.log10(abs(ratio)),
                "hybrid_ratio_deg": math.degrees(np.angle(ratio)),
                "hybrid_rms_phase_err_deg": self.hybrid_phase_error_deg(CARRIER_HZ),
                "chain_gain_db": 20 * math.log10(abs(self.p.chain_gain[0, point])),
                "unit_gm_ms": 1e3 * abs(self.p.unit_current[0, point]),
                "vga_range_db": 20 * math.log10(vga[MAX_GAIN] / vga[0]),
                "rms_gain_err_db": self.rms_gain_error_db(CARRIER_HZ, MAX_GAIN),
                "band_rms_phase_err_deg": phase,
                "band_rms_gain_err_db": gain}
