import math

POINTS_PER_LINE = 6


def _check_number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if not positive and value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")


def _check_bits(bits):
    if isinstance(bits, str):
        bits = list(bits)
    bits = list(bits)
    if not bits:
        raise ValueError("the bit pattern is empty")
    clean = []
    for index, bit in enumerate(bits):
        if bit in (0, 1, "0", "1") and not isinstance(bit, float):
            clean.append(int(bit))
        else:
            raise ValueError(f"bit {index} is {bit!r}, every bit must be 0 or 1")
    return clean


def _pwl(points):
    pairs = [f"{time:.6e} {level:.6f}" for time, level in points]
    lines = [" ".join(pairs[i:i + POINTS_PER_LINE]) for i in range(0, len(pairs), POINTS_PER_LINE)]
    return "\n+ ".join(lines)


def driver_pwl(bits, t_start, ui=800e-12, edge_20_80=100e-12, vcm=0.9, swing_ppd=0.8):
    """PWL sources for the p and n legs, and the start time of every bit.

    Each source sits behind 50 ohm, so it swings +-swing_ppd/2 open-circuit about vcm
    and launches swing_ppd peak-to-peak differential into a matched 100 ohm load.
    Returns ((pwl_p, pwl_n), bit_starts). Each string is the point list that goes
    inside PWL( ), and may continue over lines that begin with "+".
    """
    bits = _check_bits(bits)
    _check_number("t_start", t_start, positive=False)
    _check_number("ui", ui)
    _check_number("edge_20_80", edge_20_80)
    _check_number("vcm", vcm, positive=False)
    _check_number("swing_ppd", swing_ppd)
    ramp = edge_20_80 / 0.6
    if ramp >= ui:
        raise ValueError(f"a {edge_20_80:g} s edge (20-80 %) does not fit in a {ui:g} s bit")

    amplitude = swing_ppd / 2
    starts = [t_start + index * ui for index in range(len(bits))]

    # First edge leaves vcm exactly at t_start with the normal slope, so it
    # crosses the mid level at t_start like every later edge does.
    points = [(0.0, 0.0)]
    if t_start > 0:
        points.append((t_start, 0.0))
    level = 0.0
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        if target == level:
            continue
        if index == 0:
            points.append((t_start + ramp / 2, target))
        else:
            points.append((starts[index] - ramp / 2, level))
            points.append((starts[index] + ramp / 2, target))
        level = target
    points.append((starts[-1] + ui, level))

    pwl_p = _pwl([(time, vcm + offset) for time, offset in points])
    pwl_n = _pwl([(time, vcm - offset) for time, offset in points])
    return (pwl_p, pwl_n), starts
