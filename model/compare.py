"""Model against the transistor loop on a phase step"""

import numpy as np

from . import equations

# The model settles this many periods from its lock point before the periods it is compared on.
MODEL_LEAD = 40


class CompareError(ValueError):
    pass


def checked_errors(errors, name):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise CompareError(f"{name}: expected a non-empty sequence of errors")
    if not np.all(np.isfinite(errors)):
        raise CompareError(f"{name}: error is not finite")
    if np.any(np.abs(errors) >= 10e-9):
        raise CompareError(f"{name}: error over half a reference period (not in seconds, or a lost edge)")
    return errors


def checked_step_period(step_period, size, before):
    if not isinstance(step_period, (int, np.integer)) or not before <= step_period <= size - 2:
        raise CompareError(f"step period {step_period!r} leaves fewer than {before} periods before it "
                           f"or none after it in {size}")
    return int(step_period)


def predict(p, band, periods, step_s, step_period, trim=0):
    """Model errors and natural intervals over periods, in lock from the start, with the step.

    step_s is the reference phase step, positive when the reference edge comes later, so the
    period that ends on the stepped edge is step_s longer. The model runs MODEL_LEAD periods
    from its lock point first, so its own settling is not compared.
    """
    lengths = np.full(MODEL_LEAD + periods, p["tref_s"])
    lengths[MODEL_LEAD + step_period] += step_s
    start = equations.lock_point(p, band, trim)
    run = equations.locked_run(p, band, start, MODEL_LEAD + periods, trim, reference_periods=lengths)
    return run.errors[MODEL_LEAD:], run.natural[MODEL_LEAD:]


def response_error_pct(transistor, model, step_period, before):
    """Largest difference of two responses after the step, over the largest transistor response.

    Each sequence is taken against its own mean over the before periods ahead of the step, so a
    difference in static error (judged by its own rows) does not count. The period that ends on
    the stepped edge is left out: the step enters its error one for one whatever the loop does.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape:
        raise CompareError(f"{transistor.size} transistor periods against {model.size} model periods")
    window = slice(step_period - before, step_period)
    after = slice(step_period + 1, None)
    response = transistor[after] - transistor[window].mean()
    predicted = model[after] - model[window].mean()
    scale = np.max(np.abs(response))
    if scale == 0:
        raise CompareError("the transistor run shows no response to the step")
    return float(100 * np.max(np.abs(response - predicted)) / scale)


def step_error_pct(transistor, model, step_period, before=3):
    """response_error_pct of two error sequences, checked."""
    transistor = checked_errors(transistor, "transistor errors")
    model = checked_errors(model, "model errors")
    step_period = checked_step_period(step_period, transistor.size, before)
    return response_error_pct(transistor, model, step_period, before)


def compare_step(p, band, errors, naturals, step_s, step_period, before=3, trim=0):
    """The model's prediction of a settled run with the step, and the agreement figure.

    errors are the transistor errors at the detector and naturals the transistor's natural
    intervals (injected edge to the next natural edge, any constant offset), one a period. The
    figure is the worse of the two sequences' step_error_pct: the errors carry the injection
    term and the natural intervals the pump, the lag and the ring's gain alone.
    Returns (model errors, model naturals, figure, figure on errors, figure on naturals).
    """
    errors = checked_errors(errors, "transistor errors")
    naturals = np.asarray(naturals, dtype=float)
    if naturals.shape != errors.shape or not np.all(np.isfinite(naturals)):
        raise CompareError(f"{naturals.size} natural intervals against {errors.size} errors, or not finite")
    step_period = checked_step_period(step_period, errors.size, before)
    model_errors, model_naturals = predict(p, band, errors.size, step_s, step_period, trim)
    on_errors = response_error_pct(errors, model_errors, step_period, before)
    on_naturals = response_error_pct(naturals, model_naturals, step_period, before)
    return model_errors, model_naturals, max(on_errors, on_naturals), on_errors, on_naturals
