"""Device and gate lines shared by the decoder generators."""


def nmos(name, drain, gate, source, width, reason, fingers=1):
    return f"XN{name} {drain} {gate} {source} VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers} $ {reason}"


def pmos(name, drain, gate, supply, width, reason, fingers=1):
    return f"XP{name} {drain} {gate} {supply} {supply} sg13_lv_pmos w={width}u l=0.13u ng={fingers} $ {reason}"


def inverter(name, output, input_, supply, p_width, n_width, p_reason, n_reason, p_fingers=1, n_fingers=1):
    return [
        pmos(name, output, input_, supply, p_width, p_reason, p_fingers),
        nmos(name, output, input_, "VSS", n_width, n_reason, n_fingers),
    ]


def nand(name, output, inputs, supply, p_width, n_width, p_reason, n_reason, names=None):
    """Parallel PMOS, series NMOS with inputs[0] next to the output.

    names gives the middle nodes of the NMOS stack, from the output down.
    """
    lines = [pmos(f"{name}_{k}", output, gate, supply, p_width, p_reason) for k, gate in enumerate(inputs)]
    if names is None:
        names = [f"{name.lower()}_s{k}" for k in range(len(inputs) - 1)]
    node = output
    for k, gate in enumerate(inputs):
        below = "VSS" if k == len(inputs) - 1 else names[k]
        lines.append(nmos(f"{name}_{k}", node, gate, below, n_width, n_reason))
        node = below
    return lines
