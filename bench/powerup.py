#!/usr/bin/env python3
"""Power-up figures of a start-up transient: rises, settling time and peaks."""

import math

VBAT_READY_V = 2.2       # settling is timed from VBAT first reaching this
SETTLE_BAND_V = 6e-3     # VREF within this of its running value
PEAK_NODES = ("vref", "vbe", "vptat")


class PowerupError(ValueError):
    pass


def _checked(times, values, what):
    times, values = list(times), list(values)
    if len(times) != len(values):
        raise PowerupError("%d times but %d values of %s" % (len(times), len(values), what))
    if len(times) < 2:
        raise PowerupError("%s has fewer than two points" % what)
    for t, v in zip(times, values):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise PowerupError("%s holds a value that is not finite" % what)
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PowerupError("the times of %s do not rise" % what)
    return times, values


def rises(times, vref, running):
    """How often VREF rises through half its running value."""
    times, vref = _checked(times, vref, "vref")
    if not running > 0:
        raise PowerupError("running VREF %r is not positive" % running)
    half = running / 2
    return sum(1 for a, b in zip(vref, vref[1:]) if a < half <= b)


def settle_time(times, vbat, vref, running, band=SETTLE_BAND_V, ready=VBAT_READY_V):
    """Seconds from VBAT first reaching `ready` until VREF enters and stays
    within `band` of `running`; zero where it is there already.  A VREF
    still outside the band at the last point gives the whole time from
    `ready` to the end of the run plus one step, so it can never pass as
    settled."""
    times, vbat = _checked(times, vbat, "vbat")
    times, vref = _checked(times, vref, "vref")
    start = next((t for t, v in zip(times, vbat) if v >= ready - 1e-9), None)
    if start is None:
        raise PowerupError("VBAT never reaches %g V (peak %g V)" % (ready, max(vbat)))
    outside = [i for i, v in enumerate(vref) if abs(v - running) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return times[-1] - start + (times[-1] - times[-2])
    return max(0.0, times[last + 1] - start)


def peak(waves, nodes=PEAK_NODES):
    """(volts, node) of the highest of the given nodes over the run."""
    best = None
    for node in nodes:
        if node not in waves:
            raise PowerupError("node %s is not in the waveform data" % node)
        top = max(waves[node])
        if not math.isfinite(top):
            raise PowerupError("node %s holds a value that is not finite" % node)
        if best is None or top > best[0]:
            best = (top, node)
    return best


def figures(waves, times, running):
    """rises, settle_us and peak_v of one power-up, as (name, value) pairs,
    and the node that set the peak."""
    for node in ("vbat", "vref"):
        if node not in waves:
            raise PowerupError("node %s is not in the waveform data" % node)
    volts, node = peak(waves)
    return [("rises", rises(times, waves["vref"], running)),
            ("settle_us", settle_time(times, waves["vbat"], waves["vref"], running) * 1e6),
            ("peak_v", volts)], node
