"""Netlist and record names of the logic interface."""

from pathlib import Path

SUBCIRCUIT = Path("benches") / "logic_io.sp"
LOAD_FAILURE = "failed to load simulation binary"

CODE_NODES = [f"code{k}" for k in range(11, -1, -1)]
DECISION_NODES = [f"dec{k}" for k in range(15, 0, -1)]
CORRECTED_NODES = [f"corr{k}" for k in range(15, -1, -1)]
STATUS_NODES = ["clock", "reset_n", "valid", "cal_done", "ctl_cal"]
CONTROL_NODES = ([f"ctl_sel{k}" for k in range(15, 0, -1)] + ["ctl_swap"]
                 + [f"ctl_force{k}" for k in range(15, 0, -1)] + ["ctl_force_en"])


def netlist(root):
    """Text of the interface subcircuit with the logic library path made absolute."""
    root = Path(root).resolve()
    text = (root / SUBCIRCUIT).read_text()
    if "$ROOT" not in text:
        raise ValueError(f"{SUBCIRCUIT} has no $ROOT library path")
    return text.replace("$ROOT", str(root))


def record_nodes(instance="xlogic", controls=False):
    """Event nodes that the records need, as ngspice names them."""
    names = STATUS_NODES + CODE_NODES + DECISION_NODES + CORRECTED_NODES
    if controls:
        names = names + CONTROL_NODES
    return [f"{instance}.{name}" for name in names]


def eprvcd_command(path, instance="xlogic", controls=False):
    """Control-block line that dumps the records to a VCD file."""
    return "eprvcd " + " ".join(record_nodes(instance, controls)) + f" > {path}"
