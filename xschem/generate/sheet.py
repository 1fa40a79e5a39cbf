# ============================================================================
# sheet.py   xschem sheet writer for the generated schematics
# ============================================================================


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def symbol(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.symbol("lab_pin.sym", x, y, f"name=l{self.labels} lab={net}")

    def text(self, x, y, text, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def section(self, x, y, title):
        self.lines.append("")
        self.text(x, y, title, 0.3)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
