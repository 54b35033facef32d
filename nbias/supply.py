"""Supply current by block"""

import numpy as np

from nbias import measure, rawfile

MOS_TERMINALS = "dgsb"

# Allow this much of the supply current outside the MOS devices
# Diodes, resistor bodies and capacitors draw the rest; a larger gap means a device was missed.
CLOSURE_A = 5e-9
CLOSURE_SHARE = 0.05


def terminal_currents(vectors, path, model, nodes):
    """Currents into the four terminals of one kit MOS device.

    ngspice saves a PMOS's terminal currents with the opposite sign to an NMOS's, and no
    source current for the kit's BSIM4 devices (it reads zero), so the source current
    comes from the other three. It also saves the drain current of a device that conducts
    from source to drain with the sign of the other direction. An extracted netlist names
    drain and source in the order the extractor finds them, so the direction comes from
    the node voltages at each point.
    """
    element = f"@m.{path}.m{model}"
    sign = -1.0 if "pfet" in model else 1.0
    currents = {terminal: sign * rawfile.vector(vectors, f"i({element}[i{terminal}])") for terminal in "dgb"}
    length = len(currents["d"])
    drain = rawfile.node_voltage(vectors, nodes[0], length)
    source = rawfile.node_voltage(vectors, nodes[2], length)
    reversed_mode = drain < source if sign > 0 else drain > source
    currents["d"] = np.where(reversed_mode, -currents["d"], currents["d"])
    currents["s"] = -(currents["d"] + currents["g"] + currents["b"])
    return currents


def shares(vectors, devices, supply, scope, start, stop, total):
    """Mean current that each block under scope draws from a supply net, in A.

    A block is the first instance below scope. The shares must add up to the total that
    the supply source gives, within 5 nA or five percent.
    """
    time = rawfile.vector(vectors, "time")
    drawn = {}
    for path, model, nodes in devices:
        if not path.startswith(scope) or "fet" not in model or supply not in nodes:
            continue
        block = path[len(scope):].split(".")[0]
        currents = terminal_currents(vectors, path, model, nodes)
        into = sum(currents[terminal] for terminal, node in zip(MOS_TERMINALS, nodes) if node == supply)
        drawn[block] = drawn.get(block, 0.0) + measure.time_mean(time, into, start, stop)
    if not drawn:
        raise measure.MeasureError(f"no MOS device under {scope} touches {supply}")
    gap = total - sum(drawn.values())
    if abs(gap) > max(CLOSURE_A, CLOSURE_SHARE * abs(total)):
        raise measure.MeasureError(
            f"block shares add up to {1e9 * sum(drawn.values()):.3g} nA against {1e9 * total:.3g} nA from the supply"
        )
    drawn["other"] = gap
    return drawn
