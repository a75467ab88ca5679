"""Dickson pump model"""

import math
from dataclasses import dataclass, field

import numpy as np

from .diode_table import GRID

# Damped passes that bring the state near its solution, the share of each pass's change taken at
# first, and the change at which Newton steps take over, V
DAMPED = 300
DAMPING = 0.2
APPROACHED = 1e-2

# Passes without a new least change after which the share is halved
STALLED = 20

# Newton steps that finish it, and the halvings of a step that doesn't reduce the residual
NEWTON = 40
HALVINGS = 20

# Residual that counts as settled, V, and as a share of the largest reverse current or an absolute
# current, A, whichever is larger. The table's 1 mV grid leaves the mean reverse currents a ripple of a
# few parts in 1000 from pass to pass.
SETTLED = 1e-5
SETTLED_SHARE = 1e-2
SETTLED_CURRENT = 1e-12

# Edge and dead time of the ideal-clock bench, as shares of the period
DEFAULT_SHARE = 0.02

# Points at which a forward phase's path is sampled
PATH_POINTS = 41

# Newton steps that refine each diode's end drop between its two nearest candidates
REFINEMENTS = 3


def clock_times(frequency, edge_time, dead_time):
    """Each clock edge and the dead time, s, each 2% of the period where it is not given."""
    for name, value in (("edge_time", edge_time), ("dead_time", dead_time)):
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0):
            raise ValueError(f"{name}: {value!r} is not a time of at least 0")
    default = DEFAULT_SHARE / frequency
    return (default if edge_time is None else edge_time), (default if dead_time is None else dead_time)


def segment_time(begin, end, width):
    """The integral of dv / I over a width in which I runs in a straight line from begin to end."""
    begin, end, width = np.broadcast_arrays(np.asarray(begin, float), np.asarray(end, float), np.asarray(width, float))
    change = (end - begin) / begin
    small = np.abs(change) < 1e-6
    # The log form loses precision as the two currents meet, where its series takes over.
    logarithm = np.log1p(np.where(small, 0.0, change)) / np.where(small, 1.0, change)
    return width / begin * np.where(small, 1 - change / 2, logarithm)


def tolerance(model, seven, half):
    """The widest difference from the model's VOUT that still tells the clean pump from a faulty one, V.

    It is half the smaller distance from the model's VOUT to its own VOUT with one stage fewer and with
    the clock halved, so that a simulation lying on either faulty figure falls outside it.
    """
    for name, value in (("model", model), ("seven", seven), ("half", half)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a voltage")
    return min(abs(model - seven), abs(model - half)) / 2


def agrees(model, simulated, tolerance):
    """Whether a simulated VOUT lies within the tolerance of the model's."""
    for name, value in (("model", model), ("simulated", simulated), ("tolerance", tolerance)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a voltage")
    if tolerance <= 0:
        raise ValueError(f"tolerance: {tolerance!r} is not above 0")
    return abs(simulated - model) <= tolerance


@dataclass(frozen=True)
class OperatingPoint:
    """The pump's steady state at one load."""

    vout: float
    iout: float
    # each diode's forward drop at the end of its phase and its mean reverse current, input diode first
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

    The clocks are trapezoids of the given swing. Each edge takes `edge_time` from 0 to the full swing,
    and `dead_time` parts the mid-swing crossings of one phase's fall and the other's rise. Both default to
    2% of the period, the clocks of the ideal-clock bench.

    The model follows the charge of each stage through one period. A node steps by its share of the clock
    swing, loses what its forward diode passes on and what leaks back through the diode below it, and
    ends each forward phase at the drop where the diode's own current curve, at its cathode voltage,
    runs out of time. A diode conducts forwards from the middle of its anode clock's rising edge to the
    start of its falling edge, and leaks backwards for the rest of the period. While its neighbours
    conduct, its reverse bias follows their drops down from the phase's start, and the model takes the
    mean of its reverse current along that path.
    The parasitic ratio C / (C + Cpar) is taken from the diode's terminal capacitance at each node unless
    it is given.
    """

    stages: int
    capacitance: float
    frequency: float
    swing: float
    vin: float
    diode: object
    parasitic_ratio: float = None
    edge_time: float = None
    dead_time: float = None
    output_capacitance: float = 1e-9

    def __post_init__(self):
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or self.stages < 1:
            raise ValueError(f"stages: {self.stages!r} is not a whole number of at least 1")
        for name in ("capacitance", "frequency", "swing", "vin", "output_capacitance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: {value!r} is not a positive number")
        if self.conduction_time() <= 0:
            raise ValueError(f"edge_time and dead_time: {self.edge():g} s and {self.dead():g} s leave no time to conduct in a period of {1 / self.frequency:g} s")
        if self.parasitic_ratio is not None and not 0 < self.parasitic_ratio <= 1:
            raise ValueError(f"parasitic_ratio: {self.parasitic_ratio!r} is not above 0 and at most 1")

    # -- the clocks

    def edge(self):
        """Each clock edge from 0 to the full swing, s."""
        return clock_times(self.frequency, self.edge_time, self.dead_time)[0]

    def dead(self):
        """The time between one phase's falling and the other's rising mid-swing crossings, s."""
        return clock_times(self.frequency, self.edge_time, self.dead_time)[1]

    def conduction_time(self):
        """Each diode's forward time, from mid-way up its clock's rising edge to the start of its fall, s."""
        return 0.5 / self.frequency - self.dead() - self.edge() / 2

    # -- one diode's forward phase

    def node_capacitance(self, volts):
        """A pumped node's stage capacitance with its parasitic share, F."""
        if self.parasitic_ratio is not None:
            return self.capacitance / self.parasitic_ratio
        anode, cathode_capacitance = self.diode.capacitance(self.diode.nearest(volts))
        return self.capacitance + anode + cathode_capacitance

    def end_drop(self, charge, series, cathode, pushed):
        """The drop at the end of a forward phase that passes `charge` in the conduction time, and its path.

        The diode's voltage v falls as series * dv/dt = -(I(v) + pushed), where `pushed` is the leakage of
        the neighbouring diodes that squeezes the same two nodes together, towards the stall voltage where
        I + pushed is zero. The path holds v at PATH_POINTS even times from the start of the phase to its end.
        """
        time = self.conduction_time()
        cathode = self.diode.nearest(cathode)
        currents = self.diode.currents(cathode) + pushed

        # find the voltage where the diode stalls, between grid points
        flowing = np.nonzero(currents > 0)[0]
        if len(flowing) == 0 or flowing[0] >= len(GRID) - 2:
            raise ValueError(f"the diode passes no forward current at a cathode of {cathode:.3f} V")
        start = flowing[0]
        if start > 0:
            below, above = currents[start - 1], currents[start]
            stall = float(GRID[start - 1] + (GRID[start] - GRID[start - 1]) * -below / (above - below))
        else:
            stall = float(GRID[0] - currents[0] * (GRID[1] - GRID[0]) / max(currents[1] - currents[0], currents[0]))

        # integrate dv / (I + pushed) above the first flowing grid point, with the current a straight
        # line between grid points, which keeps the integral right where the current changes by decades
        volts, flow = GRID[start:], currents[start:]
        step = volts[1] - volts[0]
        integral = np.concatenate([[0.0], np.cumsum(segment_time(flow[:-1], flow[1:], step))])

        # Below that point I + pushed is a straight line to the stall, so the time to approach the
        # stall grows as a logarithm and the drop settles on the stall without a jump.
        gap, first = volts[0] - stall, flow[0]

        def coordinate(voltage):
            index = np.clip(((voltage - volts[0]) / step).astype(int), 0, len(volts) - 2)
            part = np.clip(voltage - volts[index], 0, None)
            slope = (flow[index + 1] - flow[index]) / step
            inside = integral[index] + segment_time(flow[index], flow[index] + slope * part, part)
            above = integral[-1] + (voltage - volts[-1]) / flow[-1]
            approach = -gap / first * np.log(gap / np.maximum(voltage - stall, 1e-300))
            return np.where(voltage >= volts[-1], above, np.where(voltage >= volts[0], inside, approach))

        # find the end voltage whose phase lasts exactly the conduction time
        span = (charge + pushed * time) / series
        if span <= 0:
            return stall, np.full(PATH_POINTS, stall)
        # Candidates lie close to the stall and then a step in current apart, so that the search is as
        # fine where the diode barely conducts as where it conducts well.
        near_stall = stall + gap * np.geomspace(1e-6, 1, 100)[:-1]
        by_current = np.interp(np.geomspace(flow[0], flow[-1], 500), flow, volts)
        ends = np.concatenate([near_stall, by_current])
        durations = series * (coordinate(ends + span) - coordinate(ends))
        end = float(np.interp(time, durations[::-1], ends[::-1]))

        # refine it with Newton steps on the exact duration, kept between the neighbouring candidates
        def current(voltage):
            return np.where(voltage >= volts[0], np.interp(voltage, volts, flow), first * (voltage - stall) / gap)

        index = int(np.clip(np.searchsorted(ends, end), 1, len(ends) - 1))
        lowest, highest = ends[index - 1], ends[index]
        for refinement in range(REFINEMENTS):
            error = series * float(coordinate(np.array(end + span)) - coordinate(np.array(end))) - time
            slope = series * float(1 / current(np.array(end + span)) - 1 / current(np.array(end)))
            if slope >= 0 or error == 0:
                break
            end = float(np.clip(end - error / slope, lowest, highest))

        # follow the voltage down from the start of the phase
        levels = np.concatenate([ends[ends < end + span], [end + span]])
        elapsed = np.linspace(0.0, time, PATH_POINTS)
        path = np.interp(coordinate(end + span) - elapsed / series, coordinate(levels), levels)
        path[-1] = end
        return end, path

    def leak(self, anode, cathode):
        """The mean reverse current of a diode along paths of its anode and cathode, A."""
        return max(-float(np.mean(self.diode.currents_at(anode - cathode, cathode))), 0.0)

    # -- the whole pump

    def step(self, state, load):
        """One pass of the charge balance: the next state and each diode's end drop.

        A state holds each pumped node's level at the end of its low phase, then at the end of its high
        phase, then VOUT, then each diode's mean reverse current.
        """
        stages, period = self.stages, 1 / self.frequency
        low = np.concatenate([[self.vin], state[:stages]])
        high = np.concatenate([[self.vin], state[stages:2 * stages]])
        vout, reverse = state[2 * stages], state[2 * stages + 1:]
        iout = 0.0 if math.isinf(load) else vout / load

        # take each node's capacitance at its mean level
        node = np.array([self.node_capacitance((low[k] + high[k]) / 2) for k in range(stages + 1)])

        # A diode leaks back whenever it does not conduct forwards, through both changeovers as well as
        # its neighbours' forward time, since its bias swings into reverse at once when they start.
        backward = reverse * (period - self.conduction_time())
        forward = iout * period + backward

        # step along the chain from the input
        new_low, new_high, drops, paths, shares = low.copy(), high.copy(), [], [], []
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
            drop, path = self.end_drop(forward[k], series, cathode, pushed)
            drops.append(drop)
            paths.append(path - drop)
            # each node's share of the drop's fall, the anode's first, then the cathode's
            shares.append((0.0 if k == 0 else series / node[k], series / node[k + 1] if k < stages else series / self.output_capacitance))
            if k >= 1:
                share = self.capacitance / node[k]
                new_high[k] = new_low[k] + share * self.swing - (forward[k] + backward[k - 1]) / node[k]
            top = self.vin if k == 0 else new_high[k]
            if k < stages:
                new_low[k + 1] = top - drop
            else:
                new_vout = top - drop

        # leak back through each diode while its neighbours conduct, the anode low and rising, the cathode
        # high and falling
        leaks = np.zeros(stages + 1)
        for k in range(stages + 1):
            anode = np.full(PATH_POINTS, self.vin) if k == 0 else low[k] - shares[k - 1][1] * paths[k - 1]
            cathode = np.full(PATH_POINTS, vout) if k == stages else high[k + 1] + shares[k + 1][0] * paths[k + 1]
            leaks[k] = self.leak(anode, cathode)
        return np.concatenate([new_low[1:], new_high[1:], [new_vout], leaks]), drops

    def solve(self, load):
        """The steady state into a resistive load in ohms; math.inf leaves the output open."""
        if not isinstance(load, (int, float)) or math.isnan(load) or load <= 0:
            raise ValueError(f"load: {load!r} is not a positive resistance")
        stages = self.stages

        # start from a straight ramp with no leakage
        ramp = self.vin + 0.1 * np.arange(1, stages + 1)
        state = np.concatenate([ramp, ramp + self.swing / 2, [self.vin + 0.1 * (stages + 1)], np.zeros(stages + 1)])

        # approach with damped passes, going back to the best state with half the share taken whenever
        # the change stops falling
        damping, best, best_state, since = DAMPING, math.inf, state, 0
        for iteration in range(1, DAMPED + 1):
            # A pass that carries a node off the diode's curve counts as a change that grew.
            try:
                following, drops = self.step(state, load)
            except ValueError:
                damping, state, since = damping / 2, best_state, 0
                continue
            change = np.max(np.abs(following - state)[: 2 * stages + 1])
            if change < best:
                best, best_state, since = change, state, 0
            else:
                since += 1
            if change < APPROACHED:
                break
            if since >= STALLED:
                damping, state, since = damping / 2, best_state, 0
                continue
            state = (1 - damping) * state + damping * following
        else:
            state = best_state

        # finish with Newton steps
        for iteration in range(iteration + 1, iteration + NEWTON + 1):
            following, drops = self.step(state, load)
            residual = following - state
            if not np.all(np.isfinite(residual)):
                raise ValueError("the pump model diverged")
            currents = np.max(np.abs(residual[2 * stages + 1:])) <= max(SETTLED_SHARE * np.max(np.abs(state[2 * stages + 1:])), SETTLED_CURRENT)
            if np.max(np.abs(residual[: 2 * stages + 1])) < SETTLED and currents:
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
