"""Continuous-time loop, solved exactly between events"""

import dataclasses
import math

import numpy as np
import scipy.linalg

from measure import spectrum
from model import design
from model.blocks import UNITS

PERIOD = design.PERIOD

# states: each integrator's capacitor variable s = x + e, its amplifier's inner pole y and output x,
# the two DAC currents after their line lag, and the input tone's oscillator
S1, Y1, X1, S2, Y2, X2, I1, I2, UC, US = range(10)
STATES = 10
AMPLIFIERS = ((S1, Y1, X1), (S2, Y2, X2))

# inputs held between events: the DAC current each line is heading for, and the input noise
TARGET1, TARGET2, NOISE = range(3)
INPUTS = 3

# noise and clipping grid, in steps per period
GRID = 8
SETTLE = 256


def state_space(blocks, tone_hz=0.0):
    """A and B of dx/dt = A x + B w for the loop's blocks."""
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, INPUTS))

    # first integrator: Rin, Rres and the DAC1 lines into C1, amp1 with two poles
    # e = s - x is the amplifier's differential input, the virtual ground error
    conductance = 1 / blocks.rin + 1 / blocks.rres + UNITS / blocks.rdac1
    a[S1, S1] -= conductance / blocks.c1
    a[S1, X1] += conductance / blocks.c1
    a[S1, X2] -= 1 / (blocks.rres * blocks.c1)
    a[S1, I1] -= 1 / blocks.c1
    a[S1, US] += 1 / (blocks.rin * blocks.c1)
    b[S1, NOISE] = 1 / (blocks.rin * blocks.c1)
    _amplifier(a, blocks.amp1, S1, Y1, X1)

    # second integrator: R21 from x1 and the DAC2 lines into C2
    conductance = 1 / blocks.r21 + UNITS / blocks.rdac2
    a[S2, S2] -= conductance / blocks.c2
    a[S2, X2] += conductance / blocks.c2
    a[S2, X1] += 1 / (blocks.r21 * blocks.c2)
    a[S2, I2] -= 1 / blocks.c2
    _amplifier(a, blocks.amp2, S2, Y2, X2)

    # DAC lines as first-order lags, an instant step where the lag is zero
    for state, target, lag in ((I1, TARGET1, blocks.dac1_lag), (I2, TARGET2, blocks.dac2_lag)):
        rate = 1 / max(lag, PERIOD * 1e-4)
        a[state, state] = -rate
        b[state, target] = rate

    # input tone as an undamped oscillator, u = us
    omega = 2 * math.pi * tone_hz
    a[UC, US] = -omega
    a[US, UC] = omega
    return a, b


def _amplifier(a, amplifier, s, y, x):
    # y' = (A e - y) / tau1 with A / tau1 the gain-bandwidth, x' = (y - x) / tau2
    tau1 = amplifier.gain / (2 * math.pi * amplifier.gbw_hz)
    tau2 = 1 / (2 * math.pi * amplifier.pole2_hz)
    a[y, s] += amplifier.gain / tau1
    a[y, x] -= amplifier.gain / tau1
    a[y, y] -= 1 / tau1
    a[x, y] += 1 / tau2
    a[x, x] -= 1 / tau2


class Loop:
    """The modulator's loop with one set of blocks, stepped one period at a time."""

    def __init__(self, blocks, tone_hz=0.0):
        self.blocks = blocks
        self.a, self.b = state_space(blocks, tone_hz)
        self._steps = {}

        # a clipped amplifier holds its output and inner pole, and its capacitor keeps integrating
        self.modes = {}
        for clipped in ((False, False), (True, False), (False, True), (True, True)):
            held = self.a.copy()
            for stuck, (_, y, x) in zip(clipped, AMPLIFIERS):
                if stuck:
                    held[[y, x], :] = 0.0
            self.modes[clipped] = held
        edges = [blocks.dac1_edge, blocks.dac2_start, blocks.dac2_end]
        if not all(0 < edge < PERIOD for edge in edges):
            raise ValueError(f"DAC edges {edges} must lie inside the period after their sample")
        self.levels = np.asarray(blocks.thresholds)
        self.dac1 = np.asarray(blocks.dac1_current)
        self.dac2 = np.asarray(blocks.dac2_current)
        self.clip = np.array([blocks.amp1.swing_v, blocks.amp2.swing_v])

    def step(self, length, clipped=(False, False)):
        """Transition and input matrices over a segment of the given length."""
        key = (round(length * 1e16), clipped)
        if key not in self._steps:
            block = np.zeros((STATES + INPUTS, STATES + INPUTS))
            block[:STATES, :STATES] = self.modes[clipped]
            block[:STATES, STATES:] = self.b
            exact = scipy.linalg.expm(block * length)
            self._steps[key] = (exact[:STATES, :STATES], exact[:STATES, STATES:])
        return self._steps[key]

    def decide(self, x2):
        """Comparator decisions on x2 and each one's lateness past the quarter period."""
        bits = (x2 > self.levels).astype(float)
        overdrive = np.maximum(np.abs(x2 - self.levels), 1e-12)
        decision = self.blocks.comp_delay + self.blocks.comp_tau * np.log(1e-3 / overdrive)
        return bits, np.maximum(decision - PERIOD / 4, 0.0)

    def events(self, late):
        """Times within the period at which a DAC target changes, with the units that change."""
        changes = {}
        for unit, extra in enumerate(late):
            for kind, time in (("dac1", self.blocks.dac1_edge + extra), ("on", self.blocks.dac2_start + extra),
                               ("off", self.blocks.dac2_end)):
                time = min(time, PERIOD * (1 - 1e-6)) if kind != "off" else time
                if kind == "on":
                    time = min(time, self.blocks.dac2_end)
                changes.setdefault(round(time * 1e16), []).append((kind, unit))
        grid = {round(PERIOD * index / GRID * 1e16) for index in range(1, GRID)}
        times = sorted(set(changes) | grid)
        return [(key / 1e16, changes.get(key, [])) for key in times]


def simulate(blocks, samples, tone_hz=0.0, amplitude=0.0, seed=1, settle=SETTLE, phase=0.0, pulse=None,
             clip=True):
    """Run the loop; return the codes, the sampled x2 and the peaks of x1 and x2.

    pulse = (path, unit) opens the loop: every unit holds the alternating code of a balanced
    baseline and the one unit's bit is raised for the period of sample 0.
    """
    loop = Loop(blocks, tone_hz)
    generator = np.random.default_rng(seed)
    sigma = math.sqrt(blocks.noise_v2_per_hz * GRID / (2 * PERIOD))
    state = np.zeros(STATES)
    state[UC] = amplitude * math.cos(phase)
    state[US] = amplitude * math.sin(phase)
    target = np.zeros(INPUTS)
    drive1 = np.zeros(UNITS)
    total = settle + samples
    codes = np.empty(total, dtype=int)
    sampled = np.empty(total)
    peaks = np.zeros(2)
    clipped = (False, False)
    for index in range(total):
        x2 = state[X2]
        sampled[index] = x2
        if pulse is None:
            bits, late = loop.decide(x2)
        else:
            bits, late = _open_loop_bits(index - settle, pulse), np.zeros(UNITS)
        codes[index] = int(bits.sum())
        signs = 2 * bits - 1
        now = 0.0
        noise_step = -1
        for time, changes in loop.events(late):
            # noise changes on its grid, and the DAC targets at their edges
            cell = int(now * GRID / PERIOD + 1e-9)
            if cell != noise_step:
                noise_step = cell
                target[NOISE] = sigma * generator.standard_normal() if sigma else 0.0
            transition, drive = loop.step(time - now, clipped)
            state = transition @ state + drive @ target
            now = time
            if clip:
                clipped = _clip(state, loop, clipped, peaks)
            for kind, unit in changes:
                if kind == "dac1":
                    drive1[unit] = signs[unit] * loop.dac1[unit]
                elif kind == "on":
                    target[TARGET2] += signs[unit] * loop.dac2[unit]
                else:
                    target[TARGET2] = 0.0
            target[TARGET1] = drive1.sum()
        transition, drive = loop.step(PERIOD - now, clipped)
        state = transition @ state + drive @ target
        if clip:
            clipped = _clip(state, loop, clipped, peaks)
        target[TARGET2] = 0.0
    return {"codes": codes[settle:], "x2": sampled[settle:], "x1_peak": peaks[0], "x2_peak": peaks[1]}


def _clip(state, loop, clipped, peaks):
    """Hold an amplifier at its swing once its output reaches it, and let it go once its input
    pulls it back inside. Returns the new modes."""
    modes = []
    for position, (stuck, (s, y, x), amplifier) in enumerate(zip(clipped, AMPLIFIERS,
                                                           (loop.blocks.amp1, loop.blocks.amp2))):
        limit = loop.clip[position]
        error = state[s] - state[x]
        if stuck and (amplifier.gain * error - state[y]) * np.sign(state[x]) < 0:
            stuck = False
        elif not stuck and abs(state[x]) >= limit:
            stuck = True
        if stuck:
            state[x] = state[y] = math.copysign(limit, state[x])
        peaks[position] = max(peaks[position], abs(state[x]))
        modes.append(stuck)
    return tuple(modes)


def _open_loop_bits(index, pulse):
    path, unit = pulse
    bits = np.array([1.0, 1.0, 1.0, float(index % 2), 0.0, 0.0, 0.0])
    if index == 0 and path is not None:
        bits[unit] = 1.0
    return bits


def pulse_responses(blocks, count, unit=3):
    """Differential x2 at samples 0..count-1 for one unit's bit raised from 0 to 1 for the period of
    sample 0, by DAC path, in volts. The other path's unit keeps its baseline."""
    responses = {}
    for path in ("dac1", "dac2"):
        single = _path_only(blocks, path)
        base = simulate(single, count, settle=4, pulse=(None, unit), clip=False)["x2"]
        moved = simulate(single, count, settle=4, pulse=(path, unit), clip=False)["x2"]
        responses[path] = moved - base
    return responses


def _path_only(blocks, path):
    # the other DAC's unit currents set to zero, so one path carries the pulse
    zero = (0.0,) * UNITS
    if path == "dac1":
        return dataclasses.replace(blocks, dac2_current=zero)
    return dataclasses.replace(blocks, dac1_current=zero)


def resonator_denominator(blocks):
    """(a1, a2) of 1 + a1 z^-1 + a2 z^-2, the sampled loop filter's two slowest poles."""
    a, _ = state_space(blocks)
    loop_states = [S1, Y1, X1, S2, Y2, X2]
    transition = scipy.linalg.expm(a[np.ix_(loop_states, loop_states)] * PERIOD)
    poles = np.linalg.eigvals(transition)
    slow = poles[np.argsort(-np.abs(poles))[:2]]
    return float(-(slow[0] + slow[1]).real), float((slow[0] * slow[1]).real)


def tone(samples):
    """A coherent -3 dBFS tone near 4 MHz: its bin and frequency."""
    tone_bin = _odd_bin(round(samples * 4e6 * PERIOD))
    return tone_bin, tone_bin / (samples * PERIOD)


def _odd_bin(bin_number):
    return bin_number if bin_number % 2 else bin_number + 1


def sndr(blocks, samples=8192, level_db=-3.0, seed=1):
    """SNDR in dB of a tone at level_db below full scale in the band, Hann window, and the run."""
    tone_bin, tone_hz = tone(samples)
    amplitude = design.FULL_SCALE * 10 ** (level_db / 20)
    run = simulate(blocks, samples, tone_hz, amplitude, seed=seed)
    levels = spectrum.codes_to_levels(run["codes"])
    band = int(samples * design.BAND_HZ * PERIOD)
    run["sndr_db"] = spectrum.sndr_db(levels, tone_bin, band)
    run["overloads"] = int(np.sum(np.abs(run["x2"]) > design.OVERLOAD))
    return run
