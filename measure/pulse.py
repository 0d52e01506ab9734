"""Loop-filter numerator coefficients from sampled DAC pulse responses."""

import argparse
import math
import pathlib
import sys

import numpy as np

PATHS = ("dac1", "dac2")
# taps where the ideal numerator is not zero, first and last
# DAC1's NRZ pulse reaches into the next period and passes both integrators, DAC2's RZ pulse does neither.
TAPS = {"dac1": (1, 3), "dac2": (1, 2)}
# samples n = 0 to 12 at least
COUNT = 13


class PulseError(ValueError):
    pass


def response(values, count=COUNT):
    """A sampled pulse response as a float array of count samples or more. Raises if it is not one."""
    if values is None:
        raise PulseError("no response")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PulseError("the response holds a value that is not a number") from None
    if array.ndim != 1:
        raise PulseError(f"a response must be one row of samples, not of shape {array.shape}")
    if array.size < count:
        raise PulseError(f"{array.size} samples, {count} or more needed")
    if not np.all(np.isfinite(array)):
        raise PulseError("the response holds NaN or infinity")
    if not np.any(array):
        raise PulseError("the response is zero throughout")
    return array


def denominator(a1, a2):
    """The resonator's (a1, a2), checked."""
    try:
        values = (float(a1), float(a2))
    except (TypeError, ValueError):
        raise PulseError(f"garbled denominator {a1!r}, {a2!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise PulseError("the denominator holds NaN or infinity")
    return values


def numerator(samples, a1, a2):
    """b[n] = h[n] + a1 h[n-1] + a2 h[n-2], with h zero before the pulse."""
    h = response(samples, count=1)
    a1, a2 = denominator(a1, a2)
    padded = np.concatenate((np.zeros(2), h))
    return padded[2:] + a1 * padded[1:-1] + a2 * padded[:-2]


def coefficients(samples, a1, a2, path, count=COUNT):
    """The path's numerator coefficients and the residual of every other tap.

    The residual is the largest numerator tap outside the kept ones (n = 0 and the later taps), in
    percent of the largest kept coefficient. It is small only where the denominator describes the
    response.
    """
    if path not in TAPS:
        raise PulseError(f"unknown path {path!r}")
    first, last = TAPS[path]
    b = numerator(response(samples, count), a1, a2)
    kept = b[first:last + 1]
    scale = np.abs(kept).max()
    if scale == 0:
        raise PulseError(f"{path}: every kept coefficient is zero")
    others = np.concatenate((b[:first], b[last + 1:]))
    return kept, 100 * np.abs(others).max() / scale


def path_error_pct(transistor, model):
    """Largest difference of one path's coefficients over the model's largest, in percent."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or transistor.size == 0:
        raise PulseError(f"coefficient rows of shapes {transistor.shape} and {model.shape} do not match")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise PulseError("a coefficient is NaN or infinity")
    scale = np.abs(model).max()
    if scale == 0:
        raise PulseError("every model coefficient is zero")
    return 100 * float(np.abs(transistor - model).max()) / scale


def coef_error_pct(transistor, model):
    """(worst error over both paths, {path: error}) from {path: coefficients} of each side."""
    errors = {}
    for path in PATHS:
        if path not in transistor or path not in model:
            raise PulseError(f"no {path} coefficients")
        errors[path] = path_error_pct(transistor[path], model[path])
    return max(errors.values()), errors


def compare(measured, modelled, a1, a2, count=COUNT):
    """Coefficients, residuals and errors of both paths from {path: samples} of each side."""
    result = {}
    for side, responses in (("transistor", measured), ("model", modelled)):
        if not isinstance(responses, dict):
            raise PulseError(f"the {side} responses are not given per path")
        for path in PATHS:
            kept, residual = coefficients(responses.get(path), a1, a2, path, count)
            result.setdefault(path, {})[side] = kept
            result[path][f"{side}_residual_pct"] = residual
    worst, errors = coef_error_pct({path: result[path]["transistor"] for path in PATHS},
                                   {path: result[path]["model"] for path in PATHS})
    for path in PATHS:
        result[path]["error_pct"] = errors[path]
    result["coef_error_pct"] = worst
    return result


def report(result, a1, a2, stream=sys.stdout):
    """Per path the coefficients of both sides in mV, the error and the residuals."""
    print(f"denominator 1 {a1:+.6f} z^-1 {a2:+.6f} z^-2", file=stream)
    for path in PATHS:
        first, last = TAPS[path]
        entry = result[path]
        taps = " ".join(f"b{n:<10d}" for n in range(first, last + 1))
        print(f"{path}            {taps}", file=stream)
        for side in ("transistor", "model"):
            values = " ".join(f"{value * 1e3:<+11.5f}" for value in entry[side])
            print(f"  {side:<12s} {values} mV, residual {entry[f'{side}_residual_pct']:.2f}%", file=stream)
        print(f"  error        {entry['error_pct']:.3f}% of the model's largest coefficient", file=stream)
    print(f"worst error over both paths {result['coef_error_pct']:.3f}%", file=stream)


def figures(result):
    values = {"coef_error_pct": result["coef_error_pct"]}
    for path in PATHS:
        values[f"{path}_error_pct"] = result[path]["error_pct"]
        values[f"{path}_residual_pct"] = result[path]["transistor_residual_pct"]
        values[f"{path}_model_residual_pct"] = result[path]["model_residual_pct"]
    return values


def write_responses(path, responses):
    """One line a path: its name, then the samples in volts."""
    lines = [f"{name} " + " ".join(f"{value:.9e}" for value in response(responses[name], count=1))
             for name in PATHS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_responses(path, count=COUNT):
    """{path: samples} from a file written by write_responses. Raises on a missing or garbled line."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PulseError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name not in PATHS:
            raise PulseError(f"{path}: unknown line {line[:40]!r}")
        if name in found:
            raise PulseError(f"{path}: {name} given twice")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PulseError(f"{path}: garbled sample in the {name} line") from None
        found[name] = response(values, count)
    missing = [name for name in PATHS if name not in found]
    if missing:
        raise PulseError(f"{path}: no {', '.join(missing)} response")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="numerator coefficients of the transistor and model pulse responses")
    parser.add_argument("transistor", help="responses of the transistors, as the pulse bench writes them")
    parser.add_argument("model", help="responses of the loop model, in the same form")
    parser.add_argument("--denominator", nargs=2, metavar=("A1", "A2"), required=True,
                        help="the resonator's 1 + a1 z^-1 + a2 z^-2")
    arguments = parser.parse_args(argv)
    try:
        a1, a2 = denominator(*arguments.denominator)
        result = compare(read_responses(arguments.transistor), read_responses(arguments.model), a1, a2)
    except PulseError as error:
        print(f"pulse measurement failed: {error}", file=sys.stderr)
        return 1
    report(result, a1, a2, stream=sys.stderr)
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
