HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1"""


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.pins = 0
        self.labels = 0

    def port(self, kind, x, y, net):
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet_symbol(self, model, x, y, name, W, L, nf):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf={nf}\n"
                          f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}")

    def res_symbol(self, x, y, name, W, L):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\n"
                          f"model=res_high_po\nspiceprefix=X\nmult=1}}")

    def mim_symbol(self, x, y, name, W, L):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")

    def wire_symbol(self, x, y, name, value):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 "
                          f"{{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")

    def render(self):
        return "\n".join(self.lines) + "\n"
