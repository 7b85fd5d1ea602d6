"""ALKIR model bench figures"""

from pathlib import Path

import numpy as np

from model import charge_share

REJECTION_LIMIT_DB = 30.0
SNDR_CONVERSIONS = 2048
SNDR_BIN = 409
SETTLE_CONVERSIONS = 8
RESIDUAL_LIMIT_MV = 2.0


class PostError(ValueError):
    pass


def read_weights(path):
    """Nominal weights and the weights of every draw: ((a, b), [(a, b), ...])."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        try:
            draw, phase = int(words[0]), int(words[1])
            values = np.array([float(word) for word in words[2:]])
        except (ValueError, IndexError):
            raise PostError(f"unreadable weights line {number}") from None
        if phase not in (0, 1) or len(values) < 2 or not np.all(np.isfinite(values)):
            raise PostError(f"bad weights line {number}")
        if (draw, phase) in rows:
            raise PostError(f"draw {draw} phase {phase} appears twice")
        rows[(draw, phase)] = values
    if (-1, 0) not in rows or (-1, 1) not in rows:
        raise PostError("no nominal weights")
    lengths = {len(values) for values in rows.values()}
    if len(lengths) != 1:
        raise PostError("weights of unequal length")
    draws = sorted({draw for draw, _ in rows if draw >= 0})
    if draws != list(range(len(draws))):
        raise PostError("draws are not numbered 0 to N-1")
    for draw in draws:
        if (draw, 0) not in rows or (draw, 1) not in rows:
            raise PostError(f"draw {draw} lacks a phase")
    nominal = (rows[(-1, 0)], rows[(-1, 1)])
    return nominal, [(rows[(draw, 0)], rows[(draw, 1)]) for draw in draws]


def rejections(draws):
    """Worst band rejection of each draw, both output phases together."""
    return np.array([charge_share.rejection_db(a, b) for a, b in draws])


def rejection_yield_pct(values, limit=REJECTION_LIMIT_DB):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise PostError("no draws")
    return 100.0 * np.count_nonzero(values >= limit) / values.size


def gain_1m25_db(weights_a, weights_b):
    """Gain at 1.25 MHz against DC, the phase farthest from the specified filter."""
    ideal = charge_share.gain_db(charge_share.ideal_weights(), charge_share.GAIN_FREQUENCY)
    gains = []
    for weights in (weights_a, weights_b):
        dc = abs(np.sum(weights))
        if dc <= 0.0:
            raise PostError("weights with no DC gain")
        gains.append(charge_share.gain_db(weights / dc, charge_share.GAIN_FREQUENCY))
    return charge_share.farthest(gains, ideal)


def read_codes(path):
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            code = int(line.strip())
        except ValueError:
            raise PostError(f"unreadable code on line {number}") from None
        if not 0 <= code <= 127:
            raise PostError(f"code {code} out of range on line {number}")
        codes.append(code)
    return codes


def sndr_db(codes, signal_bin=SNDR_BIN):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 4 or not 0 < signal_bin < codes.size // 2:
        raise PostError(f"{codes.size} codes cannot hold bin {signal_bin}")
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum[1:-1] *= 2.0
    signal = spectrum[signal_bin]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0.0:
        raise PostError("no signal in the signal bin")
    if rest <= 0.0:
        raise PostError("no noise or distortion at all")
    return 10.0 * np.log10(signal / rest)


def sndr_record(codes, settle=SETTLE_CONVERSIONS, length=SNDR_CONVERSIONS):
    if len(codes) < settle + length:
        raise PostError(f"{len(codes)} codes, {settle + length} needed")
    return codes[settle:settle + length]


def tap_spread_ff(matrix, tap_nets, pieces):
    """Largest minus smallest total capacitance of the tap nets, pieces on the last."""
    matrix = np.asarray(matrix, dtype=float)
    incidence = np.zeros((len(tap_nets), matrix.shape[0]))
    for row, net in enumerate(tap_nets):
        incidence[row, net] = 1.0
    incidence[-1, pieces] = 1.0
    totals = np.diag(incidence @ matrix @ incidence.T)
    return float(np.max(totals) - np.min(totals))


def merged_matrix(matrix, split_on_ff=0.0):
    """The model's 34-net matrix in the net order of charge_share's merged nets.

    HREF and VSSA are held nets with no rows of their own, and CMP is left out:
    its load scales both phases' weights alike, so the rejection does not see
    it. Tap 16 carries the closed split switches' channel.
    """
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (34, 34):
        raise PostError(f"the model matrix is {matrix.shape}, expected (34, 34)")
    order = list(range(7)) + list(range(7, 33))
    target = list(range(7)) + list(range(8, 34))
    merged = np.zeros((charge_share.MERGED, charge_share.MERGED))
    merged[np.ix_(target, target)] = matrix[np.ix_(order, order)]
    merged[charge_share.TAP[23], charge_share.TAP[23]] += split_on_ff
    return merged


def routine_rejection_db(matrix, split_on_ff=0.0):
    """Rejection of the nominal half from charge_share, the array bench's routine."""
    try:
        weights = charge_share.merged_weights(merged_matrix(matrix, split_on_ff))
        return charge_share.rejection_db(*weights)
    except charge_share.ChargeError as error:
        raise PostError(str(error)) from None
