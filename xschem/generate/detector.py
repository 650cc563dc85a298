import sheet

S = dict(
    # refbuf
    rb1n=1.1, rb1p=2.6, rb2n=3.2, rb2p=8.0,
    # flip-flop
    pre=0.84, clr=1.5, nandp_hold=3.0, nandn=2.0,
    # aligned pair
    an=0.76, ap=1.8, tgn=0.64, tgp=1.5, fn=1.2, fp=3.1, kn=0.42, kp=0.55,
    # output inverters
    on=4.8, nfon=1, op=12, nfop=4,
    # reset
    norp=2.0, norn=0.84, dn=[1.2, 0.84], dp=[1.2, 3.0], dl=0.15, nstages=2,
)


class Sheet(sheet.Sheet):
    def __init__(self):
        super().__init__()
        self.wires = 0

    def mos(self, kind, name, x, y, d, g, s, b, w, l, note, nf=1):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.fet_symbol(model, x, y, name, w, l, nf)
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y, b, True)
        if note:
            self.text(x + 60, y - 10, note)

    def inverter(self, name, x, y, inp, out, wn, wp, l, note, note_n, nfn=1, nfp=1):
        self.mos("p", "MP" + name, x, y, out, inp, "vdd", "vdd", wp, l, note, nfp)
        self.mos("n", "MN" + name, x, y + 100, out, inp, "vss", "vss", wn, l, note_n, nfn)

    def wire(self, x, y, net, value, note):
        self.wires += 1
        self.wire_symbol(x, y, f"Cw{self.wires}", value)
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, "vss", False)
        self.text(x + 30, y - 10, note)


def refbuf():
    s = Sheet()
    for i, (kind, net) in enumerate([("ipin", "vdd"), ("ipin", "vss"), ("ipin", "in"), ("opin", "out")]):
        s.port(kind, 40, -600 + 20 * i, net)

    s.text(160, -520, "two inversions, so the rising reference edge stays the active edge")
    s.inverter("1", 200, -400, "in", "mid", S["rb1n"], S["rb1p"], 0.15,
               "small against the pad, the slow pad edge costs little crowbar",
               "p/n 2.3 puts the threshold near mid-supply")
    s.inverter("2", 800, -400, "mid", "out", S["rb2n"], S["rb2p"], 0.15,
               "60 ps edge into the pfd and 20f, near the fb edge",
               "p/n 2.5 for equal rise and fall")

    s.wire(200, -100, "in", "5f", "pad to buffer wire")
    s.wire(800, -100, "out", "10f", "buffer to pfd wire")
    return s


def flip_flop(s, side, clk, y0):
    hold, active = f"hold_{side}", f"{side}_n"
    s.text(100, y0 - 120, f"{side} flip-flop, d tied high")
    s.mos("p", f"MP{side}1", 200, y0, f"stack_{side}", "reset", "vdd", "vdd", S["pre"], 0.15,
          "blocks the precharge during reset")
    s.mos("p", f"MP{side}2", 200, y0 + 100, hold, clk, f"stack_{side}", "vdd", S["pre"], 0.15,
          "precharges hold while the clock is low")
    s.mos("n", f"MN{side}1", 200, y0 + 200, hold, "reset", "vss", "vss", S["clr"], 0.15,
          "clears hold fast, part of the reset loop")
    s.mos("p", f"MP{side}4", 800, y0, active, hold, "vdd", "vdd", S["nandp_hold"], 0.15,
          "only pull-up of the output, wide for a short reset")
    s.text(860, y0 + 20, "no clocked pull-up here, the output holds while the clock is low")
    s.mos("n", f"MN{side}2", 800, y0 + 200, active, hold, f"tail_{side}", "vss", S["nandn"], 0.15,
          "evaluates on the clock edge")
    s.mos("n", f"MN{side}3", 800, y0 + 300, f"tail_{side}", clk, "vss", "vss", S["nandn"], 0.15,
          "clock at the bottom against charge sharing")


def aligned_pair(s, side, clk, y0):
    active, drive = f"{side}_n", f"drive_{side}"
    true, complement = f"pre_{side}", f"pre_{side}b"
    s.text(1400, y0 - 120, f"{side} and {side}b aligned, then buffered")
    s.inverter(f"{side}5", 1400, y0, active, f"drive_{side}b", S["an"], S["ap"], 0.15,
               "extra inversion of the complement path",
               "sized with the pass gate for skew under 4 ps")
    s.inverter(f"{side}6", 1400, y0 + 250, f"drive_{side}b", complement, S["fn"], S["fp"], 0.15,
               "drives an output inverter",
               "p/n 2.6 balances the skew of both edges")
    s.mos("n", f"MN{side}7", 2000, y0, drive, "vdd", active, "vss", S["tgn"], 0.15,
          "pass gate stands in for the extra inversion")
    s.mos("p", f"MP{side}7", 2000, y0 + 100, drive, "vss", active, "vdd", S["tgp"], 0.15,
          "always on, gates on the rails")
    s.inverter(f"{side}8", 2000, y0 + 250, drive, true, S["fn"], S["fp"], 0.15,
               "drives an output inverter",
               "same as the complement driver")
    s.inverter(f"{side}9", 2600, y0, true, complement, S["kn"], S["kp"], 0.15,
               "weak cross-coupled pair pulls the crossings together",
               "minimum size, so the drivers win")
    s.inverter(f"{side}10", 2600, y0 + 250, complement, true, S["kn"], S["kp"], 0.15,
               "other half of the pair", "minimum size")

    s.wire(3200, y0, side, "5f", "output to pump wire")
    s.wire(3200, y0 + 150, f"{side}b", "5f", "output to pump wire")
    s.wire(3200, y0 + 300, clk, "2f", "input fan-out wire")


def reset(s, y0):
    s.text(100, y0 - 120, "reset when both are active, through a delay")
    s.mos("p", "MPr1", 200, y0, "reset_stack_up", "up_n", "vdd", "vdd", S["norp"], 0.15,
          "nor of the active-low outputs, wide p for a fast reset edge")
    s.mos("p", "MPr2", 200, y0 + 100, "reset_raw", "dn_n", "reset_stack_up", "vdd", S["norp"], 0.15,
          "two stacks in opposite order give up and dn the same reset delay")
    s.mos("p", "MPr3", 200, y0 + 200, "reset_stack_dn", "dn_n", "vdd", "vdd", S["norp"], 0.15,
          "mirror stack")
    s.mos("p", "MPr4", 200, y0 + 300, "reset_raw", "up_n", "reset_stack_dn", "vdd", S["norp"], 0.15,
          "mirror stack")
    s.mos("n", "MNr1", 200, y0 + 400, "reset_raw", "up_n", "vss", "vss", S["norn"], 0.15,
          "ends the reset early enough for a 180 ps pulse")
    s.mos("n", "MNr2", 200, y0 + 500, "reset_raw", "dn_n", "vss", "vss", S["norn"], 0.15,
          "same as the up side")

    nets = ["reset_raw"] + [f"reset_delay{k}" for k in range(1, S["nstages"])] + ["reset"]
    notes = [("delay stage, strong n for the reset edge", "together with the nor sets the reset pulse"),
             ("drives the four reset gates, strong p for the reset edge", "releases the reset")]
    for k in range(S["nstages"]):
        s.inverter(f"d{k + 1}", 800 + 600 * k, y0, nets[k], nets[k + 1], S["dn"][k], S["dp"][k], S["dl"],
                   notes[k][0], notes[k][1])


def output_inverters(s, side, y0):
    s.text(3700, y0 - 120, "output inverters into the pump switch gates")
    s.inverter(f"{side}11", 3800, y0, f"pre_{side}b", side, S["on"], S["op"], 0.15,
               "30 to 40f of switch gate each, 55 ps edges", "p/n 2.5", S["nfon"], S["nfop"])
    s.inverter(f"{side}12", 3800, y0 + 250, f"pre_{side}", f"{side}b", S["on"], S["op"], 0.15,
               "same as the true output", "", S["nfon"], S["nfop"])


def pfd_tspc():
    s = Sheet()
    for i, (kind, net) in enumerate([("ipin", "vdd"), ("ipin", "vss"), ("ipin", "ref"), ("ipin", "fb"),
                                     ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb")]):
        s.port(kind, 40, -1500 + 20 * i, net)
    rows = [("up", "ref", -1200), ("dn", "fb", -400)]

    for side, clk, y0 in rows:
        flip_flop(s, side, clk, y0)
        aligned_pair(s, side, clk, y0)

    reset(s, 400)

    # appended after the reset so the device and label numbering of the core stays put
    for side, clk, y0 in rows:
        output_inverters(s, side, y0)
    return s


CELLS = {"refbuf": refbuf, "pfd_tspc": pfd_tspc}
