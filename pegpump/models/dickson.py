"""Dickson pump model"""

import math
from dataclasses import dataclass, field

import numpy as np

from .diode_table import GRID

# Damped passes that bring the state near its solution, the share of each pass's change taken at
# first, and the change at which Newton steps take over, V
DAMPED = 1000
DAMPING = 0.2
APPROACHED = 1e-2

# Newton steps that finish it, and the halvings of a step that doesn't reduce the residual
NEWTON = 40
HALVINGS = 20

# Residual that counts as settled, V and A
SETTLED = 1e-6
SETTLED_CURRENT = 1e-12

# Largest difference between the model's VOUT and a simulation's that counts as agreement, V. It is half
# of the 50 mV that one stage moves VOUT into 2 MOhm at tt and 500 kHz.
AGREEMENT = 0.025


def agrees(model, simulated, tolerance=AGREEMENT):
    """Whether a simulated VOUT lies within the tolerance of the model's."""
    for name, value in (("model", model), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a voltage")
    return abs(simulated - model) <= tolerance


@dataclass(frozen=True)
class OperatingPoint:
    """The pump's steady state at one load."""

    vout: float
    iout: float
    # end-of-phase forward drop and reverse current of each diode, input diode first
    drops: list = field(repr=False)
    reverse: list = field(repr=False)
    # each pumped node at the end of its low and of its high phase, and the step its clock gives it
    low: list = field(repr=False)
    high: list = field(repr=False)
    steps: list = field(repr=False)
    iterations: int = 0

    def rest(self):
        """Each pumped node with both clocks low after the even nodes' phase, where a bench starts."""
        return [low if node % 2 else high - step for node, (low, high, step) in enumerate(zip(self.low, self.high, self.steps), 1)]


@dataclass(frozen=True)
class Pump:
    """An N-stage Dickson pump with ideal two-phase clocks, in SI units.

    Each diode conducts for `duty` of the period and leaks backwards for as long. The model follows the
    charge of each stage through one period: a node steps by its share of the clock swing, loses what its
    forward diode passes on and what leaks back through the diode below it, and ends each forward phase
    at the drop where the diode's own current curve, at its cathode voltage, runs out of time. The
    parasitic ratio C / (C + Cpar) is taken from the diode's terminal capacitance at each node unless it
    is given.
    """

    stages: int
    capacitance: float
    frequency: float
    swing: float
    vin: float
    diode: object
    parasitic_ratio: float = None
    duty: float = 0.48
    output_capacitance: float = 1e-9

    def __post_init__(self):
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or self.stages < 1:
            raise ValueError(f"stages: {self.stages!r} is not a whole number of at least 1")
        for name in ("capacitance", "frequency", "swing", "vin", "output_capacitance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: {value!r} is not a positive number")
        if not 0 < self.duty <= 0.5:
            raise ValueError(f"duty: {self.duty!r} is not above 0 and at most 0.5")
        if self.parasitic_ratio is not None and not 0 < self.parasitic_ratio <= 1:
            raise ValueError(f"parasitic_ratio: {self.parasitic_ratio!r} is not above 0 and at most 1")

    # -- one diode's forward phase

    def node_capacitance(self, volts):
        """A pumped node's stage capacitance with its parasitic share, F."""
        if self.parasitic_ratio is not None:
            return self.capacitance / self.parasitic_ratio
        anode, cathode_capacitance = self.diode.capacitance(self.diode.nearest(volts))
        return self.capacitance + anode + cathode_capacitance

    def end_drop(self, charge, series, cathode, pushed):
        """The drop at the end of a forward phase that passes `charge` in the conduction time.

        The diode's voltage v falls as series * dv/dt = -(I(v) + pushed), where `pushed` is the leakage of
        the neighbouring diodes that squeezes the same two nodes together.
        """
        time = self.duty / self.frequency
        cathode = self.diode.nearest(cathode)
        currents = self.diode.currents(cathode) + pushed

        # find the voltage where the diode stalls, between grid points
        flowing = np.nonzero(currents > 0)[0]
        if len(flowing) == 0 or flowing[0] >= len(GRID) - 2:
            raise ValueError(f"the diode passes no forward current at a cathode of {cathode:.3f} V")
        start = flowing[0]
        stall = float(GRID[0])
        if start > 0:
            below, above = currents[start - 1], currents[start]
            stall = float(GRID[start - 1] + (GRID[start] - GRID[start - 1]) * -below / (above - below))

        # integrate dv / (I + pushed) above it
        volts, inverse = GRID[start:], 1 / currents[start:]
        integral = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(volts))])

        # find the end voltage whose phase lasts exactly the conduction time
        span = (charge + pushed * time) / series
        if span <= 0:
            return stall
        # A charge too large for the grid passes early and leaves the diode at its stall voltage.
        reach = volts + span <= volts[-1]
        if not reach.any():
            return stall
        durations = series * (np.interp(volts[reach] + span, volts, integral) - integral[reach])
        return float(np.interp(time, durations[::-1], volts[reach][::-1]))

    # -- the whole pump

    def step(self, state, load):
        """One pass of the charge balance: the next state and each diode's end drop.

        A state holds each pumped node's level at the end of its low phase, then at the end of its high
        phase, then VOUT, then each diode's reverse current.
        """
        stages, period = self.stages, 1 / self.frequency
        conduction = self.duty * period
        low = np.concatenate([[self.vin], state[:stages]])
        high = np.concatenate([[self.vin], state[stages:2 * stages]])
        vout, reverse = state[2 * stages], state[2 * stages + 1:]
        iout = 0.0 if math.isinf(load) else vout / load

        # take each node's capacitance at its mean level
        node = np.array([self.node_capacitance((low[k] + high[k]) / 2) for k in range(stages + 1)])

        # leak back through each diode while its anode node is low and its cathode high
        leaks = np.zeros(stages + 1)
        for k in range(stages + 1):
            anode = self.vin if k == 0 else low[k]
            cathode = vout if k == stages else high[k + 1]
            leaks[k] = max(-self.diode.current(anode - cathode, self.diode.nearest(cathode)), 0.0)
        backward = reverse * conduction
        forward = iout * period + backward

        # step along the chain from the input
        new_low, new_high, drops = low.copy(), high.copy(), []
        for k in range(stages + 1):
            if k == 0:
                series, pushed = node[1], reverse[1]
            elif k < stages:
                series = node[k] * node[k + 1] / (node[k] + node[k + 1])
                pushed = series * (reverse[k - 1] / node[k] + reverse[k + 1] / node[k + 1])
            else:
                series = node[k] * self.output_capacitance / (node[k] + self.output_capacitance)
                pushed = series * (reverse[k - 1] / node[k] - iout / self.output_capacitance)
            cathode = vout if k == stages else low[k + 1]
            drop = self.end_drop(forward[k], series, cathode, pushed)
            drops.append(drop)
            if k >= 1:
                share = self.capacitance / node[k]
                new_high[k] = new_low[k] + share * self.swing - (forward[k] + backward[k - 1]) / node[k]
            top = self.vin if k == 0 else new_high[k]
            if k < stages:
                new_low[k + 1] = top - drop
            else:
                new_vout = top - drop
        return np.concatenate([new_low[1:], new_high[1:], [new_vout], leaks]), drops

    def solve(self, load):
        """The steady state into a resistive load in ohms; math.inf leaves the output open."""
        if not isinstance(load, (int, float)) or math.isnan(load) or load <= 0:
            raise ValueError(f"load: {load!r} is not a positive resistance")
        stages = self.stages

        # start from a straight ramp with no leakage
        ramp = self.vin + 0.1 * np.arange(1, stages + 1)
        state = np.concatenate([ramp, ramp + self.swing / 2, [self.vin + 0.1 * (stages + 1)], np.zeros(stages + 1)])

        # approach with damped passes, halving the share taken while the change keeps growing
        damping, last, growing = DAMPING, math.inf, 0
        for iteration in range(1, DAMPED + 1):
            following, drops = self.step(state, load)
            change = np.max(np.abs(following - state)[: 2 * stages + 1])
            growing = growing + 1 if change > last else 0
            if growing >= 3:
                damping, growing = damping / 2, 0
            last = change
            state = (1 - damping) * state + damping * following
            if change < APPROACHED:
                break

        # finish with Newton steps
        for iteration in range(iteration + 1, iteration + NEWTON + 1):
            following, drops = self.step(state, load)
            residual = following - state
            if not np.all(np.isfinite(residual)):
                raise ValueError("the pump model diverged")
            if np.max(np.abs(residual[: 2 * stages + 1])) < SETTLED and np.max(np.abs(residual[2 * stages + 1:])) < SETTLED_CURRENT:
                vout = state[2 * stages]
                iout = 0.0 if math.isinf(load) else vout / load
                levels = (state[:stages] + state[stages:2 * stages]) / 2
                steps = [self.capacitance / self.node_capacitance(level) * self.swing for level in levels]
                return OperatingPoint(
                    vout, iout, drops, list(state[2 * stages + 1:]), list(state[:stages]), list(state[stages:2 * stages]), steps, iteration
                )
            state = self.newton(state, residual, load)
        raise ValueError(f"the pump model did not settle in {iteration} iterations")

    def newton(self, state, residual, load):
        """The state after one Newton step on step(state) - state, shortened until the residual falls."""
        size = len(state)
        scale = np.where(np.arange(size) < 2 * self.stages + 1, 1e-6, 1e-12)

        # take the Jacobian by differences
        jacobian = np.empty((size, size))
        for column in range(size):
            nudged = state.copy()
            nudged[column] += scale[column]
            jacobian[:, column] = ((self.step(nudged, load)[0] - nudged) - residual) / scale[column]
        try:
            change = np.linalg.solve(jacobian, -residual)
        except np.linalg.LinAlgError:
            raise ValueError("the pump model's Jacobian is singular") from None

        # halve the step until the scaled residual falls
        weight = 1 / scale
        before = np.max(np.abs(residual * weight))
        length = 1.0
        for halving in range(HALVINGS):
            trial = state + length * change
            trial[2 * self.stages + 1:] = np.maximum(trial[2 * self.stages + 1:], 0.0)
            try:
                after = np.max(np.abs((self.step(trial, load)[0] - trial) * weight))
            except ValueError:
                after = math.inf
            if after < before:
                return trial
            length /= 2
        return trial

    def open_circuit(self):
        """VOUT with no load, V."""
        return self.solve(math.inf).vout

    def output_resistance(self, load):
        """(open-circuit VOUT - VOUT) / IOUT at a load, ohms; the pump's curve is not a straight line."""
        if math.isinf(load):
            raise ValueError("load: an open output has no output current")
        point = self.solve(load)
        return (self.open_circuit() - point.vout) / point.iout
