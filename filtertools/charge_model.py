"""Charge-equation model of the switched-capacitor cascade."""

from dataclasses import dataclass, field

import numpy as np

PHASES = (1, 2)


@dataclass
class Capacitor:
    """One capacitor: the node of each plate in phase 1 and in phase 2.

    A node is 'in', 'gnd', an OTA output name or 'vg:' plus an OTA name.
    A leading '-' on a node name takes the other half of the differential
    pair, which is how a fully differential circuit makes a negative
    capacitor.
    """

    name: str
    value: float
    left: tuple
    right: tuple
    integrator: str = ""
    kind: str = ""


@dataclass
class Integrator:
    name: str
    transfer_phase: int
    section: str


@dataclass
class Network:
    integrators: list
    capacitors: list = field(default_factory=list)
    output: str = ""

    def names(self):
        return [integrator.name for integrator in self.integrators]

    def by_name(self, name):
        for capacitor in self.capacitors:
            if capacitor.name == name:
                return capacitor
        raise KeyError(name)


def _node_row(node, names, gain):
    """Coefficients of a node voltage on the unknown OTA outputs, the input and the constant."""
    sign = 1.0
    if node.startswith("-"):
        sign, node = -1.0, node[1:]
    row = np.zeros(len(names))
    input_coefficient = 0.0
    if node == "in":
        input_coefficient = sign
    elif node == "gnd":
        pass
    elif node.startswith("vg:"):
        # finite gain: the virtual ground sits at -out/A
        if np.isfinite(gain):
            row[names.index(node[3:])] = -sign / gain
    else:
        row[names.index(node)] = sign
    return row, input_coefficient


def phase_map(network, phase, gain=np.inf, offsets=None, with_inverse=False):
    """Linear map of one phase: state at its end from the state at the previous phase's end.

    The state is [OTA outputs..., input]. Returns (P, q, c) with
    state_end = P state_previous + q input_end + c, where c carries the OTA
    input offsets (volts at each virtual ground). with_inverse adds a fourth
    matrix that maps a charge put into each virtual ground onto the state.
    """
    names = network.names()
    count = len(names)
    previous = 2 if phase == 1 else 1
    offsets = offsets or {}
    offset_vector = np.array([offsets.get(name, 0.0) for name in names])

    matrix = np.zeros((count, count))
    from_state = np.zeros((count, count + 1))
    from_input = np.zeros(count)
    constant = np.zeros(count)

    integrating = [
        Capacitor("int:" + name, 1.0, (name, name), ("vg:" + name, "vg:" + name))
        for name in names
    ]
    for capacitor in list(network.capacitors) + integrating:
        right_now = capacitor.right[phase - 1]
        if not right_now.startswith("vg:"):
            continue
        row = names.index(right_now[3:])
        value = capacitor.value

        # charge on the right plate at the end of this phase
        right_row, right_input = _node_row(right_now, names, gain)
        left_row, left_input = _node_row(capacitor.left[phase - 1], names, gain)
        matrix[row] += value * (right_row - left_row)
        from_input[row] -= value * (right_input - left_input)
        constant[row] -= value * offset_vector[row]

        # minus its charge at the end of the previous phase
        right_before = capacitor.right[previous - 1]
        left_before = capacitor.left[previous - 1]
        right_row, right_input = _node_row(right_before, names, gain)
        left_row, left_input = _node_row(left_before, names, gain)
        from_state[row, :count] += value * (right_row - left_row)
        from_state[row, count] += value * (right_input - left_input)
        if right_before.startswith("vg:"):
            constant[row] += value * offset_vector[names.index(right_before[3:])]
        if left_before.startswith("vg:"):
            constant[row] -= value * offset_vector[names.index(left_before[3:])]

    inverse = np.linalg.inv(matrix)
    state_map = np.zeros((count + 1, count + 1))
    state_map[:count] = inverse @ from_state
    input_map = np.zeros(count + 1)
    input_map[:count] = inverse @ from_input
    input_map[count] = 1.0
    offset_map = np.zeros(count + 1)
    offset_map[:count] = inverse @ constant
    if with_inverse:
        charge_map = np.zeros((count + 1, count))
        charge_map[:count] = inverse
        return state_map, input_map, offset_map, charge_map
    return state_map, input_map, offset_map


def response(network, frequencies, fs, gain=np.inf, input_filter=None):
    """Steady-state phasors of every OTA output at the ends of phase 1 and phase 2.

    Phase 1 ends at t = n/fs and phase 2 half a period later. The input is
    exp(j w t), through input_filter(f) when given. Returns two arrays
    (frequencies x OTAs) referred to the input phasor at each instant's own
    phase-1 end.
    """
    p1, q1, _ = phase_map(network, 1, gain)
    p2, q2, _ = phase_map(network, 2, gain)
    size = p1.shape[0]
    identity = np.eye(size)
    at_phase1, at_phase2 = [], []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * frequency / fs)
        half = np.exp(1j * np.pi * frequency / fs)
        scale = input_filter(frequency) if input_filter else 1.0
        # x2 (end of phase 2 before the phase-1 end n) = X2 z^n
        state2 = np.linalg.solve(z * identity - p2 @ p1, (p2 @ q1 + q2 * half) * scale)
        state1 = p1 @ state2 + q1 * scale
        at_phase1.append(state1[:-1])
        at_phase2.append(state2[:-1] * z / half)
    return np.array(at_phase1), np.array(at_phase2)


def dc_offsets(network, offsets, gain=np.inf):
    """OTA outputs at the end of phase 1 in steady state with the input at zero and given OTA offsets."""
    p1, _, c1 = phase_map(network, 1, gain, offsets)
    p2, _, c2 = phase_map(network, 2, gain, offsets)
    size = p1.shape[0]
    # x1 = p1 (p2 x1 + c2) + c1
    state1 = np.linalg.solve(np.eye(size) - p1 @ p2, p1 @ c2 + c1)
    return dict(zip(network.names(), state1[:-1]))


def simulate(network, inputs, gain=np.inf):
    """Time-domain samples: inputs is a sequence of (input at phase-1 end, input at phase-2 end)."""
    p1, q1, _ = phase_map(network, 1, gain)
    p2, q2, _ = phase_map(network, 2, gain)
    state = np.zeros(p1.shape[0])
    outputs = []
    for input1, input2 in inputs:
        state = p1 @ state + q1 * input1
        outputs.append(state[:-1].copy())
        state = p2 @ state + q2 * input2
    return np.array(outputs)
