# ============================================================================
# model.py   sampled z-domain model of the loop
# ============================================================================
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

PARAMS = Path(__file__).resolve().parent / "params"

BANDS          = 16
LOGIC_CYCLE    = 4        # reference cycles a logic cycle
INWIN_CYCLES   = 8        # logic cycles of INWIN for lock
SYNC_CYCLES    = 2        # logic cycles through a synchroniser
FLUSH_CYCLES   = 3        # reference cycles the line is held low before a step
HALF_TAP       = 6        # tap captured by the half-line test
TAPS           = 8
SETTLE_SHARE   = 0.1      # settling bound, of the initial step
MEAN_CYCLES    = 20       # cycles of the static-error mean
TAIL_LIMIT     = 0.25e-12 # s, tail allowed to move that mean
DUTY_THRESHOLD = 3.0      # % duty at which the monitor trips
DUTY_INJECTION = 10.0     # % duty of a self-test injection
FBDIV_RATIO    = 64       # CK4 edges an FBDIV period
WAKE_CYCLES    = 1        # logic cycles of line refill after standby
RELOCK_COUNT   = 2        # INWIN readings that qualify a relock
HALF_TEST      = 8        # logic cycles of the half-line test and refill
NOISE_BAND     = (1e6, 500e6)  # Hz, random jitter integration


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def _field(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"parameter set has no {path}")
        node = node[key]
    return node


def _numbers(tree, path, shape=None):
    try:
        values = np.asarray(_field(tree, path), dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {path} is not a number or list of numbers") from None
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"parameter {path} holds a NaN or infinity")
    if shape is not None and values.shape != shape:
        raise ParameterError(f"parameter {path} has shape {values.shape}, not {shape}")
    return values


def load(corner_or_path):
    """A parameter set by corner name (tt, ss, ff) or by path, checked."""
    path = Path(corner_or_path)
    if path.suffix != ".json":
        path = PARAMS / f"{corner_or_path}.json"
    if not path.is_file():
        raise ParameterError(f"no parameter set {path}; run python -m dllx4.paramgen")
    try:
        tree = json.loads(path.read_text())
    except json.JSONDecodeError as garbled:
        raise ParameterError(f"{path}: {garbled}") from None
    return Parameters(tree)


class Parameters:
    """Block figures of one corner, as dllx4.blocks measures them."""

    def __init__(self, tree):
        self.tree       = tree
        self.corner     = str(_field(tree, "corner"))
        self.vdd        = float(_numbers(tree, "vdd"))
        self.vpre       = float(_numbers(tree, "vpre"))
        self.window     = tuple(_numbers(tree, "window", (2,)))
        self.cf         = float(_numbers(tree, "filter.capacitance"))
        self.offset     = float(_numbers(tree, "detector.offset"))
        self.reset      = float(_numbers(tree, "detector.reset"))
        self.capture    = float(_numbers(tree, "capture.offset"))
        self.inwin      = (float(_numbers(tree, "inwin.early")), float(_numbers(tree, "inwin.late")))
        self.line       = Line(_numbers(tree, "line.vctrl"), _numbers(tree, "line.delay"), self.vpre)
        self.pump       = Pump(_numbers(tree, "pump.vctrl"), _numbers(tree, "pump.up"),
                               _numbers(tree, "pump.down"))
        # Sets written before the bias pole was measured serve the plant, which
        # takes the bias as settled; a loop response asks for the pole and fails.
        self.pole       = float(_numbers(tree, "bias.pole")) if "bias" in tree else None
        if not self.cf > 0 or not self.reset > 0:
            raise ParameterError("filter capacitance and reset pulse must be positive")
        if self.pole is not None and not self.pole > 0:
            raise ParameterError(f"bias pole {self.pole:.3g} Hz is not positive")
        if not self.inwin[0] < 0 < self.inwin[1]:
            raise ParameterError(f"INWIN window {self.inwin} does not hold zero")
        if not 0 <= self.window[0] < self.vpre < self.window[1] <= self.vdd:
            raise ParameterError(f"VCTRL window {self.window} does not hold VPRE within 0 to VDD")

    def lag(self, period):
        """Share of a VCTRL step that the line's bias has still to follow one period later."""
        if self.pole is None:
            raise ParameterError("parameter set has no bias.pole; run the model's block simulations")
        return bias_lag(self.pole, period)


# ----------------------------------------------------------------------------
# Line and pump
# ----------------------------------------------------------------------------

class Line:
    """A0 to A8 delay of each band against VCTRL.

    The delay rate 1/d follows the starved current, so it is interpolated
    through the measured levels as a monotone cubic in VCTRL; beyond them it
    runs on along its end slope, down to a stopped line at zero rate.
    """

    def __init__(self, vctrl, delay, vpre):
        vctrl = np.asarray(vctrl, dtype=float)
        delay = np.asarray(delay, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
            raise ParameterError("line delays need three or more rising VCTRL levels")
        if delay.shape != (BANDS, vctrl.size):
            raise ParameterError(f"line delays have shape {delay.shape}, not ({BANDS}, {vctrl.size})")
        if np.any(delay <= 0):
            raise ParameterError("a line delay is not positive")
        self.vpre = vpre
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.curves = [PchipInterpolator(vctrl, 1 / row) for row in delay]

    def _rate(self, band, vctrl):
        curve = self.curves[band]
        inside = np.clip(vctrl, self.low, self.high)
        rate = curve(inside) + curve.derivative()(inside) * (vctrl - inside)
        return np.maximum(rate, 0.0), curve.derivative()(inside), curve.derivative(2)(inside)

    def rate(self, band, vctrl):
        return self._rate(band, vctrl)[0]

    def delay(self, band, vctrl):
        rate = self.rate(band, vctrl)
        return np.where(rate > 0, 1 / np.maximum(rate, 1e-300), np.inf)

    def gain(self, band, vctrl):
        """Kdl, the delay's fall per volt of VCTRL (s/V)."""
        rate, first, _ = self._rate(band, vctrl)
        return first / rate ** 2

    def curvature(self, band, vctrl):
        """Second derivative of the delay against VCTRL (s/V^2)."""
        rate, first, second = self._rate(band, vctrl)
        return 2 * first ** 2 / rate ** 3 - second / rate ** 2

    def vctrl_for(self, band, delay, low=0.0, high=None):
        """VCTRL at which the band's delay is the given one, or None out of reach."""
        high = self.high if high is None else high
        miss = lambda vctrl: float(self.rate(band, vctrl)) - 1 / delay  # noqa: E731
        if not miss(low) <= 0 <= miss(high):
            return None
        return brentq(miss, low, high, xtol=1e-7)


class Pump:
    """Up and down currents against VCTRL."""

    def __init__(self, vctrl, up, down):
        if not (vctrl.ndim == 1 and vctrl.shape == up.shape == down.shape and vctrl.size >= 2):
            raise ParameterError("pump currents need equal lists over two or more VCTRL levels")
        if np.any(np.diff(vctrl) <= 0):
            raise ParameterError("pump VCTRL levels must rise")
        self.vctrl, self.up_table, self.down_table = vctrl, up, down

    def up(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.up_table))

    def down(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.down_table))


# ----------------------------------------------------------------------------
# One reference cycle
# ----------------------------------------------------------------------------

def phase_error(delay, period):
    """FB against its REF edge (positive: FB late); a long line pairs with a later edge."""
    multiple = max(1, round(delay / period))
    return delay - multiple * period


def pump_charge(params, error, vctrl):
    """Charge into the filter for one detector cycle; both currents run during the reset pulse."""
    seen = error - params.offset
    up_time = max(seen, 0.0) + params.reset
    down_time = max(-seen, 0.0) + params.reset
    return params.pump.up(vctrl) * up_time - params.pump.down(vctrl) * down_time


def pump_limits(params, vctrl):
    """Lowest and highest VCTRL that the pump can drive to from a level.

    The pump bench shows the pump's match and compliance only inside the
    VCTRL window, so the model never lets it drive VCTRL past a window end.
    A level already beyond one, as a start or a slip puts it, may only move
    back towards the window.
    """
    low, high = params.window
    return min(vctrl, low), max(vctrl, high)


def bias_lag(pole, period):
    """Share of a VCTRL step that the line's bias has still to follow one period later."""
    return float(np.exp(-2 * np.pi * pole * period))


def step_loop(params, band, vctrl, seen, period):
    """VCTRL, the level that the line's bias has reached, and this cycle's error, one period on.

    The line's delay follows seen, which follows VCTRL through the bias pole.
    """
    error = phase_error(float(params.line.delay(band, seen)), period)
    low, high = pump_limits(params, vctrl)
    vctrl = float(np.clip(vctrl + pump_charge(params, error, vctrl) / params.cf, low, high))
    return vctrl, vctrl + params.lag(period) * (seen - vctrl), error


def step_vctrl(params, band, vctrl, period):
    """VCTRL one reference period later, and this cycle's error, with the bias taken as settled."""
    error = phase_error(float(params.line.delay(band, vctrl)), period)
    low, high = pump_limits(params, vctrl)
    vctrl = vctrl + pump_charge(params, error, vctrl) / params.cf
    return float(np.clip(vctrl, low, high)), error


def settle(params, band, vctrl, period, cycles):
    """Per-cycle phase error of the closed loop from a start VCTRL."""
    errors = np.empty(cycles)
    seen = vctrl
    for n in range(cycles):
        vctrl, seen, errors[n] = step_loop(params, band, vctrl, seen, period)
    return errors


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def loop_gain(params, band, vctrl, current=None):
    """K = Kdl Icp / Cf at a lock point, Icp the mean of up and down unless given."""
    if current is None:
        current = 0.5 * (params.pump.up(vctrl) + params.pump.down(vctrl))
    return float(params.line.gain(band, vctrl)) * current / params.cf


def open_loop(gain, frequency, fref, lag=0.0):
    """Loop transfer K (1 - a) z / ((z - 1)(z - a)), a the bias lag of one period."""
    z = np.exp(2j * np.pi * np.asarray(frequency) / fref)
    return gain * (1 - lag) * z / ((z - 1) * (z - lag))


def closed_loop_response(gain, frequency, fref, lag=0.0):
    """|H| of the sampled loop at a frequency; with no lag y[n+1] = y[n] + K (x[n] - y[n])."""
    loop = open_loop(gain, frequency, fref, lag)
    return np.abs(loop / (1 + loop))


def bandwidth(gain, fref, lag=0.0):
    """-3 dB frequency of the closed-loop response (Hz), the first from below.

    The bias lag adds a second pole, whose peaking can lift the response above
    1 before it falls, so the search steps up from low frequency.
    """
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain:.3g} is outside (0, 1); the loop has no low-pass")
    if not 0 <= lag < 1:
        raise ValueError(f"bias lag {lag:.3g} is outside [0, 1)")
    nyquist = fref / 2
    miss = lambda f: closed_loop_response(gain, f, fref, lag) - 1 / np.sqrt(2)  # noqa: E731
    trial = np.geomspace(1e-6 * fref, nyquist, 600)
    below = np.nonzero(miss(trial) < 0)[0]
    if below.size == 0:
        return nyquist
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    return brentq(miss, trial[k - 1], trial[k], xtol=1e-9 * fref)


def settling_cycles(errors, fraction=SETTLE_SHARE):
    """Cycles until the error stays within fraction of the first one, from the final value.

    The count is interpolated between the last cycle outside the bound and the
    next, so that a loop settling in ten cycles is not judged to a whole cycle.
    """
    errors = np.asarray(errors, dtype=float)
    residual = np.abs(errors - np.mean(errors[-MEAN_CYCLES:]))
    bound = fraction * residual[0]
    if bound == 0:
        raise ValueError("no initial step")
    last = int(np.nonzero(residual > bound)[0][-1])
    if last + 1 >= errors.size - MEAN_CYCLES:
        raise ValueError("the error has not settled before the last cycles")
    return last + (residual[last] - bound) / (residual[last] - residual[last + 1])


def tail_cycles(errors, limit=TAIL_LIMIT, cycles=MEAN_CYCLES):
    """First cycle from which the tail moves a mean over the next cycles by less than limit."""
    errors = np.asarray(errors, dtype=float)
    final = errors[-1]
    for start in range(errors.size - cycles):
        if abs(np.mean(errors[start:start + cycles]) - final) < limit:
            return start
    raise ValueError("the tail is still moving at the end of the run")


# ----------------------------------------------------------------------------
# Random jitter
# ----------------------------------------------------------------------------

def isf_integrals(isf):
    """Integrals of the impulse sensitivity and of its square over the kick times."""
    tau = np.asarray(isf["tau"], dtype=float)
    gamma = np.asarray(isf["gamma"], dtype=float)
    if tau.size < 3 or tau.shape != gamma.shape:
        raise ParameterError("impulse sensitivity needs three or more kicks")
    order = np.argsort(tau)
    tau, gamma = tau[order], gamma[order]
    return float(np.trapezoid(gamma, tau)), float(np.trapezoid(gamma ** 2, tau))


def stage_delay_noise(current, isf, fref):
    """One-sided PSDs of a stage's delay, sampled once a period, from its output current noise.

    White noise above the flicker corner gives each edge an independent
    variance S_w/2 times the integral of the squared sensitivity, spread flat
    up to fref/2; the slow rest moves the edge by its value times the
    sensitivity's integral. Returns the white and the slow part.
    """
    current = np.asarray(current, dtype=float)
    white = float(current[-1])
    integral, squared = isf_integrals(isf)
    return np.full_like(current, white * squared / fref), integral ** 2 * np.maximum(current - white, 0.0)


def jitter_parts(noise, gain, kdl, fref, band=NOISE_BAND, lag=0.0):
    """RMS jitter of tap A8 against REF over band, with the loop's high-pass, by source (s).

    Each line edge passes four rising and four falling stage edges; the bias
    noise, referred to VCTRL, moves all eight together through Kdl.
    """
    frequency = np.asarray(noise["frequency"], dtype=float)
    white, slow = 0.0, 0.0
    for edge in ("rise", "fall"):
        parts = stage_delay_noise(noise["current"][edge], noise["isf"][edge], fref)
        white, slow = white + TAPS // 2 * parts[0], slow + TAPS // 2 * parts[1]
    spectra = {"stage_white": white, "stage_flicker": slow,
               "bias": kdl ** 2 * np.asarray(noise["bias"], dtype=float)}
    grid = np.geomspace(band[0], min(band[1], fref / 2), 400)
    highpass = np.abs(1 / (1 + open_loop(gain, grid, fref, lag))) ** 2
    parts = {name: float(np.sqrt(np.trapezoid(
        np.interp(np.log(grid), np.log(frequency), spectrum) * highpass, grid)))
        for name, spectrum in spectra.items()}
    parts["total"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts


def random_jitter(noise, gain, kdl, fref, band=NOISE_BAND, lag=0.0):
    return jitter_parts(noise, gain, kdl, fref, band, lag)["total"]


# ----------------------------------------------------------------------------
# Band search and start point
# ----------------------------------------------------------------------------

def binary_search(early):
    """Band kept by the calibration: binary over four bits, band 0 tested too.

    early(band) is the sampled EARLY of one step trial. Returns the band and
    whether the reference lay inside the bands' reach.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        if early(band | bit):
            band |= bit
    if band == 0:
        return 0, bool(early(0))
    return band, band < BANDS - 1


def step_early(params, band, vctrl, period):
    """EARLY of a step trial: A8 ahead of CAPTURE by the capture path's offset."""
    return bool(params.line.delay(band, vctrl) + params.capture < period)


def search_band(params, period):
    return binary_search(lambda band: step_early(params, band, params.vpre, period))


def reach(params):
    """Slowest and fastest reference (Hz) whose period a band spans inside the VCTRL window.

    The slowest is band 15 at the window's low end and the fastest band 0
    at its high end.
    """
    low, high = params.window
    return 1 / float(params.line.delay(BANDS - 1, low)), 1 / float(params.line.delay(0, high))


def start_vctrl(params, band, period, share=0.25):
    """VCTRL that puts FB a share of a period early or late, nearer the VCTRL window.

    Beyond the window the pump loses its compliance and the line flattens, so
    a start there crawls for tens of cycles on currents and gains that the
    block runs barely sample; of the two starts the one nearer the window is
    taken, the early one on a tie.
    """
    starts = []
    for target in ((1 - share) * period, (1 + share) * period):
        vctrl = params.line.vctrl_for(band, target, high=params.vdd)
        if vctrl is not None:
            low, high = params.window
            outside = max(low - vctrl, vctrl - high, 0.0)
            starts.append((outside, vctrl, target - period))
    if not starts:
        raise ValueError(f"band {band} reaches neither {1 - share} T nor {1 + share} T")
    _, vctrl, error = min(starts, key=lambda start: start[0])
    return vctrl, error


# ----------------------------------------------------------------------------
# Standby leakage
# ----------------------------------------------------------------------------

# VCTRL drift (V/s) with the pump off and the preset switch open, from the
# standby_leak bench (schematic transistors, cells of commit 597606b). At ss
# the follower and switch leakages nearly cancel, so its sign changes twice.
LEAK_LEVELS = (0.200, 0.283, 0.367, 0.450)
LEAK_DRIFT  = {
    "tt": (-0.3033e3, -0.4419e3, -0.5834e3, -0.7312e3),
    "ss": ( 0.0898e3, -0.3539e3, -0.3953e3,  0.2801e3),
    "ff": (-0.3915e3, -0.5595e3, -0.7390e3, -0.9317e3),
}


def leak_drift(corner):
    """VCTRL drift against VCTRL of a corner's held filter, as a function (V/s)."""
    if corner not in LEAK_DRIFT:
        raise ParameterError(f"no standby leakage figures for corner {corner!r}")
    drift = np.asarray(LEAK_DRIFT[corner], dtype=float)
    return lambda vctrl: float(np.interp(vctrl, LEAK_LEVELS, drift))


def standby_vctrl(vctrl, seconds, drift, steps=200):
    """VCTRL after a standby of the given length, integrated in equal steps."""
    if seconds < 0:
        raise ValueError("a standby can't last a negative time")
    dt = seconds / steps
    for _ in range(steps):
        vctrl += drift(vctrl) * dt
    return vctrl


def locked_read(inside, half_test=False):
    """Reference cycle of the STATUS read that first returns LOCKED after a release.

    inside[n] tells whether the error of reference cycle n + 1 after the release
    lies in the INWIN window. INWIN is read at every logic edge and passes the
    synchroniser; RELOCK_COUNT readings in a row after the refill set LOCKED,
    or start the half-line test after a long standby, and a STATUS read
    returns LOCKED one logic cycle later. None if the readings never qualify.
    """
    readings = [bool(flag) for flag in inside[LOGIC_CYCLE - 1::LOGIC_CYCLE]]
    for last in range(1, len(readings) + 1):
        if last - RELOCK_COUNT + 1 >= WAKE_CYCLES and all(readings[last - RELOCK_COUNT:last]):
            return LOGIC_CYCLE * (last + SYNC_CYCLES + 1 + (HALF_TEST if half_test else 0))
    return None


def settled_from(inside):
    """First reference cycle (from 1) from which every flag is true, or None."""
    inside = [bool(flag) for flag in inside]
    if not inside or not inside[-1]:
        return None
    first = len(inside)
    while first > 1 and inside[first - 2]:
        first -= 1
    return first


def relock_cycles(params, band, vctrl, period, half_test=False, limit=64):
    """Reference cycles from the release of standby to INWIN back and to LOCKED read.

    The line refills for WAKE_CYCLES logic cycles with the pump off, then the
    pump runs. Returns the cycle from which the error stays inside the INWIN
    window, the cycle of the STATUS read that returns LOCKED, and VCTRL then.
    """
    inside, seen = [], vctrl
    for n in range(1, limit * LOGIC_CYCLE + 1):
        if n > WAKE_CYCLES * LOGIC_CYCLE:
            vctrl, seen, _ = step_loop(params, band, vctrl, seen, period)
        inside.append(in_window(params, phase_error(float(params.line.delay(band, seen)), period)))
        read = locked_read(inside, half_test) if n % LOGIC_CYCLE == 0 else None
        if read is not None:
            return settled_from(inside), read, vctrl
    raise ValueError(f"no relock within {limit} logic cycles")


# ----------------------------------------------------------------------------
# Preset settling
# ----------------------------------------------------------------------------

# VCTRL's approach to VPRE with PRESET closed, from the pump bench's preset
# runs from 0.1 and 0.6 V (benches/pump_preset.sp, schematic transistors,
# cells of commit 4b3e8f9): slew rate upwards and downwards (V/s), time
# constant of the tail (s, the slower of the two runs) and settled offset
# from VPRE (V). From below, the divider and switch settle on one time
# constant. From above, the switch's source rises with VCTRL and its gate
# drive falls, so the start is slower than the tail, which the downward
# rate stands for.
PRESET_SETTLING = {
    "tt": (np.inf,   40.75e6, 3.130e-9, -0.001e-3),
    "ss": (np.inf,   26.72e6, 4.595e-9,  0.039e-3),
    "ff": (np.inf,   66.81e6, 1.963e-9, -0.001e-3),
}


def slew_limited(start, slew, tau, seconds):
    """Error after seconds of a first-order settling whose rate is capped at slew."""
    knee = slew * tau
    size = abs(start)
    if size > knee:
        slewing = (size - knee) / slew
        if seconds <= slewing:
            return float(np.sign(start) * (size - slew * seconds))
        size, seconds = knee, seconds - slewing
    return float(np.sign(start) * size * np.exp(-seconds / tau))


def preset_settling(corner):
    """VCTRL after a time with PRESET closed, as a function (vctrl, vpre, seconds)."""
    if corner not in PRESET_SETTLING:
        raise ParameterError(f"no preset settling figures for corner {corner!r}")
    up, down, tau, offset = PRESET_SETTLING[corner]

    def settle(vctrl, vpre, seconds):
        error = vctrl - (vpre + offset)
        return vpre + offset + slew_limited(error, up if error < 0 else down, tau, seconds)
    return settle


# ----------------------------------------------------------------------------
# Lock qualification
# ----------------------------------------------------------------------------

def lock_cycles(params, band, vctrl, period, limit=1000):
    """Reference cycles from closing the loop to LOCKED.

    INWIN is read once a logic cycle through a synchroniser and must hold for
    INWIN_CYCLES readings; the half-line step test then flushes, steps and
    captures with the pump off, and its HALFEARLY passes the synchroniser.
    """
    run, seen = 0, vctrl
    for n in range(limit):
        vctrl, seen, error = step_loop(params, band, vctrl, seen, period)
        if (n + 1) % LOGIC_CYCLE:
            continue
        run = run + 1 if in_window(params, error) else 0
        if run == INWIN_CYCLES:
            break
    else:
        raise ValueError(f"INWIN did not hold for {INWIN_CYCLES} logic cycles in {limit} cycles")
    delay = float(params.line.delay(band, seen))
    if not half_early(delay, period):
        raise ValueError(f"the half-line test fails at a line delay of {delay / period:.2f} T")
    flush = LOGIC_CYCLE * int(np.ceil((FLUSH_CYCLES + 2) / LOGIC_CYCLE))
    return (n + 1) + SYNC_CYCLES * LOGIC_CYCLE + flush + SYNC_CYCLES * LOGIC_CYCLE


def in_window(params, error):
    return bool(params.inwin[0] <= error <= params.inwin[1])


def half_early(delay, period):
    return bool(HALF_TAP / TAPS * delay < period)


# ----------------------------------------------------------------------------
# Plant for the logic bench
# ----------------------------------------------------------------------------

def ck4_edges(delay, period):
    """CK4 rising edges per reference period for a line delay.

    Mixer k follows tap k at k d / 8; the combiner sets on the even phases and
    resets on the odd ones, so only a set that follows a reset makes an edge.
    """
    events = sorted(((k * delay / TAPS) % period, k % 2 == 0) for k in range(1, TAPS + 1))
    state, edges = events[-1][1], 0
    for _, setting in events:
        if setting and not state:
            edges += 1
        state = setting
    return edges


class Plant:
    """Analog side of dllx4 stepped one reference period a call.

    Plant(params, fref, duty_error_pct=0.0, seed=0): params is a Parameters
    object or a corner name (tt, ss, ff); fref in Hz, or None for a stopped
    reference; duty_error_pct is the output's own duty error in percent; seed
    sets the dividers' start phase.

    plant(calsel, step, arm, preset, en, band, test) advances one reference
    period with the logic's controls held over it (each 0 or 1, band 0..15,
    test 0..3 with bit 0 TEST0, +10 % of duty, and bit 1 TEST1, -10 %) and
    returns a dict of the analog outputs at its end, each 0 or 1:
    early, halfearly, inwin, fbdiv, dutyhi, dutylo. EARLY and HALFEARLY
    change only on a capture, one call after a step launched by calsel = 1
    and step rising after FLUSH_CYCLES or more calls with the line held low;
    INWIN reads the detector's phase each call; FBDIV is the CK4/64 level.
    The outputs are unsynchronised: the logic's synchronisers are its own.

    preset moves VCTRL towards VPRE by preset(vctrl, vpre, seconds), by
    default the corner's figures from preset_settling. The pump acts while
    en and arm are 1 and calsel is 0, once a call, and never drives VCTRL
    past an end of the VCTRL window (pump_limits); with the reference
    stopped DN stays on, so VCTRL runs to the window's slow end. en gates
    the pump only. The line follows VCTRL within the call, the bias taken as
    settled (step_vctrl). While the pump is idle and preset open, VCTRL drifts by
    leak(vctrl) V/s, by default the
    corner's figures from leak_drift; leak may be a number or a function.

    State for checks: vctrl (V), delay (s), band, error (s, FB late
    positive), stopped. start_at(multiple) sets VCTRL so that the line
    spans that many periods; set_reference(fref) changes or, with None,
    stops the reference.
    """

    def __init__(self, params, fref, duty_error_pct=0.0, seed=0, leak=None, preset=None):
        self.params = params if isinstance(params, Parameters) else load(params)
        if leak is None:
            leak = leak_drift(self.params.corner)
        elif not callable(leak):
            leak = (lambda rate: lambda vctrl: rate)(float(leak))
        self.leak = leak
        self.preset = preset or preset_settling(self.params.corner)
        self.rng = np.random.default_rng(seed)
        self.duty_error = float(duty_error_pct)
        self.vctrl = self.params.vpre
        self.band = 8
        self.held_low = 0
        self.step_level = 0
        self.pending_capture = False
        self.outputs = {"early": 0, "halfearly": 0, "inwin": 0, "fbdiv": 0, "dutyhi": 0, "dutylo": 0}
        self.ck4_count = int(self.rng.integers(0, FBDIV_RATIO))
        self.error = 0.0
        self.set_reference(fref)

    def set_reference(self, fref):
        if fref is None or fref == 0:
            self.stopped = True
            return
        self.stopped = False
        self.period = 1 / float(fref)

    def start_at(self, multiple):
        vctrl = self.params.line.vctrl_for(self.band, multiple * self.period, high=self.params.vdd)
        if vctrl is None:
            raise ValueError(f"band {self.band} can't span {multiple} periods")
        self.vctrl = vctrl

    @property
    def delay(self):
        return float(self.params.line.delay(self.band, self.vctrl))

    def __call__(self, calsel, step, arm, preset, en, band, test):
        if not 0 <= band < BANDS or not 0 <= test <= 3:
            raise ValueError(f"band {band} or test {test} out of range")
        self.band = int(band)
        params, out = self.params, self.outputs

        # filter and pump
        if preset:
            self.vctrl = self.preset(self.vctrl, params.vpre, self.period)
        elif self.stopped and en and arm:
            # with no REF edge the detector leaves DN on
            low, _ = pump_limits(params, self.vctrl)
            self.vctrl = max(self.vctrl - params.pump.down(self.vctrl) * self.period / params.cf, low)
        elif en and arm and not calsel:
            self.vctrl, self.error = step_vctrl(params, self.band, self.vctrl, self.period)
        elif not self.stopped:
            self.vctrl += self.leak(self.vctrl) * self.period
        self.vctrl = float(np.clip(self.vctrl, 0.0, params.vdd))

        # step trials and their capture
        if self.pending_capture:
            out["early"] = int(step_early(params, self.band, self.vctrl, self.period))
            out["halfearly"] = int(half_early(self.delay, self.period))
            self.pending_capture = False
        if calsel and not self.stopped:
            if step and not self.step_level and self.held_low >= FLUSH_CYCLES:
                self.pending_capture = True
            self.held_low = 0 if step else self.held_low + 1
        else:
            self.held_low = 0
        self.step_level = int(step)

        # lock window and dividers
        running = not calsel and not self.stopped
        self.error = phase_error(self.delay, self.period) if running else self.error
        out["inwin"] = int(running and in_window(params, self.error))
        if running:
            self.ck4_count = (self.ck4_count + ck4_edges(self.delay, self.period)) % FBDIV_RATIO
        out["fbdiv"] = int(self.ck4_count >= FBDIV_RATIO // 2)

        # duty monitor
        duty = self.duty_error + DUTY_INJECTION * (test & 1) - DUTY_INJECTION * (test >> 1 & 1)
        out["dutyhi"] = int(duty > DUTY_THRESHOLD)
        out["dutylo"] = int(duty < -DUTY_THRESHOLD)
        return dict(out)
