# ============================================================================
# core_netlist.py   capacitors and stamp of the Gilbert core
# ============================================================================
import hashlib
import re

CORE = "gilbert_core"


# ----------------------------------------------------------------------------
# Stamp of the core's cell
# ----------------------------------------------------------------------------
INLINE_COMMENT = re.compile(r"\s[$;].*")
EQUALS         = re.compile(r"\s*=\s*")
STAMP_DIGITS   = re.compile(r"[0-9a-f]{16}")


class StampError(Exception):
    pass


def statements(text):
    """Lines with comments dropped, continuations joined, case and spacing folded."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", " " + line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StampError(f"line {number} continues no statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [" ".join(EQUALS.sub("=", line).lower().split()) for line in joined]


def cell_lines(text, cell=CORE):
    """The .subckt line and the body of one subcircuit."""
    found, inside = None, None
    for statement in statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise StampError(f"subcircuit {' '.join(words[1:2])} inside {cell}")
            if words[1:2] == [cell.lower()]:
                if found is not None:
                    raise StampError(f"{cell} is defined twice")
                inside = [statement]
        elif words[0] == ".ends" and inside is not None:
            found, inside = inside, None
        elif inside is not None:
            inside.append(statement)
    if inside is not None:
        raise StampError(f"{cell} has no .ends")
    if found is None:
        raise StampError(f"no subcircuit {cell}")
    return found


def stamp(text, cell=CORE):
    """First 16 hex digits of the SHA-256 of the cell's ports and body.

    Each element keeps its type letter and loses the rest of its name, and
    the lines are sorted, so that a renumbered or reordered extraction keeps
    its stamp while any change of a device, a net or a wiring capacitor
    moves it.
    """
    lines = cell_lines(text, cell)
    ports = lines[0].split(maxsplit=2)[2:]
    body = []
    for line in lines[1:]:
        if line.startswith("."):
            body.append(line)
            continue
        name, _, rest = line.partition(" ")
        if len(rest.split()) < 2:
            raise StampError(f"{cell} holds a line that is no element: {line}")
        body.append(name[0] + " " + rest)
    body.sort()
    if not any(line[0] not in ".c" for line in body):
        raise StampError(f"{cell} has no devices")
    return hashlib.sha256("\n".join(ports + body).encode()).hexdigest()[:16]


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge at typical
CMIM_AREA = 1.5e-15
CMIM_EDGE = 0.04e-15


def core_cmims(lines):
    """Index and words of every cap_cmim line inside the core's subcircuit."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CORE
        elif keyword == ".ends":
            inside = False
        elif inside and len(words) > 3 and keyword[0] in "xc" and words[3].lower() == "cap_cmim":
            found.append((index, words))
    return found


def nets(words):
    return {words[1].lower(), words[2].lower()}



# ----------------------------------------------------------------------------
# Core with its input devices' drains brought out
# ----------------------------------------------------------------------------
PROBED = "gilbert_core_probed"
DRAINS = {"rf_gp": "drain_p", "rf_gn": "drain_n"}


class NetlistError(Exception):
    pass


def joined(lines):
    """Lines with SPICE continuations folded into the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def probed_core(netlist):
    """The core as a subcircuit whose input devices reach their drain nets
    through two extra ports, so that a bench can put an ammeter between.

    Ports: the core's own, then drain_p, drain_n (the quad side) and gm_p,
    gm_n (the input devices' side).
    """
    body, inside, moved, found = [], False, {net: 0 for net in DRAINS}, False
    for line in joined(netlist.splitlines()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
            inside, found = True, True
            ports = [word.lower() for word in words[2:]]
            body.append(" ".join([words[0], PROBED] + words[2:] + ["drain_p", "drain_n", "gm_p", "gm_n"]))
            continue
        if inside and keyword == ".ends":
            inside = False
            body.append(f".ends {PROBED}")
            continue
        if inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() == "sg13_lv_nmos":
            gate = words[2].lower()
            if gate in DRAINS:
                drain = DRAINS[gate]
                ends = [index for index in (1, 3) if words[index].lower() == drain]
                if len(ends) != 1:
                    raise NetlistError(f"input device on {gate} has no single end on {drain}: {line.strip()}")
                words[ends[0]] = "gm_" + drain.split("_")[1]
                moved[gate] += 1
                line = " ".join(words)
        if inside:
            body.append(line)
    if not found:
        raise NetlistError(f"netlist holds no subcircuit {CORE}")
    if inside:
        raise NetlistError(f"{CORE} has no .ends")
    if "drain_p" in ports or "drain_n" in ports:
        raise NetlistError(f"{CORE} already has a drain port")
    missing = [gate for gate, count in moved.items() if count == 0]
    if missing:
        raise NetlistError(f"{CORE} has no input device on {', '.join(missing)}")
    return "\n".join(body) + "\n"
