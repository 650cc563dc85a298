import sheet

INBUF = dict(Wneut=2, Wc=4, Lgate=20, Ltop=25, Lbottom=50, Win=4, nfin=1, Wtail=80, nftail=20, Lload=2.0, Lshift=1.0)
DIV2 = dict(Wd=4, Wh=4, Wc=4, nfc=1, Wtail=48, nftail=12, Lload=3.7)
C2C = dict(Wc=3, Lf=100, Wn1=1, Wp1=2, Wn2=1, Wp2=2, Wnx=0.42, Wpx=0.84, Wn3=1, Wp3=2)
TSPC = [dict(Wp1=2, Wn1=1, Wp2=2, Wn2=1.5, Wp3=2, Wn3=1.5, Wnb=1, Wpb=2),
        dict(Wp1=1, Wn1=0.64, Wp2=1, Wn2=1, Wp3=1, Wn3=1, Wnb=0.64, Wpb=1.28),
        dict(Wp1=0.84, Wn1=0.42, Wp2=0.84, Wn2=0.64, Wp3=0.84, Wn3=0.64, Wnb=0.42, Wpb=0.84)]
OUTPRE = (1, 2.5)
OUTDRIVE = (2, 6)


class Sheet(sheet.Sheet):
    def __init__(self):
        super().__init__()
        self.slot = 0

    def pin(self, kind, net):
        self.port(kind, 40, -780 + 20 * self.pins, net)

    def note(self, x, y, words):
        if words:
            self.text(x, y, words)

    def heading(self, words):
        if self.slot % 4:
            self.slot += 4 - self.slot % 4
        self.note(200, -600 + 160 * (self.slot // 4) - 75, words)

    def place(self):
        col = self.slot % 4
        row = self.slot // 4
        self.slot += 1
        return 300 + 420 * col, -600 + 160 * row

    def mos(self, kind, name, d, g, s, b, W, L=0.15, nf=1, note=""):
        x, y = self.place()
        self.fet_symbol("nfet_01v8" if kind == "n" else "pfet_01v8", x, y, name, W, L, nf)
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        self.note(x + 90, y - 10, note)

    def res(self, name, p, m, b, W, L, note=""):
        x, y = self.place()
        self.res_symbol(x, y, name, W, L)
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        self.label(x - 20, y, b, False)
        self.note(x + 60, y - 10, note)

    def mim(self, name, c0, c1, W, L, note=""):
        x, y = self.place()
        self.mim_symbol(x, y, name, W, L)
        self.label(x, y - 30, c0, True)
        self.label(x, y + 30, c1, True)
        self.note(x + 60, y - 10, note)

    def wire(self, name, net, value, note=""):
        x, y = self.place()
        self.wire_symbol(x, y, name, value)
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, "vss", True)
        self.note(x + 60, y - 10, note)


def div_inbuf():
    s = Sheet()
    for kind, net in [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                      ("opin", "outp"), ("opin", "outn"), ("ipin", "vbn")]:
        s.pin(kind, net)
    p = INBUF

    s.mim("C1", "inp", "gp", p["Wc"], p["Wc"], note="32 fF ac coupling, tank common mode is too low for the pair")
    s.mim("C2", "inn", "gn", p["Wc"], p["Wc"], note="as C1")
    s.res("R1", "gp", "bias", "vss", 0.35, p["Lgate"], note="20 kOhm gate feed, corner far below 4 GHz")
    s.res("R2", "gn", "bias", "vss", 0.35, p["Lgate"], note="as R1")
    s.res("R3", "vdd", "bias", "vss", 0.35, p["Ltop"], note="gate bias near 1.2 V")
    s.res("R4", "bias", "vss", "vss", 0.35, p["Lbottom"], note="long, so the divider draws about 25 uA")

    s.mos("n", "M1", "outn", "gp", "tail", "vss", p["Win"], nf=p["nfin"], note="small pair, fully switched")
    s.mos("n", "M2", "outp", "gn", "tail", "vss", p["Win"], nf=p["nfin"], note="as M1")
    s.mos("n", "M3", "tail", "vbn", "vss", "vss", p["Wtail"], L=1, nf=p["nftail"],
          note="%d units of 20 uA" % p["nftail"])
    s.mos("n", "M4", "outp", "gp", "outp", "vss", p["Wneut"],
          note="cancels the miller part of cgd, so the input c does not follow the output load")
    s.mos("n", "M5", "outn", "gn", "outn", "vss", p["Wneut"], note="as M4")

    s.res("R5", "top", "outn", "vss", 0.69, p["Lload"], note="load, about 0.5 V swing")
    s.res("R6", "top", "outp", "vss", 0.69, p["Lload"], note="as R5")
    s.res("R7", "vdd", "top", "vss", 1.41, p["Lshift"], note="shifts output down for the clock pairs")

    s.wire("Cw1", "outp", "5f", note="short run to div2_cml")
    s.wire("Cw2", "outn", "5f", note="as Cw1")
    return s


def latch(s, tag, dp, dn, qp, qn, ck, ckb, p):
    s1, s2, tail = "s%s1" % tag, "s%s2" % tag, "t%s" % tag
    s.mos("n", "M%s1" % tag, qn, dp, s1, "vss", p["Wd"], note="data pair, fully switched by the 0.5 V swing")
    s.mos("n", "M%s2" % tag, qp, dn, s1, "vss", p["Wd"], note="as M%s1" % tag)
    s.mos("n", "M%s3" % tag, qn, qp, s2, "vss", p["Wh"], note="hold pair, gm times load about 1.7 at ss")
    s.mos("n", "M%s4" % tag, qp, qn, s2, "vss", p["Wh"], note="as M%s3" % tag)
    s.mos("n", "M%s5" % tag, s1, ck, tail, "vss", p["Wc"], nf=p["nfc"],
          note="small clock pair, light load on div_inbuf, tail still near 0.24 V at ss")
    s.mos("n", "M%s6" % tag, s2, ckb, tail, "vss", p["Wc"], nf=p["nfc"], note="as M%s5" % tag)
    s.mos("n", "M%s7" % tag, tail, "vbn", "vss", "vss", p["Wtail"], L=1, nf=p["nftail"],
          note="%d units of 20 uA" % p["nftail"])
    s.res("R%s1" % tag, "vdd", qp, "vss", 0.69, p["Lload"],
          note="2.2 kOhm at low current, so the self-oscillation stays near 3 GHz at ss")
    s.res("R%s2" % tag, "vdd", qn, "vss", 0.69, p["Lload"], note="as R%s1" % tag)


def div2_cml():
    s = Sheet()
    for kind, net in [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "clkp"), ("ipin", "clkn"),
                      ("opin", "outp"), ("opin", "outn"), ("ipin", "vbn")]:
        s.pin(kind, net)

    s.heading("master, transparent while clkp is high")
    latch(s, "A", "outn", "outp", "mp", "mn", "clkp", "clkn", DIV2)

    s.heading("slave, transparent while clkn is high")
    latch(s, "B", "mp", "mn", "outp", "outn", "clkn", "clkp", DIV2)

    s.wire("Cw1", "outp", "5f", note="short run to cml2cmos")
    s.wire("Cw2", "outn", "5f", note="as Cw1")
    return s


def inverter(s, tag, a, y, Wn, Wp, note=""):
    s.mos("p", "MP%s" % tag, y, a, "vdd", "vdd", Wp, note=note)
    s.mos("n", "MN%s" % tag, y, a, "vss", "vss", Wn,
          note="half the pfet width" if abs(Wp - 2 * Wn) < 1e-9 else "pfet wider for equal edges")


def cml2cmos():
    s = Sheet()
    for kind, net in [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                      ("opin", "out"), ("ipin", "vbn")]:
        s.pin(kind, net)
    p = C2C

    s.mim("C1", "inp", "ga", p["Wc"], p["Wc"], note="18 fF ac coupling, several times the inverter gate")
    s.mim("C2", "inn", "gb", p["Wc"], p["Wc"], note="as C1")
    s.res("R1", "xa", "ga", "vss", 0.35, p["Lf"], note="about 90 kOhm, holds the gate at the trip point")
    s.res("R2", "xb", "gb", "vss", 0.35, p["Lf"], note="as R1")

    inverter(s, "1", "ga", "xa", p["Wn1"], p["Wp1"], note="small, its trip-point current is the static current")
    inverter(s, "2", "gb", "xb", p["Wn1"], p["Wp1"])
    inverter(s, "3", "xa", "ya", p["Wn2"], p["Wp2"], note="restores full swing")
    inverter(s, "4", "xb", "yb", p["Wn2"], p["Wp2"])
    inverter(s, "5", "ya", "yb", p["Wnx"], p["Wpx"], note="weak cross pair keeps the two paths complementary")
    inverter(s, "6", "yb", "ya", p["Wnx"], p["Wpx"])
    inverter(s, "7", "ya", "out", p["Wn3"], p["Wp3"], note="drives the first TSPC stage")
    inverter(s, "8", "yb", "dummy", p["Wn3"], p["Wp3"], note="equal load on the unused path")

    s.mos("n", "M9", "vss", "vbn", "vss", "vss", 1, L=1, note="vbn is not used here, ties the port to a gate")
    s.wire("Cw1", "out", "5f", note="short run to tspc_div16")
    return s


def tspc_stage(s, tag, clk, q, p):
    a1, a2, a3 = "a%s1" % tag, "a%s2" % tag, "a%s3" % tag
    n1, n2 = "n%s1" % tag, "n%s2" % tag
    s.mos("p", "MP%s1" % tag, a1, q, "vdd", "vdd", p["Wp1"], note="input latch, open while clk is low")
    s.mos("p", "MP%s2" % tag, n1, clk, a1, "vdd", p["Wp1"], note="as MP%s1" % tag)
    s.mos("n", "MN%s1" % tag, n1, q, "vss", "vss", p["Wn1"], note="discharges n1 while q is high")
    s.mos("p", "MP%s3" % tag, n2, clk, "vdd", "vdd", p["Wp2"], note="precharge while clk is low")
    s.mos("n", "MN%s2" % tag, n2, n1, a2, "vss", p["Wn2"], note="evaluate, stacked pair")
    s.mos("n", "MN%s3" % tag, a2, clk, "vss", "vss", p["Wn2"], note="as MN%s2" % tag)
    s.mos("p", "MP%s4" % tag, q, n2, "vdd", "vdd", p["Wp3"], note="output stage, q floats while clk is low")
    s.mos("n", "MN%s4" % tag, q, clk, a3, "vss", p["Wn3"], note="pulls q down on the rising clk")
    s.mos("n", "MN%s5" % tag, a3, n2, "vss", "vss", p["Wn3"], note="as MN%s4" % tag)


def tspc_div16():
    s = Sheet()
    for kind, net in [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "clk"), ("opin", "out")]:
        s.pin(kind, net)

    headings = ["stage 1, sized for 2.2 GHz at ss", "stage 2, 1.1 GHz", "stage 3, small", "stage 4, small"]
    sizes = [TSPC[0], TSPC[1], TSPC[2], TSPC[2]]
    clock = "clk"
    for stage in range(1, 5):
        p = sizes[stage - 1]
        s.heading(headings[stage - 1])
        tspc_stage(s, str(stage), clock, "q%d" % stage, p)
        if stage < 4:
            inverter(s, "B%d" % stage, "q%d" % stage, "c%d" % (stage + 1), p["Wnb"], p["Wpb"],
                     note="clock for the next stage")
            clock = "c%d" % (stage + 1)

    s.heading("output buffer")
    inverter(s, "O1", "q4", "qb", OUTPRE[0], OUTPRE[1], note="tapers up to the output inverter")
    inverter(s, "O2", "qb", "out", OUTDRIVE[0], OUTDRIVE[1], note="sized for the PFD input and its wire")
    s.wire("Cw1", "out", "10f", note="run to the PFD")
    return s


def tspc_div2():
    s = Sheet()
    for kind, net in [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "clk"), ("opin", "out")]:
        s.pin(kind, net)

    inverter(s, "I1", "clk", "ck", 0.64, 1.28, note="fb sees one inverter, the same load every cycle")
    tspc_stage(s, "1", "ck", "q", TSPC[2])
    inverter(s, "O1", "q", "qb", OUTPRE[0], OUTPRE[1], note="output buffer")
    inverter(s, "O2", "qb", "out", OUTDRIVE[0], OUTDRIVE[1], note="sized for the logic clock tree input")
    s.wire("Cw1", "out", "10f", note="run to the logic")
    return s


CELLS = {"div_inbuf": div_inbuf, "div2_cml": div2_cml, "cml2cmos": cml2cmos,
         "tspc_div16": tspc_div16, "tspc_div2": tspc_div2}
