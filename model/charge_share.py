"""ALKIR array weights by charge conservation"""

import functools

import numpy as np

FCLK = 80e6
SHARE_RATIO = 2.0 / 3.0
SUBBANKS = ["A_A", "A_B", "B_A", "B_B", "L_C", "L_D"]
PIECES = [8, 8, 8, 8, 8, 9]
BAND_CENTRES = np.arange(10e6, 70e6 + 1.0, 5e6)
BAND_HALF_WIDTH = 0.3e6
BAND_STEP = 50e3
GAIN_FREQUENCY = 1.25e6
SUPERFRAMES = 9
FIRST_SUPERFRAME = 1

# Array ports in the order of alkir_cdac_array
NETS = ([f"TOP_{name}" for name in SUBBANKS] + ["H", "HREF"]
        + [f"BOT_{name}{piece}" for name, count in zip(SUBBANKS, PIECES)
           for piece in range(1, count + 1)]
        + ["VSSA"])

# Nets once the pieces of each tap are merged: six tops, H, HREF, the 24 tap
# nets in sequencer order (MSBa 1-8, MSBb 1-8, LSB 9-16), the 2-unit and
# 1-unit pieces of tap 16, and VSSA
TOP = list(range(6))
H = 6
HREF = 7
TAP = list(range(8, 32))
PIECE_2 = 32
PIECE_1 = 33
VSSA = 34
MERGED = 35
TAPS_OF = [TAP[4 * bank:4 * bank + 4] for bank in range(6)]

# Drive codes of an event; a code of 0 or more is the input column it samples
FLOAT = -2
HELD = -1


class ChargeError(ValueError):
    pass


def _merge_map():
    target = [0] * len(NETS)
    for index, name in enumerate(NETS):
        if name.startswith("TOP_"):
            target[index] = SUBBANKS.index(name[4:])
        elif name == "H":
            target[index] = H
        elif name == "HREF":
            target[index] = HREF
        elif name == "VSSA":
            target[index] = VSSA
        else:
            bank = SUBBANKS.index(name[4:7])
            piece = int(name[7:])
            if bank == 5 and piece == 8:
                target[index] = PIECE_2
            elif bank == 5 and piece == 9:
                target[index] = PIECE_1
            else:
                target[index] = TAP[4 * bank + min((piece - 1) // 2, 3)]
    incidence = np.zeros((MERGED, len(NETS)))
    incidence[target, np.arange(len(NETS))] = 1.0
    return incidence


MERGE = _merge_map()


def check_matrix(matrix, size=len(NETS)):
    """Return the matrix as floats, or raise ChargeError if it is no Maxwell matrix."""
    try:
        matrix = np.array(matrix, dtype=float)
    except (TypeError, ValueError):
        raise ChargeError("the capacitance matrix is not numeric") from None
    if matrix.shape != (size, size):
        raise ChargeError(f"the capacitance matrix is {matrix.shape}, expected ({size}, {size})")
    if not np.all(np.isfinite(matrix)):
        raise ChargeError("the capacitance matrix holds a value that is not finite")
    diagonal = np.diag(matrix)
    if np.any(diagonal < 0.0):
        raise ChargeError("a net has a negative total capacitance")

    # Allow for the six digits that the bench prints, pair by pair
    floor = 1e-9 * max(float(np.max(diagonal)), 1e-30)
    tolerance = 1e-4 * np.sqrt(np.outer(diagonal, diagonal)) + floor
    if np.any(np.abs(matrix - matrix.T) > tolerance):
        raise ChargeError("the capacitance matrix is not symmetric")
    off = matrix - np.diag(diagonal)
    if np.any(off > tolerance):
        raise ChargeError("a coupling term of the matrix is positive")
    if np.any(matrix.sum(axis=1) < -1e-4 * diagonal - floor):
        raise ChargeError("a net couples to others by more than its total capacitance")
    return 0.5 * (matrix + matrix.T)


def merge_taps(matrix):
    """Join the pieces of every tap by adding their rows and columns."""
    matrix = check_matrix(matrix)
    merged = MERGE @ matrix @ MERGE.T
    for net in TOP + [H] + TAP + [PIECE_2, PIECE_1]:
        if merged[net, net] <= 0.0:
            raise ChargeError("a top plate, H or a tap net has no capacitance")
    return merged


# Sequencer schedule, half h = 2 * cycle (clock high) or 2 * cycle + 1
def _within(half, first, last):
    return first <= half <= last


def _moved(half, primed, group):
    return _within(half, 33 + 2 * group, 46) or (primed and _within(half, 1 + 2 * group, 14))


def _lsb_held(half, primed, tap):
    return (_within(half, 16 + 2 * tap, 32) or _within(half, 48 + 2 * tap, 63)
            or (primed and half == 0))


def schedule(half, primed):
    """Switch states of one half cycle, as alkir_sequencer's schedule with CAL low."""
    samp = np.zeros(24, bool)
    park = np.zeros(24, bool)
    moved = np.zeros(24, bool)
    for t in range(8):
        samp[t] = half == 2 * t
        moved[t] = _moved(half, False, 1)
        park[t] = not (_within(half, 2 * t, 32) or moved[t])
        samp[8 + t] = half == 32 + 2 * t
        moved[8 + t] = primed and _within(half, 3, 14)
        park[8 + t] = not (_within(half, 32 + 2 * t, 63) or (primed and half == 0) or moved[8 + t])
    for t in range(8):
        group = 2 if t < 4 else 3 if t < 6 else 4 if t == 6 else 0
        samp[16 + t] = half in (16 + 2 * t, 48 + 2 * t)
        moved[16 + t] = group != 0 and _moved(half, primed, group)
        park[16 + t] = not (_lsb_held(half, primed, t) or moved[16 + t])
    moved_pieces = np.array([_moved(half, primed, 5), _moved(half, primed, 6)])
    park_pieces = np.array([not (_lsb_held(half, primed, 7) or moved_pieces[0]),
                            not (_lsb_held(half, primed, 7) or moved_pieces[1])])
    share = np.array([_within(half, 7, 8), _within(half, 15, 16), _within(half, 39, 40),
                      _within(half, 47, 48), _within(half, 23, 24) or _within(half, 55, 56),
                      _within(half, 31, 32) or half == 63 or (primed and half == 0)])
    late = primed and _within(half, 0, 14)
    track = np.array([not _within(half, 8, 46), not _within(half, 16, 46),
                      not (_within(half, 40, 63) or late), not (_within(half, 48, 63) or late),
                      not (_within(half, 24, 46) or _within(half, 56, 63) or late),
                      not (_within(half, 32, 46) or late)])
    window_a = _within(half, 33, 46)
    window_b = primed and _within(half, 1, 14)
    conn = np.array([window_a, window_a, window_b, window_b,
                     window_a or window_b, window_a or window_b])
    return {"samp": samp, "park": park, "moved": moved, "park_pieces": park_pieces,
            "moved_pieces": moved_pieces, "share": share, "track": track, "conn": conn,
            "split": not (window_a or window_b)}


def _event(state, column_of_cycle):
    """Drive codes and joins of the merged nets for one half cycle."""
    drive = np.full(MERGED, FLOAT)
    drive[[HREF, VSSA]] = HELD
    for bank in range(6):
        if state["track"][bank]:
            drive[TOP[bank]] = HELD
    # Drive a tracking tap with the sample that it holds when its half ends
    for t in range(24):
        if state["samp"][t]:
            drive[TAP[t]] = column_of_cycle
        elif state["park"][t] or state["moved"][t]:
            drive[TAP[t]] = HELD
    # Hold a tap that a SAR group has moved, as a reference drives it
    for net, index in ((PIECE_2, 0), (PIECE_1, 1)):
        if state["park_pieces"][index] or state["moved_pieces"][index]:
            drive[net] = HELD
    # Join the connected tops, each sharing subbank with H, and tap 16's pieces
    joins = [[TOP[bank] for bank in range(6) if state["conn"][bank]]]
    joins += [[H] + TAPS_OF[bank] for bank in range(6) if state["share"][bank]]
    if state["split"]:
        joins.append([TAP[23], PIECE_2, PIECE_1])
    return drive, [group for group in joins if len(group) > 1]


@functools.lru_cache(maxsize=4)
def superframe_events(superframes=SUPERFRAMES, first=FIRST_SUPERFRAME):
    """Events of every half cycle from reset, the samples of superframe `first` as columns."""
    events = []
    for frame in range(superframes):
        for half in range(64):
            cycle = half // 2
            column = cycle if frame == first else HELD
            events.append(_event(schedule(half, frame >= 1), column))
    return tuple(events)


@functools.lru_cache(maxsize=4)
def _compiled_superframes(superframes, first):
    return compile_events(superframe_events(superframes, first), MERGED, 32)


def _groups(count, joins):
    parent = list(range(count))

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for group in joins:
        for net in group[1:]:
            parent[root(net)] = root(group[0])
    members = {}
    for net in range(count):
        members.setdefault(root(net), []).append(net)
    return list(members.values())


def compile_events(events, count, columns):
    """Turn (drive, joins) events into floating-group incidences and driven voltages."""
    compiled = []
    for index, (drive, joins) in enumerate(events):
        drive = np.asarray(drive)
        if drive.shape != (count,):
            raise ChargeError(f"event {index} drives {drive.shape} nets, the matrix has {count}")
        driven = np.zeros((count, columns))
        floating = []
        for group in _groups(count, joins):
            codes = {int(drive[net]) for net in group} - {FLOAT}
            if len(codes) > 1:
                raise ChargeError(f"event {index}: nets {group} are joined to two drivers")
            if not codes:
                floating.append(group)
                continue
            code = codes.pop()
            if code >= 0:
                if code >= columns:
                    raise ChargeError(f"event {index}: input column {code} out of range")
                driven[group, code] = 1.0
        incidence = np.zeros((len(floating), count))
        for row, group in enumerate(floating):
            incidence[row, group] = 1.0
        compiled.append((incidence, incidence.sum(axis=0) == 0.0, driven))
    return compiled


def step_charge(matrix, events, columns, compiled=None):
    """Step charge conservation through events; return the voltages after each.

    matrix is the Maxwell capacitance matrix of the nets (row sums are the
    capacitance to ground). Each event is (drive, joins): drive holds FLOAT,
    HELD (a constant, zero here) or the input column that the net samples, and
    joins lists groups of nets that switches join. A net that floats keeps the
    charge that it held before the event, and a joined group keeps the sum.
    Returns an array (events, nets, columns) of voltages per unit input.
    """
    matrix = np.asarray(matrix, dtype=float)
    count = matrix.shape[0]
    if compiled is None:
        compiled = compile_events(events, count, columns)
    voltage = np.zeros((count, columns))
    history = np.zeros((len(compiled), count, columns))
    for index, (incidence, driven, values) in enumerate(compiled):
        new = values.copy()
        if incidence.shape[0]:
            charge = incidence @ (matrix @ voltage)
            system = incidence @ matrix @ incidence.T
            right = charge - incidence @ matrix[:, driven] @ values[driven]
            solution = _solve(system, right, index)
            new += incidence.T @ solution
        voltage = new
        history[index] = voltage
    return history


def _solve(system, right, index):
    # A floating island with no capacitance to a driven net (an ideal array
    # with its top and bottoms all floating) leaves its common level open.
    # Least squares then picks one; the charges, which are all that later
    # events use, do not depend on it.
    scale = np.max(np.abs(right), initial=0.0) + np.max(np.abs(system))
    try:
        solution = np.linalg.solve(system, right)
        if np.all(np.isfinite(solution)) and \
                np.max(np.abs(system @ solution - right), initial=0.0) <= 1e-9 * scale:
            return solution
    except np.linalg.LinAlgError:
        pass
    solution = np.linalg.lstsq(system, right, rcond=None)[0]
    if np.max(np.abs(system @ solution - right), initial=0.0) > 1e-9 * scale:
        raise ChargeError(f"event {index}: a floating group holds charge but no capacitance")
    return solution


def _top_step(merged, drive, joins, top, stepped):
    """Top voltage when the nets `stepped` move by 1 V in a given configuration."""
    drive = np.array(drive)
    drive[drive >= 0] = HELD
    drive[stepped] = 0
    return step_charge(merged, [(drive, joins)], 1)[0, top, 0]


def output_weights(matrix, superframes=SUPERFRAMES):
    """Weights of both output phases over past samples, normalised by the DAC step.

    Returns (weights_a, weights_b): entry k is the weight of the sample taken
    k cycles before the conversion starts (MSBa with LSB, then MSBb with LSB).
    Each is the top voltage at the first decision over the top step that the
    MSB group's move to a reference gives, times 32/64, with the sign of y.
    The filter is the interleaved FIR/IIR charge-sharing filter of "Flexible
    Digital-Intensive Wireless Receivers in Nanometer CMOS", sections 2.2 to 2.8.
    """
    return merged_weights(merge_taps(matrix), superframes)


def merged_weights(merged, superframes=SUPERFRAMES):
    """output_weights on a matrix whose pieces are already merged (MERGED nets)."""
    merged = check_matrix(merged, size=MERGED)
    first = FIRST_SUPERFRAME
    events = superframe_events(superframes, first)
    history = step_charge(merged, events, 32, _compiled_superframes(superframes, first))
    length = 32 * (superframes - first) + 17
    phases = []
    for phase, half, top, msb in ((0, 33, TOP[0], TAP[0:8]), (1, 1, TOP[2], TAP[8:16])):
        weights = np.zeros(length)
        alpha = None
        for frame in range(first, superframes):
            index = 64 * frame + half
            drive, joins = events[index]
            if alpha is None:
                alpha = 2.0 * _top_step(merged, drive, joins, top, msb)
                if alpha <= 0.0:
                    raise ChargeError("the MSB group does not move the top plates")
            conversion = 32 * frame + (16 if phase == 0 else 0)
            for position in range(32):
                lag = conversion - (32 * first + position)
                value = -history[index, top, position] / alpha
                if lag < 0:
                    if abs(value) > 1e-9:
                        raise ChargeError("an output depends on a later sample")
                    continue
                weights[lag] += value
        phases.append(weights)
    return phases[0], phases[1]


def ideal_weights(length=32 * (SUPERFRAMES - FIRST_SUPERFRAME) + 17):
    """Impulse response of y(n) = (1/48)[x(n-1) + ... + x(n-16)] + (2/3) y(n-4)."""
    weights = np.zeros(length)
    for k in range(length):
        fir = 1.0 / 48.0 if 1 <= k <= 16 else 0.0
        weights[k] = fir + (SHARE_RATIO * weights[k - 4] if k >= 4 else 0.0)
    return weights


def response(weights, frequencies, fclk=FCLK):
    lags = np.arange(len(weights))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    return np.exp(-2j * np.pi * np.outer(frequencies, lags) / fclk) @ weights


def band_frequencies():
    points = int(round(2 * BAND_HALF_WIDTH / BAND_STEP)) + 1
    return np.concatenate([np.linspace(centre - BAND_HALF_WIDTH, centre + BAND_HALF_WIDTH, points)
                           for centre in BAND_CENTRES])


def rejection_db(weights_a, weights_b, fclk=FCLK):
    """Worst band rejection: the smaller DC gain over the larger band gain of both phases."""
    dc = min(abs(np.sum(weights_a)), abs(np.sum(weights_b)))
    band = band_frequencies()
    worst = max(np.max(np.abs(response(weights_a, band, fclk))),
                np.max(np.abs(response(weights_b, band, fclk))))
    if dc <= 0.0:
        raise ChargeError("the array has no DC gain")
    return 20.0 * np.log10(dc / worst)


def farthest(values, target):
    """The value farthest from target (the first of equals)."""
    values = list(values)
    return max(values, key=lambda value: abs(value - target))


def gain_db(weights, frequency, fclk=FCLK):
    return 20.0 * np.log10(abs(response(weights, frequency, fclk)[0]))


def share_ratios(merged):
    """C_H over C_H plus each subbank, every capacitance of the matrix included."""
    ratios = []
    for bank in range(6):
        side = TAPS_OF[bank] + ([PIECE_2, PIECE_1] if bank == 5 else [])
        coupling = merged[H, side].sum()
        history = merged[H, H] + coupling
        subbank = merged[np.ix_(side, side)].sum() + coupling
        ratios.append(history / (history + subbank))
    return ratios


def tap_nets(merged):
    """Capacitance matrix of the 24 tap nets, tap 16 with its pieces."""
    incidence = np.zeros((24, MERGED))
    for t in range(24):
        incidence[t, TAP[t]] = 1.0
    incidence[23, [PIECE_2, PIECE_1]] = 1.0
    return incidence @ merged @ incidence.T


def array_figures(matrix, fclk=FCLK):
    """Figures of one array from its 58-net Maxwell capacitance matrix in fF."""
    merged = merge_taps(matrix)
    weights_a, weights_b = output_weights(matrix)
    ideal_gain = gain_db(ideal_weights(), GAIN_FREQUENCY, fclk)
    taps = tap_nets(merged)
    totals = np.diag(taps)
    couplings = -(taps - np.diag(totals))
    return {
        "rejection_db": float(rejection_db(weights_a, weights_b, fclk)),
        "dc_gain": float(farthest([np.sum(weights_a), np.sum(weights_b)], 1.0)),
        "share_ratio": float(farthest(share_ratios(merged), SHARE_RATIO)),
        "gain_1m25_db": float(farthest([gain_db(weights_a, GAIN_FREQUENCY, fclk),
                                        gain_db(weights_b, GAIN_FREQUENCY, fclk)], ideal_gain)),
        "tap_spread_ff": float(np.max(totals) - np.min(totals)),
        "coupling_max_ff": float(np.max(couplings)) + 0.0,
    }


def ideal_matrix(unit_ff=14.0):
    """Maxwell matrix of the array with exact unit capacitors and nothing else."""
    matrix = np.zeros((len(NETS), len(NETS)))

    def couple(first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    units = {8: [3, 1, 2, 2, 2, 2, 1, 3], 9: [3, 1, 2, 2, 2, 2, 1, 2, 1]}
    for bank, (name, count) in enumerate(zip(SUBBANKS, PIECES)):
        for piece, size in enumerate(units[count], start=1):
            couple(NETS.index(f"TOP_{name}"), NETS.index(f"BOT_{name}{piece}"), size * unit_ff)
    couple(NETS.index("H"), NETS.index("HREF"), 32 * unit_ff)
    return matrix
