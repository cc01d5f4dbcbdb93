DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# an edge has settled once its output is this close to the rail, as a share of vdd
SETTLED = 0.002


def ramp_time(slew):
    """full swing time of a straight ramp with the given 20 to 80% slew"""
    return slew / (SLEW_HIGH - SLEW_LOW)


def crossing(time, values, level, rising, start=0.0):
    """first time after start at which values pass level in the given sense"""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    sense = "rise" if rising else "fall"
    raise ValueError(f"no {sense} through {level:.4g} after {start:.4g} s")


def integral(time, values, start, stop):
    """trapezoidal integral of values from start to stop, both inside the data"""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"integral from {start:.4g} to {stop:.4g} s outside the data")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            share = (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])

        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def settle_time(time, values, rail, vdd, start):
    """first time after start at which the output passes within SETTLED of its rail,
    the rule by which the transient stops"""
    band = SETTLED * vdd
    for index in range(len(time)):
        if time[index] >= start and (values[index] > rail - band if rail > 0 else values[index] < band):
            return time[index]
    raise ValueError(f"output at {values[-1]:.4g} V has not settled to {rail:.4g} V "
                     f"by {time[-1]:.4g} s")


# a node is quiet once it stays this close to its last value, as a share of vdd; the
# measuring run must show every node quiet over the last QUIET_SHARE of its record
QUIET = 0.05
QUIET_SHARE = 0.2


def quiet_time(time, nodes, vdd):
    """earliest time after which every node stays within QUIET of its last value"""
    band = QUIET * vdd
    latest = time[0]
    for values in nodes.values():
        final = values[-1]
        last = max((index for index, value in enumerate(values) if abs(value - final) > band), default=None)
        if last is not None:
            latest = max(latest, time[last + 1])
    return latest


def check_quiet(time, quiet):
    if quiet > time[-1] - QUIET_SHARE * (time[-1] - time[0]):
        raise ValueError(f"a node is still moving at {quiet:.4g} s, near the end of the record "
                         f"at {time[-1]:.4g} s")


def window_end(start, settled, ramp):
    """twice the settling time, and never short of two input ramps"""
    return max(start + 2 * (settled - start), start + 2 * ramp)


def edge(wave, vdd, slew, load, rising_in, rising_out, leakage_before, leakage_after, start, until=0.0):
    """delay, slew, internal energy and input charge of one edge

    wave holds time, input, output, the vdd source current and the input source current
    (ngspice's sign, positive into the source's plus node). leakage_* are supply currents
    in A of the static states before and after the edge. The window runs to until where
    inner nodes settle later than the output."""
    time, input_, output = wave["time"], wave["input"], wave["output"]
    ramp = ramp_time(slew)

    input_half = crossing(time, input_, DELAY_LEVEL * vdd, rising_in, start)
    output_half = crossing(time, output, DELAY_LEVEL * vdd, rising_out, start)
    low = crossing(time, output, SLEW_LOW * vdd if rising_out else SLEW_HIGH * vdd, rising_out, start)
    high = crossing(time, output, SLEW_HIGH * vdd if rising_out else SLEW_LOW * vdd, rising_out, start)

    rail = vdd if rising_out else 0.0
    settled = settle_time(time, output, rail, vdd, output_half)
    stop = max(window_end(start, settled, ramp), until)
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"data end at {time[-1]:.4g} s, before the window end {stop:.4g} s")

    energy, capacitance = drawn(wave, vdd, load, rising_in, rising_out, leakage_before, leakage_after,
                                0.0, output_half, stop)
    return {
        "delay": output_half - input_half,
        "slew": high - low,
        "energy": energy,
        "capacitance": capacitance,
        "window": stop,
    }


def drawn(wave, vdd, load, rising_in, charges_load, leakage_before, leakage_after, begin, middle, stop):
    """internal energy and input capacitance over begin to stop; leakage is that of the state
    before middle and after it, and the load's CV2 is taken out where the output charges it"""
    time = wave["time"]
    supplied = -integral(time, wave["supply"], begin, stop) * vdd
    leaked = vdd * (leakage_before * (middle - begin) + leakage_after * (stop - middle))
    energy = supplied - leaked - (load * vdd * vdd if charges_load else 0.0)

    charge = -integral(time, wave["drive"], begin, stop)
    capacitance = (charge if rising_in else -charge) / vdd
    if capacitance <= 0:
        raise ValueError(f"input drew {charge:.4g} C on a {'rising' if rising_in else 'falling'} edge")
    return energy, capacitance


def fastest_transition(time, nodes, vdd):
    """shortest 20 to 80% transition among nodes that swing over half the supply"""
    fastest = None
    for name, values in nodes.items():
        if max(values) - min(values) < 0.5 * vdd:
            continue
        rising = values[-1] > values[0]
        low, high = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if rising else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        try:
            first = crossing(time, values, low, rising)
            second = crossing(time, values, high, rising, first)
        except ValueError:
            continue
        if fastest is None or second - first < fastest:
            fastest = second - first
    if fastest is None:
        raise ValueError("no node makes a full transition")
    return fastest
