"""Fixed unit errors of the MDAC capacitors."""

import sys
from pathlib import Path

# Units 1 to 8 large and 9 to 16 small, each unequal, so that a logic that
# assumed equal jumps would miss by about 2.5 LSB.
UNIT_ERRORS = [0.010, 0.008, 0.012, 0.009, 0.011, 0.007, 0.010, 0.013,
               -0.009, -0.011, -0.008, -0.012, -0.010, -0.007, -0.013, -0.010]


def unit_capacitors(netlist):
    """Kit MIM instances of mdac_core on each unit's bottom-plate nets, by unit."""
    lines = [line.split("$")[0] for line in Path(netlist).read_text().splitlines()]
    text = "\n".join(lines).replace("\n+", " ")
    body = None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mdac_core"]:
            body = []
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None and words:
            body.append(words)
    if body is None:
        sys.exit(f"units: no mdac_core subcircuit in {netlist}")
    units = {k: [] for k in range(1, 17)}
    nets = {f"bp{k}{side}": k for k in units for side in "pn"}
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        model = [w for w in words[1:] if "=" not in w][-1]
        if model != "sky130_fd_pr__cap_mim_m3_1":
            continue
        for net in words[1:3]:
            if net in nets:
                units[nets[net]].append(words[0].lower())
    for k, names in units.items():
        if len(names) < 2:
            sys.exit(f"units: unit {k} has {len(names)} MIM elements on bp{k}p and bp{k}n")
    return units


def unit_error_lines(netlist, core="xstage.xmdac.xcore", errors=UNIT_ERRORS):
    """Control lines that scale every MIM element of unit k by (1 + e_k)."""
    lines = []
    for k, names in unit_capacitors(netlist).items():
        for name in names:
            element = f"@c.{core}.{name}.c1[capacitance]"
            lines.append(f"let cunit = {element}")
            lines.append(f"alter {element} = cunit * {1 + errors[k - 1]:.4f}")
    return "\n".join(lines)
