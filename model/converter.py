"""Behavioural model of the six-slice asynchronous SAR converter, as its equations describe it.

Slice k decides D_k = [vin > T_k], T_k = VREF (sum_{j<k} D_j r_j + r_k) + off_k, with the
sampler's kT/C noise and each comparator's noise.

The offsets come from toggle points read at each slice's own strobe in the converter's sequence,
so they already hold whatever lateness the comparator has: the model applies no late rule of its
own (the other choice, offsets read with a long window and a late rule on top, is not taken).
Below the MSB a slice has two offsets, keyed on D_(k-1), the decision of the slice just above,
whose group steps last before slice k is released: off_k, read with D_(k-1) = 0 and every other
higher bit 1, and off_k_high, read with every higher bit 1. The MSB has one offset.

The ratios r_j are the network's, mismatch included, and the offsets hold no ratio error of
their own: the toggles are read on the nominal network, so the block runs take from each the
nominal network's threshold error at its own condition, VREF sum_j G_j r_nom_j less the ideal
tap, and, where each slice's trim is searched, the change of its own group's error from the
nominal network to the one in use, VREF (r_k - r_nom_k), which that search takes out
(itaso/model_params.ratio_corrections). The MSB's threshold
is then its toggle as measured, with none of its network's r1 error, which its trim search on
that network takes out; a lower slice's carries the error of the groups above it at 1, and none
of its own group's. With the nominal ratios in use, the thresholds at the toggles' conditions
are the toggles as measured.

The comparator's delay at half an LSB of overdrive (delay_ref_ns) and each slice's time from
release to strobe (avail_k_ns) give one printed figure a slice, the decision slack
avail_k - delay_ref: near or below zero it says that the toggles include lateness.
"""

import dataclasses
import math
import numbers
import sys
from typing import NamedTuple

import numpy as np

BITS = 6
CODES = 2 ** BITS
SLICES = range(1, BITS + 1)

# file names of the parameters, in the order they are echoed
NAMES = (
    ["vref"]
    + [f"r{k}" for k in SLICES]
    + [f"off{k}_v" for k in SLICES]
    + [f"off{k}_high_v" for k in SLICES[1:]]
    + ["noise_v", "ktc_v", "delay_ref_ns"]
    + [f"avail{k}_ns" for k in SLICES]
)

RATIO_TOLERANCE = 0.2
# a noise or offset above VREF/8 is a value given in mV or uV by mistake
LARGEST_FRACTION = 1 / 8


class ModelError(ValueError):
    pass


def canonical_wiring():
    """Slice k's group j on D_j above it, on VDD at j = k, on VSS below."""
    return {k: tuple(f"D{j}" if j < k else "VDD" if j == k else "VSS" for j in SLICES) for k in SLICES}


def _check_wiring(wiring):
    _require(sorted(wiring) == list(SLICES), f"wiring has slices {sorted(wiring)}")
    for k in SLICES:
        inputs = wiring[k]
        _require(len(inputs) == BITS, f"slice {k} has {len(inputs)} group inputs")
        for net in inputs:
            _require(net in ("VDD", "VSS") or (net[:1] == "D" and net[1:].isdigit() and 1 <= int(net[1:]) < k),
                     f"slice {k}'s group input {net!r} is not VDD, VSS or a higher decision")


def _require(condition, message):
    if not condition:
        raise ModelError(message)


def _number(values, name):
    _require(name in values, f"missing parameter {name}")
    value = values[name]
    _require(isinstance(value, numbers.Real) and not isinstance(value, bool),
             f"{name} is not a number: {value!r}")
    _require(math.isfinite(value), f"{name} is not finite: {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Parameters:
    vref: float
    ratios: tuple
    offsets_v: tuple
    noise_v: float
    ktc_v: float
    delay_ref_ns: float
    available_ns: tuple
    wiring: dict = dataclasses.field(default_factory=canonical_wiring)
    # off_k_high by slice; the MSB's entry is its one offset, off1
    offsets_high_v: tuple = None

    def __post_init__(self):
        _check_wiring(self.wiring)
        if self.offsets_high_v is None:
            object.__setattr__(self, "offsets_high_v", self.offsets_v)
        for field in ("ratios", "offsets_v", "offsets_high_v", "available_ns"):
            _require(len(getattr(self, field)) == BITS, f"{field} needs {BITS} values")
        largest = LARGEST_FRACTION * self.vref
        _require(self.vref > 0, f"vref = {self.vref} is not positive")
        for k, r in zip(SLICES, self.ratios):
            _require(r > 0 and abs(r / 2.0 ** -k - 1) <= RATIO_TOLERANCE,
                     f"r{k} = {r} is more than {RATIO_TOLERANCE:.0%} from 2^-{k}")
        for k, offset in zip(SLICES, self.offsets_v):
            _require(abs(offset) <= largest, f"off{k}_v = {offset} is beyond VREF/8")
        _require(self.offsets_high_v[0] == self.offsets_v[0], "the MSB has one offset, off1_v")
        for k, offset in zip(SLICES, self.offsets_high_v):
            _require(abs(offset) <= largest, f"off{k}_high_v = {offset} is beyond VREF/8")
        _require(0 <= self.noise_v <= largest, f"noise_v = {self.noise_v} is outside 0..VREF/8")
        _require(0 <= self.ktc_v <= largest, f"ktc_v = {self.ktc_v} is outside 0..VREF/8")
        _require(self.delay_ref_ns > 0, f"delay_ref_ns = {self.delay_ref_ns} is not positive")
        for k, available in zip(SLICES, self.available_ns):
            _require(available > 0, f"avail{k}_ns = {available} is not positive")

    @classmethod
    def from_values(cls, values, wiring=None):
        """Parameters from a dict of the named numbers in NAMES, and the slices' group wiring
        (canonical unless given); ModelError if any is wrong."""
        unknown = sorted(set(values) - set(NAMES))
        _require(not unknown, f"unknown parameter(s): {', '.join(unknown)}")
        number = {name: _number(values, name) for name in NAMES}
        return cls(
            vref=number["vref"],
            ratios=tuple(number[f"r{k}"] for k in SLICES),
            offsets_v=tuple(number[f"off{k}_v"] for k in SLICES),
            offsets_high_v=(number["off1_v"],) + tuple(number[f"off{k}_high_v"] for k in SLICES[1:]),
            noise_v=number["noise_v"],
            ktc_v=number["ktc_v"],
            delay_ref_ns=number["delay_ref_ns"],
            available_ns=tuple(number[f"avail{k}_ns"] for k in SLICES),
            wiring=canonical_wiring() if wiring is None else wiring,
        )

    @classmethod
    def ideal(cls, vref=1.0):
        """Exact ratios, no offset, no noise, unlimited time to decide."""
        return cls(
            vref=vref,
            ratios=tuple(2.0 ** -k for k in SLICES),
            offsets_v=(0.0,) * BITS,
            noise_v=0.0,
            ktc_v=0.0,
            delay_ref_ns=1.0,
            available_ns=(math.inf,) * BITS,
        )

    def values(self):
        """The named numbers, as from_values takes them."""
        return dict(zip(NAMES, [self.vref, *self.ratios, *self.offsets_v, *self.offsets_high_v[1:],
                                self.noise_v, self.ktc_v, self.delay_ref_ns, *self.available_ns]))


def threshold_v(params, k, decisions):
    """T_k = VREF sum_j G_kj r_j + off for slice k (1 = MSB), where G_kj is the level of its
    group j's input as wired: D_j above it, 1 at j = k and 0 below, canonically.

    decisions holds D_1..D_(k-1). off is off_k when D_(k-1) = 0 and off_k_high when
    D_(k-1) = 1, whichever group D_(k-1) drives; the MSB has one offset.
    """
    def level(net):
        return 1.0 if net == "VDD" else 0.0 if net == "VSS" else decisions[int(net[1:]) - 1]
    weight = sum(level(net) * r_j for net, r_j in zip(params.wiring[k], params.ratios))
    if k == 1:
        return params.vref * weight + params.offsets_v[0]
    off = np.where(np.asarray(decisions[k - 2]) > 0.5, params.offsets_high_v[k - 1], params.offsets_v[k - 1])
    return params.vref * weight + off


def decision_slack_ns(params):
    """avail_k - delay_ref for each slice (ns): the window left after the comparator's delay at
    half an LSB of overdrive."""
    return tuple(available - params.delay_ref_ns for available in params.available_ns)


def _draw(rng, rms, shape):
    if rng is None or rms == 0:
        return 0.0
    return rng.normal(0.0, rms, shape)


def convert(params, vin, rng=None):
    """Codes 0..63 for an array of inputs; noise only when rng is given."""
    vin = np.asarray(vin, dtype=float)
    sampled = vin + _draw(rng, params.ktc_v, vin.shape)
    decisions = []
    for k in SLICES:
        v = sampled + _draw(rng, params.noise_v, vin.shape) - threshold_v(params, k, decisions)
        decisions.append(v > 0)
    return sum(D_k.astype(int) << (BITS - k) for k, D_k in zip(SLICES, decisions))


def transfer(params, vin):
    """Noiseless code against input, for plots."""
    return convert(params, vin)


def ramp(vref, points_per_code):
    """Uniform ramp over -1 LSB .. VREF + 1 LSB, sampled mid-step; returns (vin, step)."""
    lsb = vref / CODES
    step = lsb / points_per_code
    count = (CODES + 2) * points_per_code
    return -lsb + step * (np.arange(count) + 0.5), step


class SineResult(NamedTuple):
    sndr_db: float
    enob: float


def sine_test(params, samples=4096, cycles=127, amplitude=None, seed=1):
    """SNDR and ENOB of a coherent sine around VREF/2 (amplitude 0.49 VREF unless given)."""
    if amplitude is None:
        amplitude = 0.49 * params.vref
    n = np.arange(samples)
    vin = params.vref / 2 + amplitude * np.sin(2 * np.pi * cycles * n / samples)
    codes = convert(params, vin, np.random.default_rng(seed))
    power = np.abs(np.fft.fft(codes)) ** 2
    signal = power[cycles] + power[samples - cycles]
    # coherent, so no window; every bin but DC and the signal is noise or distortion
    sndr_db = 10 * math.log10(signal / (power[1:].sum() - signal))
    return SineResult(sndr_db, (sndr_db - 1.76) / 6.02)


class Linearity(NamedTuple):
    dnl_lsb: float
    inl_lsb: float
    dnl: np.ndarray
    inl: np.ndarray


def linearity(params, points_per_code=256, seed=1):
    """Worst |DNL| and |INL| in LSB from a ramp's code histogram, and both per code.

    The LSB and the INL line are the endpoint ones (through boundaries 1 and 63); codes 0 and
    63 are left out (nan). DNL[m] is code m's width less one, INL[m] the deviation of boundary m
    (the lower edge of code m); a missing code has DNL = -1.
    """
    vin, step = ramp(params.vref, points_per_code)
    codes = convert(params, vin, np.random.default_rng(seed))
    below = np.cumsum(np.bincount(codes, minlength=CODES))[:-1]
    boundary = np.full(CODES, np.nan)
    boundary[1:] = vin[0] - step / 2 + step * below
    lsb = (boundary[CODES - 1] - boundary[1]) / (CODES - 2)
    inner = np.arange(1, CODES - 1)
    dnl = np.full(CODES, np.nan)
    dnl[inner] = (boundary[inner + 1] - boundary[inner]) / lsb - 1
    inl = np.full(CODES, np.nan)
    inl[inner] = (boundary[inner] - boundary[1]) / lsb - (inner - 1)
    return Linearity(float(np.nanmax(np.abs(dnl))), float(np.nanmax(np.abs(inl))), dnl, inl)


def read_parameters(path):
    """Parameters from a file of `name = number` lines (# starts a comment)."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, sign, value = (part.strip() for part in text.partition("="))
            _require(sign and name and value,
                     f"{path}:{number}: not `name = number`: {line.strip()!r}")
            _require(name not in values, f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from None
    return Parameters.from_values(values)


def print_slack(params):
    for k, slack in zip(SLICES, decision_slack_ns(params)):
        print(f"decision_slack{k}_ns = {slack:.3f}")
    print("note: decision_slackK_ns is avail_k - delay_ref; near or below 0 the offsets, toggles read "
          "at the strobe, include lateness")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.converter PARAMS_FILE", file=sys.stderr)
        return 2
    try:
        params = read_parameters(argv[0])
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sine = sine_test(params)
    static = linearity(params)
    print(f"sndr_db = {sine.sndr_db:.3f}")
    print(f"enob = {sine.enob:.3f}")
    print(f"dnl_lsb = {static.dnl_lsb:.4f}")
    print(f"inl_lsb = {static.inl_lsb:.4f}")
    print("note: dnl and inl are worst magnitudes over codes 1..62, endpoint line")
    print(f"noise_uv_est = {params.noise_v * 1e6:.1f}")
    print("note: noise_uv_est is the comparator's input-referred noise, an estimate from .noise")
    print(f"ktc_uv = {params.ktc_v * 1e6:.1f}")
    print_slack(params)
    for name, value in params.values().items():
        print(f"param_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
