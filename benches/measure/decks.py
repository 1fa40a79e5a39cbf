# ============================================================================
# decks.py   decks that the command benches write for ngspice
# ============================================================================
import glob
import os
import re

from spectrum import MeasureError

INCLUDE  = re.compile(r"\s*\.include\s+(\S+)", re.IGNORECASE)
SIM_ARGS = re.compile(r"(\bsim_args\s*=\s*\[)([^\]]*)(\])", re.IGNORECASE)
QUOTED   = re.compile(r'"([^"]*)"')
FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator input counts")


def expand(path, root, folder):
    """A project SPICE file with its project includes inlined and $ROOT set.

    ngspice lowercases the whole netlist, quoted strings too, so every file
    that a d_cosim names is linked into the run folder under a lowercase
    relative name, and the text names the link.
    """
    def inline(name, depth):
        if depth > 8:
            raise MeasureError(f"{name}: includes nest too deep")
        full = os.path.join(root, name)
        if not os.path.isfile(full):
            raise MeasureError(f"{name}: no such file")
        lines = []
        for line in open(full):
            match = INCLUDE.match(line)
            if match and not os.path.isabs(match.group(1)):
                lines.append(inline(match.group(1), depth + 1))
            else:
                lines.append(line.replace("$ROOT", root))
        return "".join(lines)

    def link(match):
        target = os.path.abspath(os.path.join(root, match.group(1)))
        if not os.path.isfile(target):
            raise MeasureError(f"{path}: co-simulation file {target} does not exist")
        stem, suffix = os.path.splitext(os.path.basename(target).lower())
        name, count = f"cosim_{stem}{suffix}", 1
        place = os.path.join(folder, name)
        while os.path.lexists(place) and not (os.path.islink(place) and os.readlink(place) == target):
            count += 1
            name = f"cosim_{stem}_{count}{suffix}"
            place = os.path.join(folder, name)
        if not os.path.lexists(place):
            os.symlink(target, place)
        return f'"{name}"'

    def arguments(match):
        return match.group(1) + QUOTED.sub(link, match.group(2)) + match.group(3)

    return SIM_ARGS.sub(arguments, inline(path, 0))


def spiceinit(pdk_root, root):
    """The .spiceinit of a run folder: one thread, the kit's OSDI models, the project root."""
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(glob.glob(os.path.join(folder, "*.osdi")))
    if not models:
        raise MeasureError(f"{folder}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


def ngspice_failed(status, log):
    """An ngspice run failed: a non-zero status, an empty or missing log, an
    error line, or a co-simulator that did not load."""
    text = open(log, errors="replace").read() if os.path.isfile(log) else ""
    if status != 0 or not text.strip():
        return True
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        return True
    return any(message.lower() in text.lower() for message in FAILURES)
