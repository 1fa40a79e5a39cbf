# ============================================================================
# sheet.py   xschem sheet writer for the generated schematics
# ============================================================================
import textwrap

LINE = 16
WIDTH = 30


class Sheet:
    def __init__(self, scale=(1.0, 1.0)):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.scale = scale

    def at(self, x, y):
        """A position of the placement grid on the sheet, snapped to 10."""
        return 10 * round(x * self.scale[0] / 10), 10 * round(y * self.scale[1] / 10)

    # ------------------------------------------------------------------------
    # Primitives, on sheet coordinates
    # ------------------------------------------------------------------------
    def put(self, symbol, x, y, attributes, rotation=0, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def pin_label(self, x, y, net, right=False):
        self.labels += 1
        self.put("lab_pin.sym", x, y, f"name=l{self.labels} lab={net}", flip=1 if right else 0)

    def write_text(self, x, y, text, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def caption(self, x, y, lines):
        for index, line in enumerate(lines):
            self.write_text(x, y + LINE * index, line)

    # ------------------------------------------------------------------------
    # Placement grid
    # ------------------------------------------------------------------------
    def symbol(self, symbol, x, y, attributes):
        self.put(symbol, *self.at(x, y), attributes)

    def text(self, x, y, text, size=0.2):
        self.write_text(*self.at(x, y), text, size)

    def section(self, x, y, title):
        self.lines.append("")
        self.text(x, y, title, 0.3)

    # Device texts are hidden and replaced by a caption below the device, so
    # that no symbol text lies under a pin label.
    def mos(self, kind, x, y, name, drain, gate, source, body, w, l, ng, why):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        sx, sy = self.at(x, y)
        self.put(f"sg13g2_pr/{model}.sym", sx, sy,
                 f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X hide_texts=true")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.pin_label(sx + 20, sy - 30, top, right=True)
        self.pin_label(sx - 20, sy, gate)
        self.pin_label(sx + 20, sy + 30, bottom, right=True)
        self.pin_label(sx + 20, sy, body, right=True)
        size = f"{name}  {w} / {l}" + (f", ng {ng}" if int(ng) > 1 else "")
        self.caption(sx - 20, sy + 45, [size] + textwrap.wrap(why, WIDTH))

    def two_pin(self, symbol, x, y, attributes, top, bottom, why=""):
        sx, sy = self.at(x, y)
        self.put(f"sg13g2_pr/{symbol}.sym", sx, sy, f"{attributes} hide_texts=true")
        self.pin_label(sx, sy - 30, top)
        self.pin_label(sx, sy + 30, bottom)
        fields = dict(item.split("=", 1) for item in attributes.split())
        if "C" in fields:
            size = fields["C"]
        elif symbol == "rppd":
            size = f"{fields['w']} / {fields['l']}"
        else:
            size = f"{fields['w']} x {fields['l']}"
        self.caption(sx + 20, sy - 20, [f"{fields['name']}  {size}"] + textwrap.wrap(why, WIDTH))

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
