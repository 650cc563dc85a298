import sheet

P = dict(nmain=19, nrep=4, swp=2, swn=2, rrep=42, cdump=70, cgp=30, b1=5, b2=1, lm1=1.5, lm2=2.0, kw1=1.0)
BIAS_R = 12.8


class Sheet(sheet.Sheet):
    def __init__(self):
        super().__init__()
        self.slot = 0
        self.count = 0

    def pin_list(self, pins):
        for i, (kind, net) in enumerate(pins):
            self.port(kind, 40, -1200 + 20 * i, net)

    def pos(self):
        x = 200 + (self.slot % 5) * 340
        y = -1000 + (self.slot // 5) * 160
        self.slot += 1
        return x, y

    def group(self, words):
        if self.slot % 5:
            self.slot += 5 - self.slot % 5
        self.text(160, -1000 + (self.slot // 5) * 160 - 75, words, size=0.3)

    def note(self, words, x, y):
        if words:
            self.text(x, y, words)

    def next_name(self):
        self.count += 1
        return "M%d" % self.count

    def fet(self, kind, name, d, g, s, b, W, L, nf=1, note="", model=None):
        x, y = self.pos()
        model = model or "%s_01v8" % kind
        self.fet_symbol(model, x, y, name, "%g" % W, "%g" % L, nf)
        top, bottom = (d, s) if kind == "nfet" else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y, b, True)
        self.note(note, x + 60, y + 40)

    def nfet(self, *args, **kwargs):
        self.fet("nfet", *args, **kwargs)

    def pfet(self, *args, **kwargs):
        self.fet("pfet", *args, **kwargs)

    def res(self, name, p, m, b, W, L, note=""):
        x, y = self.pos()
        self.res_symbol(x, y, name, W, L)
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)
        self.label(x - 20, y, b, False)
        self.note(note, x + 30, y + 40)

    def mim(self, name, c0, c1, W, L, note=""):
        x, y = self.pos()
        self.mim_symbol(x, y, name, W, L)
        self.label(x, y - 30, c0, False)
        self.label(x, y + 30, c1, False)
        self.note(note, x + 30, y + 40)

    def wire(self, name, net, value):
        x, y = self.pos()
        self.wire_symbol(x, y, name, value)
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, "vss", False)
        self.note("wire load", x + 30, y + 40)


def bias_cgm():
    s = Sheet()
    s.pin_list([("iopin", "vdd"), ("iopin", "vss"), ("opin", "vbn"), ("opin", "vbp")])

    s.group("beta-multiplier core")
    s.nfet("M1", "ncore", "ncore", "vss", "vss", 4, 1, note="20 uA unit, same as the vbn unit")
    s.nfet("M2", "pcore", "ncore", "rsrc", "vss", 16, 1, nf=4, note="four units, sets gm = 1/R")
    s.res("R1", "rsrc", "vss", "vss", 1, BIAS_R, note="sets the 20 uA reference")
    s.pfet("M3", "ncore", "pcore", "vdd", "vdd", 10, 1, note="20 uA unit")
    s.pfet("M4", "pcore", "pcore", "vdd", "vdd", 10, 1, note="20 uA unit, diode")

    s.group("start-up")
    s.pfet("M5", "start", "vss", "vdd", "vdd", 0.42, 10, note="weak pull-up, about 1 uA")
    s.nfet("M6", "start", "ncore", "vss", "vss", 2, 1, note="pulls start low once the core runs")
    s.nfet("M7", "pcore", "start", "ncore", "vss", 1, 1, note="kicks the core out of zero current")

    s.group("vbn output")
    s.pfet("M8", "vbn", "pcore", "vdd", "vdd", 20, 1, nf=2, note="40 uA, drain at vgs like M3")
    s.nfet("M9", "vbn", "vbn", "vss", "vss", 4, 1, note="vbn unit, nf=1 as defined for the mirrors")
    s.nfet("M10", "vbn", "vbn", "vss", "vss", 4, 1, note="second vbn unit")

    s.group("vbp output")
    s.nfet("M11", "vbp", "ncore", "vss", "vss", 4, 1, note="20 uA, nf=1 like M1")
    s.nfet("M12", "vbp", "ncore", "vss", "vss", 4, 1, note="20 uA")
    s.pfet("M13", "vbp", "vbp", "vdd", "vdd", 10, 1, note="vbp unit")
    s.pfet("M14", "vbp", "vbp", "vdd", "vdd", 10, 1, note="second vbp unit")

    s.group("wire loads")
    s.wire("Cw1", "vbn", "20f")
    s.wire("Cw2", "vbp", "20f")
    return s


def loop_filter():
    s = Sheet()
    s.pin_list([("iopin", "vss"), ("iopin", "vcp"), ("iopin", "vc1"), ("iopin", "vctrl")])

    s.group("R1 and C1")
    s.res("R1", "vcp", "vc1", "vss", 1.41, 20.5, note="5.0 kohm")
    for quarter in "abcd":
        s.mim("C1" + quarter, "vc1", "vss", 93.4, 93.4, note="17.5 pF, one quarter of C1")

    s.group("C2 and R3")
    s.mim("C2", "vcp", "vss", 29.4, 29.4, note="C2 = C1/40")
    s.res("R3", "vcp", "vctrl", "vss", 1.41, 5.3, note="R3 1.5 kohm, varactors are C3")

    s.group("wire loads")
    s.wire("Cw1", "vcp", "20f")
    s.wire("Cw2", "vc1", "10f")
    s.wire("Cw3", "vctrl", "20f")
    return s


def park():
    s = Sheet()
    s.pin_list([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "park"), ("iopin", "vctrl"), ("iopin", "vc1")])

    s.group("complement")
    s.pfet("M1", "parkb", "park", "vdd", "vdd", 1, 0.15, note="inverter")
    s.nfet("M2", "parkb", "park", "vss", "vss", 0.5, 0.15, note="inverter")

    s.group("divider, both legs switched")
    s.pfet("M3", "top", "parkb", "vdd", "vdd", 80, 0.15, nf=8, note="about 20 ohm, cuts the leg when not parked")
    s.res("R1", "top", "mid", "vss", 1.41, 6.3, note="1.73 kohm")
    s.res("R2", "mid", "bottom", "vss", 1.41, 6.3, note="1.73 kohm")
    s.nfet("M4", "bottom", "park", "vss", "vss", 16, 0.15, nf=4, note="matches the M3 drop")

    s.group("output switches")
    s.nfet("M5", "vctrl", "park", "mid", "vss", 4, 0.15, note="transmission gate to vctrl")
    s.pfet("M6", "vctrl", "parkb", "mid", "vdd", 8, 0.15, note="transmission gate to vctrl")
    s.nfet("M7", "vc1", "park", "mid", "vss", 4, 0.15, note="transmission gate to the C1 node")
    s.pfet("M8", "vc1", "parkb", "mid", "vdd", 8, 0.15, note="transmission gate to the C1 node")

    s.group("wire loads")
    s.wire("Cw1", "park", "5f")
    s.wire("Cw2", "vctrl", "10f")
    s.wire("Cw3", "vc1", "10f")
    return s


def mirror_fingers(units):
    return dict(nf=units) if units > 1 else {}


def ota(s, tag, inp, inn, out, ratio, tails, title, lm, kw=1.0):
    k = kw * lm / 0.5
    fold = mirror_fingers(ratio * tails)

    # two complementary halves, so the inputs cover 0.4 V to vdd - 0.4 V
    t, a, b, c = "t%sn" % tag, "a%sn" % tag, "b%sn" % tag, "c%sn" % tag
    s.group("%s, nmos half" % title)
    s.nfet(s.next_name(), t, "gn", "vss", "vss", 4 * tails, 1, nf=tails, note="%d uA tail" % (20 * tails))
    s.nfet(s.next_name(), a, inn, t, "vss", 4, 0.5, note="input pair, low vt for range", model="nfet_01v8_lvt")
    s.nfet(s.next_name(), b, inp, t, "vss", 4, 0.5, note="input pair, low vt for range", model="nfet_01v8_lvt")
    s.pfet(s.next_name(), a, a, "vdd", "vdd", k * 2 * tails, lm, note="diode, low vt for headroom",
           model="pfet_01v8_lvt")
    s.pfet(s.next_name(), b, b, "vdd", "vdd", k * 2 * tails, lm, note="diode, low vt for headroom",
           model="pfet_01v8_lvt")
    s.pfet(s.next_name(), c, a, "vdd", "vdd", k * 2 * tails * ratio, lm, **fold,
           note="%d:1 from the diode" % ratio, model="pfet_01v8_lvt")
    s.nfet(s.next_name(), c, c, "vss", "vss", k * tails * ratio, lm, **fold, note="turnaround diode")
    s.nfet(s.next_name(), out, c, "vss", "vss", k * tails * ratio, lm, **fold, note="sinks from the output")
    s.pfet(s.next_name(), out, b, "vdd", "vdd", k * 2 * tails * ratio, lm, **fold,
           note="sources into the output", model="pfet_01v8_lvt")

    t, a, b, c = "t%sp" % tag, "a%sp" % tag, "b%sp" % tag, "c%sp" % tag
    s.group("%s, pmos half" % title)
    s.pfet(s.next_name(), t, "gpt", "vdd", "vdd", 10 * tails, 1, nf=tails, note="%d uA tail" % (20 * tails))
    s.pfet(s.next_name(), a, inn, t, "vdd", 10, 0.5, note="input pair, low vt for range", model="pfet_01v8_lvt")
    s.pfet(s.next_name(), b, inp, t, "vdd", 10, 0.5, note="input pair, low vt for range", model="pfet_01v8_lvt")
    s.nfet(s.next_name(), a, a, "vss", "vss", k * tails, lm, note="diode, low vt for headroom")
    s.nfet(s.next_name(), b, b, "vss", "vss", k * tails, lm, note="diode, low vt for headroom")
    s.nfet(s.next_name(), c, a, "vss", "vss", k * tails * ratio, lm, **fold, note="%d:1 from the diode" % ratio)
    s.pfet(s.next_name(), c, c, "vdd", "vdd", k * 2 * tails * ratio, lm, **fold, note="turnaround diode",
           model="pfet_01v8_lvt")
    s.pfet(s.next_name(), out, c, "vdd", "vdd", k * 2 * tails * ratio, lm, **fold, note="sources into the output",
           model="pfet_01v8_lvt")
    s.nfet(s.next_name(), out, b, "vss", "vss", k * tails * ratio, lm, **fold, note="sinks from the output")


def pump():
    nm, nr = P["nmain"], P["nrep"]
    s = Sheet()
    s.pin_list([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"),
                ("ipin", "dnb"), ("ipin", "en"), ("ipin", "vbn"), ("ipin", "vbp"), ("opin", "out")])

    s.group("enable")
    s.pfet(s.next_name(), "enb", "en", "vdd", "vdd", 1, 0.15, note="inverter")
    s.nfet(s.next_name(), "enb", "en", "vss", "vss", 0.5, 0.15, note="inverter")
    s.nfet(s.next_name(), "vbn", "en", "gn", "vss", 1, 0.15, note="passes vbn, gate load only")
    s.nfet(s.next_name(), "gn", "enb", "vss", "vss", 1, 0.15, note="holds the sink and tails off when disabled")
    s.nfet(s.next_name(), "vbp", "en", "gpt", "vss", 1, 0.15, note="nfet pass, vbp is too low for a pfet")
    s.pfet(s.next_name(), "gpt", "en", "vdd", "vdd", 1, 0.15, note="holds the pfet tails off when disabled")
    s.pfet(s.next_name(), "gp", "en", "vdd", "vdd", 2, 0.15, note="holds the up source off when disabled")

    s.group("up source and steering")
    s.pfet(s.next_name(), "pd", "gp", "vdd", "vdd", 10 * nm, 1, nf=nm, note="%d units, gate from the replica loop" % nm)
    s.pfet(s.next_name(), "out", "upb", "pd", "vdd", P["swp"] * nm, 0.15, nf=nm, note="to out while up")
    s.pfet(s.next_name(), "dump", "up", "pd", "vdd", P["swp"] * nm, 0.15, nf=nm, note="to dump otherwise")

    s.group("down sink and steering")
    s.nfet(s.next_name(), "nd", "gn", "vss", "vss", 4 * nm, 1, nf=nm, note="%d fingers of the vbn unit" % nm)
    s.nfet(s.next_name(), "out", "dn", "nd", "vss", P["swn"] * nm, 0.15, nf=nm, note="from out while dn")
    s.nfet(s.next_name(), "dump", "dnb", "nd", "vss", P["swn"] * nm, 0.15, nf=nm, note="from dump otherwise")

    s.group("replica, %d/%d scale" % (nr, nm))
    s.pfet(s.next_name(), "rp", "gp", "vdd", "vdd", 10 * nr, 1, nf=nr, note="scaled up source")
    s.pfet(s.next_name(), "rep", "vss", "rp", "vdd", P["swp"] * nr, 0.15, nf=nr, note="scaled switch, held on")
    s.nfet(s.next_name(), "rep", "vdd", "rn", "vss", P["swn"] * nr, 0.15, nf=nr, note="scaled switch, held on")
    s.nfet(s.next_name(), "rn", "gn", "vss", "vss", 4 * nr, 1, nf=nr, note="scaled down sink")
    s.res("R1", "rep", "dump", "vss", 1, P["rrep"], note="lowers the replica gain for loop stability")
    s.mim("C1", "vdd", "gp", P["cgp"], P["cgp"], note="dominant pole of the replica loop")

    ota(s, "1", "out", "dump", "dump", P["b1"], 2, "dump buffer", P["lm1"], P["kw1"])
    s.mim("C2", "dump", "vss", P["cdump"], P["cdump"], note="holds dump during long single pulses")
    ota(s, "2", "rep", "dump", "gp", P["b2"], 1, "replica amplifier", P["lm2"])

    s.group("wire loads")
    s.wire("Cw1", "out", "20f")
    for i, net in enumerate(["up", "upb", "dn", "dnb"]):
        s.wire("Cw%d" % (i + 2), net, "5f")
    s.wire("Cw6", "en", "10f")
    s.wire("Cw7", "vbn", "10f")
    s.wire("Cw8", "vbp", "10f")
    return s


CELLS = {"bias_cgm": bias_cgm, "pump": pump, "filter": loop_filter, "park": park}
