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

