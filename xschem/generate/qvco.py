import sheet

P = dict(wp=48, nfp=12, lp=0.35, wn=24, nfn=12, wpc=24, nfpc=6, wnc=12, nfnc=6, rw=0.69, rl=5.0,
         wt=300, nft=75, wv=60, lv=0.5, nfv=30, cfw=14.37, cbw=[5.5, 7.84, 11.16],
         ws=[12, 24, 48], nfs=[3, 6, 12], wd=1)

PORTS = [("ipin", "vdd"), ("ipin", "vss"), ("iopin", "outp"), ("iopin", "outn"), ("ipin", "injp"), ("ipin", "injn"),
         ("ipin", "vctrl"), ("ipin", "band0"), ("ipin", "band1"), ("ipin", "band2"), ("ipin", "vbn"), ("ipin", "vbp")]


class Sheet(sheet.Sheet):
    def mos(self, model, name, x, y, d, g, s, b, W, L, nf, note):
        self.fet_symbol(model, x, y, name, W, L, nf)
        top, bottom = (d, s) if model.startswith("n") else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y, b, True)
        self.text(x + 60, y - 10, note)

    def res(self, name, x, y, p, m, b, W, L, note):
        self.res_symbol(x, y, name, W, L)
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)
        self.label(x - 20, y, b, False)
        if note:
            self.text(x + 30, y - 10, note)

    def mim(self, name, x, y, c0, c1, W, L, note):
        self.mim_symbol(x, y, name, W, L)
        self.label(x, y - 30, c0, False)
        self.label(x, y + 30, c1, False)
        if note:
            self.text(x + 30, y - 10, note)

    def wire(self, name, x, y, net, value, note=""):
        self.wire_symbol(x, y, name, value)
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, "vss", False)
        if note:
            self.text(x + 30, y - 10, note)


def qvco_core():
    s = Sheet()
    for i, (kind, net) in enumerate(PORTS):
        s.port(kind, 40, -800 + 20 * i, net)

    s.text(200, -860, "cross-coupled pairs, current reuse")
    s.mos("pfet_01v8_lvt", "MP1", 240, -700, "outp", "outn", "vdd", "vdd", P["wp"], P["lp"], P["nfp"],
          "lvt, width sets the tank level")
    s.mos("pfet_01v8_lvt", "MP2", 640, -700, "outn", "outp", "vdd", "vdd", P["wp"], P["lp"], P["nfp"], "as MP1")
    s.mos("nfet_01v8_lvt", "MN1", 240, -500, "outp", "outn", "tail", "vss", P["wn"], 0.15, P["nfn"],
          "lvt, leaves 0.45 V on the tail")
    s.mos("nfet_01v8_lvt", "MN2", 640, -500, "outn", "outp", "tail", "vss", P["wn"], 0.15, P["nfn"], "as MN1")

    s.text(1000, -860, "coupling pairs, m = wc/w")
    s.mos("pfet_01v8_lvt", "MPC1", 1040, -700, "outp", "shp", "vdd", "vdd", P["wpc"], P["lp"], P["nfpc"],
          "m = 0.5 of MP1")
    s.mos("pfet_01v8_lvt", "MPC2", 1440, -700, "outn", "shn", "vdd", "vdd", P["wpc"], P["lp"], P["nfpc"],
          "m = 0.5 of MP1")
    s.mos("nfet_01v8_lvt", "MNC1", 1040, -500, "outp", "shp", "tail", "vss", P["wnc"], 0.15, P["nfnc"],
          "m = 0.5 of MN1")
    s.mos("nfet_01v8_lvt", "MNC2", 1440, -500, "outn", "shn", "tail", "vss", P["wnc"], 0.15, P["nfnc"],
          "m = 0.5 of MN1")

    s.text(1800, -860, "rc phase shifters")
    s.res("R1", 1840, -700, "injp", "shp", "vss", P["rw"], P["rl"],
          "about 2.9 kohm, about 80 deg lag at the coupling gates")
    s.res("R2", 2240, -700, "injn", "shn", "vss", P["rw"], P["rl"], "as R1")

    s.text(200, -360, "tail")
    s.mos("nfet_01v8", "MT", 240, -300, "tail", "vbn", "vss", "vss", P["wt"], 1, P["nft"], "75 vbn units, 1.5 mA")

    s.text(1000, -360, "varactors, well on vctrl")
    s.mos("pfet_01v8", "MV1", 1040, -300, "vctrl", "outp", "vctrl", "vctrl", P["wv"], P["lv"], P["nfv"],
          "own n-well on vctrl, f rises with vctrl")
    s.mos("pfet_01v8", "MV2", 1440, -300, "vctrl", "outn", "vctrl", "vctrl", P["wv"], P["lv"], P["nfv"], "as MV1")

    s.text(1800, -360, "fixed tank capacitor")
    s.mim("CF", 1840, -300, "outp", "outn", P["cfw"], P["cfw"], "puts band 4 at 4 GHz")

    for k in range(3):
        y = -100 + 300 * k
        lsb = 2 ** k
        s.text(200, y - 60, f"band bit {k}")
        s.mim(f"CB{k}P", 240, y, "outp", f"x{k}p", P["cbw"][k], P["cbw"][k], f"{lsb} lsb per side")
        s.mim(f"CB{k}N", 440, y, "outn", f"x{k}n", P["cbw"][k], P["cbw"][k], f"{lsb} lsb per side")
        s.mos("nfet_01v8", f"MS{k}", 740, y, f"x{k}p", f"band{k}", f"x{k}n", "vss", P["ws"][k], 0.15, P["nfs"][k],
              "differential switch, half the width of two to vss")
        s.mos("nfet_01v8", f"MD{k}P", 1140, y, f"x{k}p", f"band{k}", "vss", "vss", P["wd"], 0.15, 1,
              "holds x at vss when on")
        s.mos("nfet_01v8", f"MD{k}N", 1540, y, f"x{k}n", f"band{k}", "vss", "vss", P["wd"], 0.15, 1,
              "holds x at vss when on")
        s.mos("pfet_01v8", f"MU{k}P", 1940, y, f"x{k}p", "vbp", "vdd", "vdd", 0.5, 1, 1,
              "about 2 uA from vbp, x to vdd when off")
        s.mos("pfet_01v8", f"MU{k}N", 2340, y, f"x{k}n", "vbp", "vdd", "vdd", 0.5, 1, 1, f"as MU{k}P")

    s.text(200, 760, "wire loads")
    s.wire("Cw1", 240, 840, "outp", "10f", "tank to coil pad")
    s.wire("Cw2", 440, 840, "outn", "10f", "tank to coil pad")
    s.wire("Cw3", 640, 840, "injp", "8f", "route from the other core")
    s.wire("Cw4", 840, 840, "injn", "8f", "route from the other core")
    for i, (net, value) in enumerate([("vctrl", "5f"), ("band0", "3f"), ("band1", "3f"), ("band2", "3f"),
                                      ("vbn", "5f"), ("vbp", "5f")]):
        s.wire(f"Cw{i + 5}", 1040 + 200 * i, 840, net, value)
    return s


CELLS = {"qvco_core": qvco_core}
