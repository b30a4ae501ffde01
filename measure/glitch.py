"""Glitch post step: area-equivalent delay and the glitch areas of the 0x7F to 0x80 carry."""

from measure.cli import note, run, transient_parser
from measure.stimulus import glitch_sequence, sample_time
from measure.waveform import (
    MeasureError,
    drift_mv,
    read_waveform,
    require_span,
    require_time_step,
    window_integral,
    window_mean,
)

NOMINAL_FULL_SCALE = 0.510
FULL_SCALE_LIMITS = (0.7, 1.3)
CARRY_LIMITS = (0.5, 1.5)
SETTLE = 1e-9


def window_bounds(edge, period):
    """From the sampling edge to the handover after the one that applies the code."""
    return edge, edge + 1.5 * period


def settled_values(t, v, edge, period, settle=SETTLE, hold_end=None):
    """Mean of v just before the window opens, and the settled level of the new code.

    The new code's level is taken just before hold_end, the end of its hold, or just
    before the window closes when no hold end is given. A cell that switches after the
    window then still counts in the ideal step, and its lateness in the area.
    """
    start, stop = window_bounds(edge, period)
    end = stop if hold_end is None else hold_end
    if end < stop:
        raise MeasureError(f"the hold ending at {end:.6g} s ends before its window at {stop:.6g} s")
    return window_mean(t, v, start - settle, start), window_mean(t, v, end - settle, end)


# ideal step in a window, shared with the model's characterisation
def ideal_step_delay(integral, before, after, width):
    """Time into a window at which an ideal step from before to after leaves the window's area."""
    if after == before:
        raise MeasureError("no step in the window")
    return (after * width - integral) / (after - before)


def area_over_step(integral, before, after, width, step_at):
    """Area of a window less that of an ideal step from before to after, step_at into it."""
    return integral - (before * step_at + after * (width - step_at))


def area_delay(t, v, edge, period, settle=SETTLE, hold_end=None):
    """Return (delay from the edge, value before, value after) of a step in its window.

    The delay puts an ideal step where it leaves the same area as the real one.
    """
    start, stop = window_bounds(edge, period)
    before, after = settled_values(t, v, edge, period, settle, hold_end)
    delay = ideal_step_delay(window_integral(t, v, start, stop), before, after, stop - start)
    return delay, before, after


def glitch_area(t, v, edge, period, delay, settle=SETTLE, hold_end=None):
    """Area of v less an ideal step placed delay after the edge, over the window."""
    start, stop = window_bounds(edge, period)
    before, after = settled_values(t, v, edge, period, settle, hold_end)
    return area_over_step(window_integral(t, v, start, stop), before, after, stop - start, delay), before, after


def hold_ends(codes, indices, t0, period):
    """Sampling edge of the next other code after each window's code, or after the last code."""
    ends = {}
    for name, index in indices.items():
        later = [j for j in range(index + 1, len(codes)) if codes[j] != codes[index]]
        ends[name] = sample_time(later[0] if later else len(codes), t0, period)
    return ends


def measure(argv=None):
    parser = transient_parser("glitch", "Glitch areas of the carry step and the held code.")
    args = parser.parse_args(argv)
    period = args.period

    wave = read_waveform(args.file, "time", ["vdiff", "vbn"])
    t, v = wave["time"], wave["vdiff"]
    codes, indices = glitch_sequence()
    edges = {name: sample_time(index, args.t0, period) for name, index in indices._asdict().items()}
    ends = hold_ends(codes, indices._asdict(), args.t0, period)
    for name, edge in edges.items():
        start, stop = window_bounds(edge, period)
        require_span(t, start - SETTLE, ends[name], f"{name} window and hold")
        require_time_step(t, start - SETTLE, stop, period / 32, f"{name} window")

    # full-scale step
    before, after = settled_values(t, v, edges["full_scale"], period, hold_end=ends["full_scale"])
    full_scale = after - before
    low, high = (limit * NOMINAL_FULL_SCALE for limit in FULL_SCALE_LIMITS)
    if not low <= full_scale <= high:
        raise MeasureError(
            f"full-scale step is {full_scale * 1e3:.4g} mV, outside {low * 1e3:.4g} to {high * 1e3:.4g} mV"
        )
    delay, _, _ = area_delay(t, v, edges["full_scale"], period, hold_end=ends["full_scale"])
    if not 0 < delay < 1.5 * period:
        raise MeasureError(f"full-scale step delay {delay * 1e9:.4g} ns falls outside its window")
    lsb = full_scale / 255

    # windows
    step, before, after = glitch_area(t, v, edges["carry"], period, delay, hold_end=ends["carry"])
    carry = (after - before) / lsb
    if not CARRY_LIMITS[0] <= carry <= CARRY_LIMITS[1]:
        raise MeasureError(f"0x7F to 0x80 step is {carry:.4g} LSB, outside {CARRY_LIMITS[0]} to {CARRY_LIMITS[1]} LSB")
    held, _, _ = glitch_area(t, v, edges["held"], period, delay, hold_end=ends["held"])
    step81, _, _ = glitch_area(t, v, edges["step81"], period, delay, hold_end=ends["step81"])

    note("measure.glitch", f"full-scale step {full_scale * 1e3:.5g} mV, LSB {lsb * 1e3:.4g} mV")
    return {
        "delay_ns": delay * 1e9,
        "step_area_pvs": step * 1e12,
        "held_area_pvs": held * 1e12,
        "area_delta_pvs": abs(step - held) * 1e12,
        "step81_area_pvs": step81 * 1e12,
        "step81_delta_pvs": abs(step81 - held) * 1e12,
        "carry_step_lsb": carry,
        "vbn_drift_mv": drift_mv(wave["vbn"]),
    }


def main(argv=None):
    run("measure.glitch", measure, argv)


if __name__ == "__main__":
    main()
