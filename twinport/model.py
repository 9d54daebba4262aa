"""Bitline split at the sense amplifier gates against time, and the read failure probability against trim code.

The discharging bitline of a read and the amplifier gate behind the column
mux form two nodes joined by the mux,

    CBL dVBL/dt = -(Iread(VBL, VWL(t)) + Inode(t)) - CDL dVDL/dt
    dVDL/dt = (VBL - VDL) / tau_mux(VDD - VBL)

from VBL = VDL = VDD, where Iread is the current of one cell with both
wordlines at VWL, VWL(t) the wordline as the row decoder drives it, CBL the
bitline on its own side of the mux and CDL the dataline with the amplifier
input. Inode is what the read line gives beyond the steady Iread while the
wordline rises, less what the other line of the pair gives: the charge that
lifts the cell's 0 node to its read level, net of the pass gates' coupling,
from a transient of one cell under VWL(t) with both lines held at VDD. The
mux time constant grows as the bitline falls, since the pmos pass gate's
drive falls with its source. The split is VDD - VDL, the other line staying
at VDD. Sense enable fires tSAE(code) after the same start as VWL(t). A read
fails when the amplifier offset, Gaussian with sigma_os, exceeds the split
the wrong way:

    P(code) = Phi(-dV(tSAE(code)) / sigma_os)
"""

import json
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.stats import norm

from .trim import CODES


class ModelError(ValueError):
    """A model parameter that is missing, garbled or out of its range."""


def axis(name, values):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or len(data) < 2:
        raise ModelError(f"{name} must hold at least two points")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(np.diff(data) <= 0):
        raise ModelError(f"{name} does not rise monotonically")
    return data


def levels(name, values, times):
    """Values of a table against time, one finite value for each time."""
    data = np.asarray(values, dtype=float)
    if data.shape != times.shape or not np.all(np.isfinite(data)):
        raise ModelError(f"{name} must be finite and one for each time")
    return data


def positive(name, value, allow_zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} of {value!r} is not a number") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not allow_zero):
        raise ModelError(f"{name} of {value!r} must be {'0 or more' if allow_zero else 'above 0'}")
    return number


class ReadCurrent:
    """Iread(VBL, VWL) of one cell with both wordlines at VWL, from a DC sweep of both."""

    def __init__(self, bitline_v, wordline_v, current_a):
        self.bitline_v = axis("bitline sweep", bitline_v)
        self.wordline_v = axis("wordline sweep", wordline_v)
        current = np.asarray(current_a, dtype=float)
        if current.shape != (len(self.wordline_v), len(self.bitline_v)):
            raise ModelError(f"read current of shape {current.shape} does not match the sweeps "
                             f"({len(self.wordline_v)} wordline by {len(self.bitline_v)} bitline points)")
        if not np.all(np.isfinite(current)):
            raise ModelError("read current holds a value that is not finite")
        # near VBL = 0 the 0 node sits above the bitline and the current turns, so only the
        # top of the sweep is held to flow into the cell
        if current[-1, -1] <= 0:
            raise ModelError("the cell draws no read current with its bitline and wordlines high")
        self.current_a = current
        self.table = RegularGridInterpolator((self.wordline_v, self.bitline_v), current)

    def __call__(self, bitline_v, wordline_v):
        point = (np.clip(wordline_v, self.wordline_v[0], self.wordline_v[-1]),
                 np.clip(bitline_v, self.bitline_v[0], self.bitline_v[-1]))
        return max(float(self.table(point)), 0.0)

    def full(self, supply):
        """Current with the bitline and both wordlines at the supply."""
        return self(supply, supply)

    def as_dict(self):
        return {"bitline_v": self.bitline_v.tolist(), "wordline_v": self.wordline_v.tolist(),
                "current_a": self.current_a.tolist()}


def weaker(first, second, supply):
    """The cell side that draws less current at full wordline, which splits its bitline last."""
    return first if first.full(supply) <= second.full(supply) else second


class Wordline:
    """The wordline against time from the start of the access, held at its ends outside the run."""

    def __init__(self, time_s, volts):
        self.time_s = axis("wordline time", time_s)
        self.volts = levels("wordline levels", volts, self.time_s)

    def __call__(self, time_s):
        return float(np.interp(time_s, self.time_s, self.volts))

    def as_dict(self):
        return {"time_s": self.time_s.tolist(), "volts": self.volts.tolist()}


class NodeCurrent:
    """Inode(t): the read line's current beyond the steady read current, less the other line's, 0 outside the run."""

    def __init__(self, time_s, amps):
        self.time_s = axis("node current time", time_s)
        self.amps = levels("node currents", amps, self.time_s)

    def __call__(self, time_s):
        return float(np.interp(time_s, self.time_s, self.amps, left=0.0, right=0.0))

    def charge(self):
        """Charge that the read line gives beyond the steady current over the run, in C."""
        return float(np.sum(np.diff(self.time_s) * (self.amps[1:] + self.amps[:-1]) / 2))

    def as_dict(self):
        return {"time_s": self.time_s.tolist(), "amps": self.amps.tolist()}


class MuxLag:
    """tau_mux against the bitline's drop below the supply, held at its ends outside the table."""

    def __init__(self, drop_v, lag_s):
        self.drop_v = axis("mux lag drops", drop_v)
        self.lag_s = levels("mux lags", lag_s, self.drop_v)
        if np.any(self.lag_s <= 0):
            raise ModelError("a mux lag must be above 0")

    def __call__(self, drop_v):
        return float(np.interp(drop_v, self.drop_v, self.lag_s))

    def as_dict(self):
        return {"drop_v": self.drop_v.tolist(), "lag_s": self.lag_s.tolist()}


def mux_lag(value):
    """A MuxLag from a table or a MuxLag; a number is one lag at every drop, and 0 a mux with no lag."""
    if isinstance(value, MuxLag):
        return value
    if isinstance(value, dict):
        try:
            return MuxLag(**value)
        except TypeError as error:
            raise ModelError(f"mux lag table is garbled: {error}") from None
    lag = positive("mux time constant", value, allow_zero=True)
    return None if lag == 0 else MuxLag([0.0, 1.0], [lag, lag])


class ReadPath:
    """Parameters of one corner and supply, each fitted from a block run there."""

    def __init__(self, supply, read_current, bitline_f, mux_s, wordline, sense_s, offset_sigma_v=None,
                 node_current=None, dataline_f=0.0):
        self.supply = positive("supply", supply)
        if node_current is not None and not isinstance(node_current, NodeCurrent):
            raise ModelError("the node current must be a NodeCurrent")
        self.node_current = node_current
        if not isinstance(read_current, ReadCurrent) or not isinstance(wordline, Wordline):
            raise ModelError("the read path needs a ReadCurrent and a Wordline")
        self.read_current = read_current
        self.bitline_f = positive("bitline capacitance", bitline_f)
        self.mux = mux_lag(mux_s)
        self.dataline_f = positive("dataline capacitance", dataline_f, allow_zero=True)
        if self.dataline_f and self.mux is None:
            raise ModelError("a dataline capacitance needs a mux time constant")
        self.wordline = wordline
        times = np.asarray(sense_s, dtype=float)
        if times.shape != (CODES,) or not np.all(np.isfinite(times)):
            raise ModelError(f"sense enable times must be {CODES} finite values, one a code")
        if times.min() <= wordline.time_s[0]:
            raise ModelError("sense enable fires before the wordline waveform starts")
        self.sense_s = times
        self.offset_sigma_v = None if offset_sigma_v is None else positive("offset sigma", offset_sigma_v)

    def split(self, times_s):
        """Split at the amplifier gates at each time, in V."""
        return self.levels(times_s)[1]

    def bitline_split(self, times_s):
        """Split on the bitlines, ahead of the mux, at each time, in V."""
        return self.levels(times_s)[0]

    def levels(self, times_s):
        """(bitline split, split at the amplifier gates) at each time, in V."""
        times = np.atleast_1d(np.asarray(times_s, dtype=float))
        if not np.all(np.isfinite(times)):
            raise ModelError("split times must be finite")
        start = self.wordline.time_s[0]
        end = float(times.max())
        if end <= start:
            return np.zeros_like(times), np.zeros_like(times)

        def slope(time, state):
            bitline, dataline = state
            current = self.read_current(bitline, self.wordline(time))
            if self.node_current is not None:
                current += self.node_current(time)
            follow = 0.0 if self.mux is None else (bitline - dataline) / self.mux(self.supply - bitline)
            return [-(current + self.dataline_f * follow) / self.bitline_f, follow]

        # the wordline and node current tables have corners a few ps apart, so the step is held below them
        corners = [self.wordline.time_s] + ([] if self.node_current is None else [self.node_current.time_s])
        step = max(min(float(np.min(np.diff(table))) for table in corners), (end - start) / 4000)
        solution = solve_ivp(slope, (start, end), [self.supply, self.supply], dense_output=True,
                             rtol=1e-7, atol=1e-9, max_step=step)
        if not solution.success:
            raise ModelError(f"the split did not integrate: {solution.message}")
        inside = np.clip(times, start, end)
        levels = solution.sol(inside)
        dataline = levels[0] if self.mux is None else levels[1]
        return (np.where(times > start, self.supply - levels[0], 0.0),
                np.where(times > start, self.supply - dataline, 0.0))

    def split_at_sense(self):
        """Split at SAE for codes 0 to 7, in V."""
        return self.split(self.sense_s)

    def failure_probability(self):
        """Probability that one read fails at each code, from the split at SAE and the offset sigma."""
        if self.offset_sigma_v is None:
            raise ModelError("the read path has no amplifier offset sigma")
        return read_failure(self.split_at_sense(), self.offset_sigma_v)

    def as_dict(self):
        return {"supply": self.supply, "read_current": self.read_current.as_dict(), "bitline_f": self.bitline_f,
                "mux_s": 0.0 if self.mux is None else self.mux.as_dict(), "wordline": self.wordline.as_dict(),
                "sense_s": self.sense_s.tolist(), "dataline_f": self.dataline_f,
                "offset_sigma_v": self.offset_sigma_v,
                "node_current": None if self.node_current is None else self.node_current.as_dict()}

    @classmethod
    def from_dict(cls, data):
        try:
            node = data.get("node_current")
            return cls(data["supply"], ReadCurrent(**data["read_current"]), data["bitline_f"], data["mux_s"],
                       Wordline(**data["wordline"]), data["sense_s"], data.get("offset_sigma_v"),
                       None if node is None else NodeCurrent(**node), data["dataline_f"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"read path parameters are incomplete: {error}") from None


def read_failure(split_v, sigma_v):
    """P = Phi(-split / sigma) of a Gaussian amplifier offset."""
    sigma = positive("offset sigma", sigma_v)
    split = np.asarray(split_v, dtype=float)
    if not np.all(np.isfinite(split)):
        raise ModelError("split must be finite")
    return norm.cdf(-split / sigma)


def failure_table(paths):
    """P against trim code and supply, {supply: [P at codes 0 to 7]}, from one read path per supply."""
    table = {}
    for path in paths:
        if path.supply in table:
            raise ModelError(f"two read paths at {path.supply} V")
        table[path.supply] = path.failure_probability()
    if not table:
        raise ModelError("no read path given")
    return dict(sorted(table.items()))


def split_error_pct(model_v, transistor_v):
    """Largest error of the model's split against the transistors', over the codes compared, in %.

    Both map a trim code to the split at SAE. Each code's error is taken
    against that code's transistor split.
    """
    if not model_v or set(model_v) != set(transistor_v):
        raise ModelError(f"model codes {sorted(model_v)} and transistor codes {sorted(transistor_v)} differ")
    worst = 0.0
    for code in model_v:
        model, transistor = float(model_v[code]), float(transistor_v[code])
        if not (math.isfinite(model) and math.isfinite(transistor)):
            raise ModelError(f"split at code {code} is not finite")
        if transistor == 0:
            raise ModelError(f"transistor split at code {code} is exactly 0, so no relative error can be taken")
        worst = max(worst, abs(model - transistor) / abs(transistor) * 100)
    return worst


def slope_ratio(times_s, model_v, transistor_v):
    """Slope of the model's split against SAE time over the transistors', each a least-squares line."""
    times = np.asarray(times_s, dtype=float)
    if len(times) < 2 or len(set(times.tolist())) < 2:
        raise ModelError("a slope needs two SAE times or more")
    model = np.polyfit(times, np.asarray(model_v, dtype=float), 1)[0]
    transistor = np.polyfit(times, np.asarray(transistor_v, dtype=float), 1)[0]
    if transistor <= 0:
        raise ModelError("the transistors' split does not grow with the code")
    return float(model / transistor)


def time_shift(path, times_s, transistor_v, reach_s=1e-9):
    """Mean time by which the model reaches each transistor split after the transistors do, in s.

    A positive shift means that the model runs behind.
    """
    shifts = []
    for when, target in zip(times_s, transistor_v):
        grid = np.linspace(path.wordline.time_s[0], when + reach_s, 4000)
        split = np.maximum.accumulate(path.split(grid))
        if split[-1] < target:
            raise ModelError(f"the model does not reach {target * 1e3:.1f} mV within {reach_s * 1e12:.0f} ps "
                             f"of the transistors")
        first = int(np.argmax(split >= target))
        shifts.append(float(np.interp(target, split[max(first - 1, 0):first + 1],
                                      grid[max(first - 1, 0):first + 1])) - when)
    return float(np.mean(shifts))


def save(path, filename):
    with open(filename, "w") as handle:
        json.dump(path.as_dict(), handle, indent=1)


def load(filename):
    try:
        with open(filename) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read model parameters from {filename}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{filename} does not hold one read path")
    return ReadPath.from_dict(data)
