"""The envelope model's equations (model/pa_env.va) in Python, for fitting it to block runs."""

import math

import numpy as np
from scipy import optimize

BITS = 6
LEVELS = (1, 2, 3)
VMIN_SHARE = 0.1  # the limiter's floor against the clamp: the pair switches fully at about a tenth of the full swing


class EnvelopeError(Exception):
    pass


def parameter_names():
    return ([f"amp{bit}" for bit in range(BITS)] + [f"phase{bit}" for bit in range(BITS)] + ["detune_unit"] +
            [f"po{level}" for level in LEVELS] + [f"po_phase{level}" for level in LEVELS] +
            ["vclamp", "vknee", "vmin", "detune", "tau"])


# EQUATIONS

def array_current(code, params, psi=0.0):
    return sum(params[f"amp{bit}"] * np.exp(1j * (params[f"phase{bit}"] + psi)) for bit in range(BITS) if code >> bit & 1)


def detuning(code, params):
    return params["detune"] + params["detune_unit"] * code


def po_gain(level, params):
    return params[f"po{level}"] * np.exp(1j * params[f"po_phase{level}"]) if level else 0.0


def clamp(magnitude, params):
    headroom = params["vclamp"] - magnitude
    return headroom / math.sqrt(headroom ** 2 + params["vknee"] ** 2)


def magnitude_of(envelope, params):
    """|V|, rounded off a millionth of vclamp above zero as the model does."""
    return math.sqrt(abs(envelope) ** 2 + 1e-12 * params["vclamp"] ** 2)


def current(envelope, code, level, params, psi=0.0):
    """I of tau dV/dt = I - (1 - j detuning) V: the array and the PO through one drain clamp."""
    magnitude = magnitude_of(envelope, params)
    limited = envelope / math.sqrt(magnitude ** 2 + params["vmin"] ** 2)
    return clamp(magnitude, params) * (array_current(code, params, psi) + po_gain(level, params) * limited)


def slope(envelope, code, level, params, psi=0.0):
    return (current(envelope, code, level, params, psi) - (1 - 1j * detuning(code, params)) * envelope) / params["tau"]


def steady(code, level, params, psi=0.0, start=None):
    """The locked envelope of one word, solved from start (default: the array's own drive, held under the
    clamp). Where that fails, the envelope is integrated in steps short against the clamp's own time
    constant and solved again. A word that locks nowhere, as where the PO outweighs the array, fails."""
    def residual(values):
        value = slope(complex(values[0], values[1]), code, level, params, psi) * params["tau"]
        return [value.real, value.imag]

    if start is None:
        drive = complex(array_current(code, params, psi)) / (1 - 1j * detuning(code, params))
        size = abs(drive)
        start = drive * min(1.0, 0.95 * params["vclamp"] / size) if size else 1e-3
    guess = complex(start)
    for attempt in range(2):
        found = optimize.root(residual, [guess.real, guess.imag], tol=1e-12)
        result = complex(found.x[0], found.x[1])
        if found.success and abs(result) < params["vclamp"] and np.allclose(residual(found.x), 0, atol=1e-9) \
                and stable(result, code, level, params, psi):
            return result
        stiff = 1 + (abs(array_current(code, params)) + abs(po_gain(level, params))) / params["vknee"]
        step = 0.2 * params["tau"] / stiff
        for _ in range(int(400 * stiff) if attempt == 0 else 0):
            guess += step * slope(guess, code, level, params, psi)
    raise EnvelopeError(f"word {code}/{level} has no locked envelope")


def stable(envelope, code, level, params, psi=0.0):
    """True where small departures from the envelope decay: both eigenvalues of the slope's Jacobian lie in
    the left half-plane. An unlocked PO leaves only unstable balance points."""
    delta = 1e-7 * max(abs(envelope), params["vclamp"])
    centre = slope(envelope, code, level, params, psi)
    columns = [(slope(envelope + shift, code, level, params, psi) - centre) / delta for shift in (delta, 1j * delta)]
    jacobian = np.array([[columns[0].real, columns[1].real], [columns[0].imag, columns[1].imag]])
    return bool(np.all(np.linalg.eigvals(jacobian).real < 0))


# FIT

FREE = ([f"amp{bit}" for bit in range(BITS)] + [f"phase{bit}" for bit in range(BITS)] + ["detune_unit"] +
        [f"po{level}" for level in LEVELS] + [f"po_phase{level}" for level in LEVELS] + ["vclamp", "vknee"])
TOP = 63
DEGREE_WEIGHT = 0.1  # a degree of phase weighs as 0.1 dB of amplitude
STEP_WEIGHT = 5.0  # the rise across a change of tail level, which the table's order rests on


def vector_to_params(vector, tau):
    params = dict(zip(FREE, (float(value) for value in vector)))
    params["tau"] = tau
    params["vmin"] = VMIN_SHARE * params["vclamp"]
    params["detune"] = -TOP * params["detune_unit"]  # the trim is searched at the top code
    return params


def fit(rows, tau, steps=()):
    """Parameters from block runs: rows are [(code, tail level, complex output)], with the array alone at
    every single-bit code and entries at every tail level among them; tau comes from a step. steps are
    pairs of words ((code, level), (code, level)) among the rows whose rise in dB the fit also holds, each
    weighing STEP_WEIGHT times a row."""
    singles = {code: value for code, level, value in rows if level == 0}
    missing = [1 << bit for bit in range(BITS) if 1 << bit not in singles]
    if missing:
        raise EnvelopeError(f"the fit needs the array alone at codes {missing}")
    levels = sorted({level for _, level, _ in rows if level})
    if levels != list(LEVELS):
        raise EnvelopeError(f"the fit needs entries at every tail level, not only {levels}")
    top = max(abs(value) for _, _, value in rows)
    start = ([abs(singles[1 << bit]) for bit in range(BITS)] + [float(np.angle(singles[1 << bit])) for bit in range(BITS)] + [0.0] +
             [0.2 * top] * len(LEVELS) + [0.0] * len(LEVELS) + [1.1 * top, 0.1 * top])
    lower = ([0.0] * BITS + [-2 * math.pi] * BITS + [-0.05] + [0.0] * len(LEVELS) + [-1.4] * len(LEVELS) +
             [0.5 * top, 1e-4 * top])
    upper = ([10 * top] * BITS + [2 * math.pi] * BITS + [0.05] + [10 * top] * len(LEVELS) + [1.4] * len(LEVELS) +
             [4 * top, 2 * top])

    measured = {(code, level): value for code, level, value in rows}
    for pair in steps:
        if not all(word in measured for word in pair):
            raise EnvelopeError(f"the step {pair} is not among the fit's rows")

    def residuals(vector):
        params = vector_to_params(vector, tau)
        found, models = [], {}
        for code, level, value in rows:
            try:
                model = steady(code, level, params, start=value)
            except EnvelopeError:
                found += [10.0, 10.0]
                continue
            models[code, level] = model
            found.append(20 * math.log10(abs(model) / abs(value)))
            found.append(DEGREE_WEIGHT * math.degrees(np.angle(model / value)))
        for lower, upper in steps:
            if lower in models and upper in models:
                found.append(STEP_WEIGHT * 20 * math.log10(abs(models[upper] / models[lower]) / abs(measured[upper] / measured[lower])))
            else:
                found.append(10.0)
        return found

    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = optimize.least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", max_nfev=400)
    if result.status <= 0:
        raise EnvelopeError(f"the fit did not converge: {result.message}")
    return vector_to_params(result.x, tau), np.array(result.fun)
