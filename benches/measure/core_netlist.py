# ============================================================================
# core_netlist.py   capacitors of the Gilbert core in a cell netlist
# ============================================================================
CORE = "gilbert_core"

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
