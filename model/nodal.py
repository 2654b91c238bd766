"""Nodal analysis of a small-signal network at one frequency.

An element is a tuple whose first entry names its kind:
  ("y", a, b, y, temp)            admittance y between nodes a and b; thermal noise at temp (K) or None
  ("g", a, b, c, d, g)            current g * (v_c - v_d) from a to b through the element
  ("i", a, b, psd)                noise current between a and b, one-sided psd in A^2/Hz
Node "gnd" is the reference.
"""
import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def nodes_of(elements):
    names = []
    for element in elements:
        for node in element[1:3] if element[0] != "g" else element[1:5]:
            if node != "gnd" and node not in names:
                names.append(node)
    return names


def stamp(matrix, index, a, b, value):
    """Adds value between a and b: on both diagonals and off them with the opposite sign."""
    i, j = index.get(a), index.get(b)
    if i is not None:
        matrix[..., i, i] += value
    if j is not None:
        matrix[..., j, j] += value
    if i is not None and j is not None:
        matrix[..., i, j] -= value
        matrix[..., j, i] -= value


def nodal(elements, nodes, with_noise=True):
    """Admittance matrix and noise-current correlation matrix (one-sided, A^2/Hz) over nodes."""
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    # a frequency sweep gives every admittance the same shape
    shape = np.broadcast_shapes(*(np.shape(element[-2 if element[0] == "y" else -1]) for element in elements))
    y = np.zeros(shape + (size, size), dtype=complex)
    noise = np.zeros(shape + (size, size), dtype=complex)
    for element in elements:
        kind = element[0]
        if kind == "y":
            _, a, b, admittance, temp = element
            stamp(y, index, a, b, admittance)
            if temp is not None and with_noise:
                stamp(noise, index, a, b, 4 * BOLTZMANN * temp * admittance.real)
        elif kind == "g":
            _, a, b, c, d, g = element
            for row, row_sign in ((a, 1), (b, -1)):
                for column, column_sign in ((c, 1), (d, -1)):
                    if row in index and column in index:
                        y[..., index[row], index[column]] += row_sign * column_sign * g
        elif kind == "i":
            if with_noise:
                _, a, b, psd = element
                stamp(noise, index, a, b, psd)
        else:
            raise ValueError(f"unknown element kind {kind!r}")
    return y, noise


def reduce(elements, ports, with_noise=True):
    """Port admittance matrix and short-circuit noise-current correlation at the ports,
    with every other node eliminated."""
    inner = [node for node in nodes_of(elements) if node not in ports]
    y, noise = nodal(elements, list(ports) + inner, with_noise)
    count = len(ports)
    y_pp, y_pi = y[..., :count, :count], y[..., :count, count:]
    y_ip, y_ii = y[..., count:, :count], y[..., count:, count:]
    if not inner:
        return y_pp, noise
    solve = np.linalg.solve(y_ii, y_ip)
    reduced = y_pp - y_pi @ solve
    if not with_noise:
        return reduced, None
    gain = -y_pi @ np.linalg.inv(y_ii)
    transfer = np.concatenate([np.broadcast_to(np.eye(count), gain.shape[:-1] + (count,)), gain], axis=-1)
    return reduced, transfer @ noise @ np.swapaxes(transfer.conj(), -1, -2)


def s_from_y(y, z0=50.0):
    unit = np.eye(y.shape[-1])
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def node_voltages(elements, currents):
    """Node voltages for currents (A) injected into nodes, given as {node: current}."""
    nodes = nodes_of(elements)
    y, _ = nodal(elements, nodes, with_noise=False)
    injected = np.zeros(len(nodes), dtype=complex)
    for node, current in currents.items():
        if node != "gnd":
            injected[nodes.index(node)] += current
    return dict(zip(nodes, np.linalg.solve(y, injected)))
