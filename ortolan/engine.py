from dataclasses import dataclass, field

import numpy as np

from ortolan import devices

NEWTON_STEPS = 2
STEP_LIMIT_V = 0.3

TERMINALS = {"d": 0, "g": 1, "s": 2}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    flavour: str
    w_um: float
    l_um: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str
    iq_weight: float = 1.0
    gain: float = 1.0

    @property
    def finger_w_um(self):
        return self.w_um / self.nf


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str


@dataclass(frozen=True)
class Coupling:
    """A capacitor from a node to a driven plate."""

    name: str
    node: str
    plate: str


@dataclass
class Circuit:
    """Unknown nodes, nodes held by the lanes, and the elements between them."""

    unknown: list
    held: list
    transistors: list
    resistors: list = field(default_factory=list)
    couplings: list = field(default_factory=list)

    def index(self, node):
        if node in self.unknown:
            return self.unknown.index(node)
        if node in self.held:
            return len(self.unknown) + self.held.index(node)
        raise ModelError(f"node {node} is neither solved nor held")


class Lanes:
    """Many copies of one circuit, each at its own corner, held nodes and plate waveforms."""

    def __init__(self, circuit, tables, corners, held_v, resistors_ohm=None, couplings_f=None, extra_f=None):
        self.circuit = circuit
        self.tables = tables
        count = len(corners)
        nodes = len(circuit.unknown)
        self.count = count
        self.size = nodes
        self.held_v = np.asarray(held_v, dtype=float).reshape(count, len(circuit.held))
        self.follow_capacitance = False

        # a threshold shift of each lane's transistors, in the table's sense, for mismatch samples
        self.threshold_shift_v = None
        self.newton_steps = NEWTON_STEPS

        transistors = circuit.transistors
        self.names = [t.name for t in transistors]
        self.sign = np.array([devices.polarity(t.flavour) for t in transistors])
        self.width = np.array([t.w_um for t in transistors])
        self.conducting = self.width * np.array([t.gain for t in transistors])
        self.terminals = np.array([[circuit.index(t.drain), circuit.index(t.gate), circuit.index(t.source), circuit.index(t.body)]
                                   for t in transistors])
        rows = {}
        for corner in corners:
            key = (corner["process"], corner["temp"])
            if key not in rows:
                rows[key] = [tables.row(*key, t.flavour, t.l_um, t.w_um, t.nf) for t in transistors]
        self.rows = np.array([rows[corner["process"], corner["temp"]] for corner in corners])

        lanes = np.arange(count)[:, None]
        drain, gate, source = (self.terminals[:, k][None, :].repeat(count, 0) for k in range(3))

        def flat(row, column):
            valid = (row < nodes) & (column < nodes)
            return lanes * nodes * nodes + np.minimum(row, nodes - 1) * nodes + np.minimum(column, nodes - 1), valid

        # where each transistor's slopes and capacitances land in the node matrices
        self._jacobian_terms = [((row_terminal, column_terminal), *flat(self.terminals[:, row_terminal][None, :].repeat(count, 0),
                                                                        self.terminals[:, column_terminal][None, :].repeat(count, 0)))
                                for row_terminal in (0, 2) for column_terminal in (0, 1, 2)]
        self._current_flat = [(lanes * nodes + np.minimum(terminal, nodes - 1), terminal < nodes) for terminal in (drain, source)]
        self._capacitance_flat = [flat(self.terminals[:, TERMINALS[name[1]]][None, :].repeat(count, 0),
                                       self.terminals[:, TERMINALS[name[2]]][None, :].repeat(count, 0))
                                  for name in devices.CAPACITANCES]

        # diffusion capacitance is fixed
        fixed = np.zeros(count * nodes * nodes)
        for terminal, per_um in ((drain, tables.cdb_f_per_um), (source, tables.csb_f_per_um)):
            index, valid = flat(terminal, terminal)
            values = per_um[self.rows] * self.width[None, :]
            fixed += np.bincount(index[valid], values[valid], minlength=count * nodes * nodes)
        fixed = fixed.reshape(count, nodes, nodes)
        if extra_f:
            for node, value in extra_f.items():
                fixed[:, circuit.index(node), circuit.index(node)] += value
        self.coupling_nodes = np.array([circuit.index(c.node) for c in circuit.couplings], dtype=int)
        self.coupling_f = np.zeros((count, len(circuit.couplings)))
        for column, c in enumerate(circuit.couplings):
            self.coupling_f[:, column] = couplings_f[c.name]
            fixed[:, self.coupling_nodes[column], self.coupling_nodes[column]] += self.coupling_f[:, column]
        self.fixed_f = fixed

        self.resistor_nodes = np.array([[circuit.index(r.a), circuit.index(r.b)] for r in circuit.resistors], dtype=int).reshape(-1, 2)
        self.conductance = np.zeros((count, len(circuit.resistors)))
        for column, r in enumerate(circuit.resistors):
            self.conductance[:, column] = 1.0 / np.asarray(resistors_ohm[r.name], dtype=float)

        # first capacitance at a mid-supply bias, until an operating point is known
        middle = {key: np.full(self.rows.shape, value) for key, value in devices.CAPACITANCE_BIAS_V.items()}
        self.capacitance = self._assemble(devices.capacitances(tables, self.rows, middle["vgs_v"], middle["vds_v"], middle["vsb_v"])[0])
        self._charge_flat = [(lanes * nodes + np.minimum(terminal, nodes - 1), terminal < nodes) for terminal in (gate, drain, source)]

    def _assemble(self, intrinsic_f):
        """Node capacitance as a matrix, the slope of each node's charge in each node's
        voltage: the diffusions and the plates on the diagonal, and every transistor's
        intrinsic capacitances between the nodes of its terminals."""
        total = self.count * self.size * self.size
        matrix = self.fixed_f.reshape(-1).copy()
        for column, (index, valid) in enumerate(self._capacitance_flat):
            values = intrinsic_f[..., column] * self.width[None, :]
            matrix += np.bincount(index[valid], values[valid], minlength=total)
        return matrix.reshape(self.count, self.size, self.size)

    def charge(self, solved):
        """Charge of every solved node and its slope in every node's voltage: the
        transistors' intrinsic charges, and the fixed capacitors charged to the node."""
        caps, charges = devices.capacitances(self.tables, self.rows, *self._bias(solved))
        total = np.sum(self.fixed_f * solved[:, None, :], axis=2)
        flat = np.zeros(self.count * self.size)
        values = self.sign[None, :, None] * charges * self.width[None, :, None]
        for column, (index, valid) in enumerate(self._charge_flat):
            flat += np.bincount(index[valid], values[..., column][valid], minlength=self.count * self.size)
        return total + flat.reshape(self.count, self.size), self._assemble(caps)

    def voltages(self, solved):
        return np.concatenate([solved, self.held_v], axis=1)

    def _bias(self, solved, columns=None):
        volts = self.voltages(solved)
        terminals = self.terminals if columns is None else self.terminals[columns]
        lanes = np.arange(self.count)[:, None]
        vd, vg, vs, vb = (volts[lanes, terminals[:, k][None, :]] for k in range(4))
        sign = self.sign[None, :] if columns is None else self.sign[columns][None, :]
        vgs = sign * (vg - vs)
        if self.threshold_shift_v is not None:
            vgs = vgs - (self.threshold_shift_v if columns is None else self.threshold_shift_v[:, columns])
        return vgs, sign * (vd - vs), sign * (vs - vb)

    def currents(self, solved):
        """Current into every solved node from the transistors and resistors, its jacobian,
        and the node capacitance at this point."""
        count, nodes = self.count, self.size
        vgs, vds, vsb = self._bias(solved)
        drain, source, drain_slopes, source_slopes = devices.channel(self.tables, self.rows, vgs, vds, vsb)
        sign = self.sign[None, :]
        width = self.conducting[None, :]

        # currents into the drain and source nodes
        into_drain = -sign * drain * width
        into_source = sign * source * width
        d_g, d_d, d_b = (slope * width for slope in drain_slopes)
        s_g, s_d, s_b = (slope * width for slope in source_slopes)
        slopes = {
            (0, 0): -d_d, (0, 1): -d_g, (0, 2): d_g + d_d - d_b,
            (2, 0): s_d, (2, 1): s_g, (2, 2): -s_g - s_d + s_b,
        }

        total = np.zeros(count * nodes)
        for (index, valid), values in zip(self._current_flat, (into_drain, into_source)):
            total += np.bincount(index[valid], values[valid], minlength=count * nodes)
        jacobian = np.zeros(count * nodes * nodes)
        for key, index, valid in self._jacobian_terms:
            values = slopes[key]
            jacobian += np.bincount(index[valid], values[valid], minlength=count * nodes * nodes)
        total = total.reshape(count, nodes)
        jacobian = jacobian.reshape(count, nodes, nodes)

        volts = self.voltages(solved)
        for column, (a, b) in enumerate(self.resistor_nodes):
            g = self.conductance[:, column]
            current = (volts[:, b] - volts[:, a]) * g
            for node, other, direction in ((a, b, 1.0), (b, a, -1.0)):
                if node < nodes:
                    total[:, node] += direction * current
                    jacobian[:, node, node] -= g
                    if other < nodes:
                        jacobian[:, node, other] += g
        return total, jacobian

    def step(self, solved, dt_s, plate_change_v):
        """One backward-Euler step; plate_change_v is the move of each coupling plate."""
        previous = solved
        guess = solved.copy()
        if self.follow_capacitance:
            before, self.capacitance = self.charge(previous)
            after = before
        for iteration in range(self.newton_steps if self.follow_capacitance else 1):
            current, jacobian = self.currents(guess)
            if self.follow_capacitance:
                # charge, not capacitance times a step, so that a capacitance that falls
                # steeply with the swing, as in a device leaving triode, keeps its charge
                if iteration:
                    after, self.capacitance = self.charge(guess)
                residual = (after - before) / dt_s - current
            else:
                residual = np.sum(self.capacitance * (guess - previous)[:, None, :], axis=2) / dt_s - current
            if self.coupling_nodes.size:
                np.subtract.at(residual, (slice(None), self.coupling_nodes), self.coupling_f * plate_change_v / dt_s)
            matrix = self.capacitance / dt_s - jacobian
            change = np.linalg.solve(matrix, -residual[..., None])[..., 0]
            guess = guess + np.clip(change, -STEP_LIMIT_V, STEP_LIMIT_V)
        return guess

    def settle(self, solved, steps=80):
        """Operating point by steps of growing length with the plates at rest."""
        still = np.zeros((self.count, len(self.circuit.couplings)))
        for dt_s in np.geomspace(1e-12, 1e-5, steps):
            solved = self.step(solved, dt_s, still)
        return solved

    def iq_a(self, solved, rail="VDDH"):
        """Current drawn from a held rail by the transistors, each counted by its weight."""
        vgs, vds, vsb = self._bias(solved)
        drain, source, *_ = devices.channel(self.tables, self.rows, vgs, vds, vsb)
        rail_index = self.circuit.index(rail)
        weight = np.array([t.iq_weight for t in self.circuit.transistors])[None, :]
        sign = self.sign[None, :]
        into_drain = -sign * drain * self.conducting[None, :]
        into_source = sign * source * self.conducting[None, :]
        drawn = np.sum(np.where(self.terminals[:, 0][None, :] == rail_index, -into_drain * weight, 0.0), axis=1)
        drawn += np.sum(np.where(self.terminals[:, 2][None, :] == rail_index, -into_source * weight, 0.0), axis=1)
        return drawn

    def _one(self, solved, name):
        column = self.names.index(name)
        vgs, vds, vsb = (value[:, 0] for value in self._bias(solved, [column]))
        return column, devices.channel(self.tables, self.rows[:, column], vgs, vds, vsb)

    def transistor_current(self, solved, name):
        """Drain current of one transistor in the table's sense (positive in normal conduction)."""
        column, found = self._one(solved, name)
        return found[0] * self.conducting[column]

    def transistor_gm(self, solved, name):
        """Slope of a transistor's drain current in its gate-source voltage."""
        column, found = self._one(solved, name)
        return found[2][0] * self.conducting[column]
