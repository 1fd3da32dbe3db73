"""A feedback loop opened at one wire, for the loop-gain benches.

A block's subcircuit is copied from the simulated netlist under a new name, and one terminal of
one device is moved from its node onto a new port.  The node itself becomes a port too, so a bench
can put Middlebrook's probe between them: a 0 V source in series (voltage injection) and a current
source into the driving side (current injection).  Every other connection, and so every load on
both sides of the break, stays as it is in the design.
"""
from __future__ import annotations


def subckt(netlist: str, name: str) -> list[str]:
    """The lines of one .subckt ... .ends block, continuation lines joined; fails if absent."""
    lines, out, inside = netlist.splitlines(), [], False
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1].lower() == name.lower():
            inside = True
        if inside:
            out.append(line.strip())
            if words and words[0].lower() == ".ends":
                return out
    raise ValueError(f"no complete .subckt {name} in the netlist")


def opened(netlist: str, name: str, device: str, pin: int, new_name: str) -> str:
    """Subcircuit `name` as `new_name`, with terminal `pin` (0 = the first node) of instance
    `device` moved onto a new port LOAD and its old node exposed as port DRIVE.

    The new subcircuit's ports are the old ones followed by DRIVE and LOAD.  Fails if the device
    is missing or appears twice, or if the node is already a port (it could not be split inside).
    """
    body = subckt(netlist, name)
    header, rest = body[0].split(), body[1:]
    ports = header[2:]
    hits = [i for i, line in enumerate(rest) if line.split() and line.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise ValueError(f"device {device} appears {len(hits)} times in {name}")
    words = rest[hits[0]].split()
    node = words[1 + pin]
    if node.lower() in (p.lower() for p in ports):
        raise ValueError(f"node {node} is a port of {name}: no inner wire to break")
    if "=" in node:
        raise ValueError(f"{device} has no terminal {pin}")
    out = [f".subckt {new_name} {' '.join(ports)} DRIVE LOAD"]
    for i, line in enumerate(rest):
        w = line.split()
        if not w or w[0].startswith((".", "*")):
            out.append(line)
            continue
        w = [w[0]] + ["DRIVE" if ("=" not in x and x.lower() == node.lower()) else x for x in w[1:]]
        if i == hits[0]:
            w[1 + pin] = "LOAD"
        out.append(" ".join(w))
    return "\n".join(out) + "\n"
