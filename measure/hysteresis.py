"""Static hysteresis thresholds from DC sweeps"""

from .waveform import TraceError, read_columns

# Differential output that counts as latched
LATCHED_V = 0.1


def read_sweep(path):
    """Input and output columns of one DC sweep written by wrdata (wr_singlescale, wr_vecnames), in sweep order."""
    header, columns = read_columns(path)
    if "vin" not in header or "vout" not in header:
        raise TraceError(f"{path} lacks the vectors vin and vout")
    if len(columns["vin"]) < 2:
        raise TraceError(f"{path} holds fewer than two points")
    return columns["vin"], columns["vout"]


def threshold(vin, vout, rising):
    """Input at which a sweep flips the latch, midway between the last point before the flip and the first after.

    A rising sweep must start latched low and end latched high, a falling one the other way round.
    """
    sign = 1 if rising else -1
    direction = "up" if rising else "down"
    if len(vin) != len(vout) or len(vin) < 2:
        raise TraceError(f"the {direction} sweep has no points to judge")
    if any(sign * (later - earlier) <= 0 for earlier, later in zip(vin, vin[1:])):
        raise TraceError(f"the {direction} sweep's input does not move {direction} at every point")
    if sign * vout[0] > -LATCHED_V:
        raise TraceError(f"the {direction} sweep did not start latched {'low' if rising else 'high'} "
                         f"(output {vout[0] * 1e3:.1f} mV)")
    if sign * vout[-1] < LATCHED_V:
        raise TraceError(f"the {direction} sweep never flipped the latch (output {vout[-1] * 1e3:.1f} mV at the end)")
    flip = next(index for index, value in enumerate(vout) if sign * value > 0)
    return (vin[flip - 1] + vin[flip]) / 2


def refer_to_input(level, gain, divider):
    """A level at the paths' input referred to the receiver input through the pre-amp and the coupling divider."""
    if not gain > 0 or not divider > 0:
        raise TraceError(f"cannot refer to the input with a pre-amp gain of {gain:g} and a divider of {divider:g}")
    return level / (gain * divider)


def offset_and_window(up, down):
    """Midpoint and half-width of a window between the up and down thresholds."""
    if up <= down:
        raise TraceError(f"the up threshold ({up * 1e3:.3f} mV) does not lie above the down one ({down * 1e3:.3f} mV)")
    return (up + down) / 2, (up - down) / 2
