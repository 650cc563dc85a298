from sheet import Sheet

P = dict(wn1=8, np1=4, wp1=32, pp1=16, l1=0.15, cw=12, cl=12, rfl=20,
         wn3=12, wp3=40, n3=6, p3=20, l3=0.15)

PORTS = [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "vbn")]


def fet(kind, name, W, L, nf, d, g, s, note=""):
    return dict(kind=kind, name=name, W=W, L=L, nf=nf, d=d, g=g, s=s,
                b="vss" if kind == "nfet" else "vdd", note=note)


def devices():
    return [
        fet("nfet", "M1", P["wn1"], P["l1"], P["np1"], "xn", "gp", "vss",
            "input inverter, p:n 4:1 puts the trip near vdd/2, L=0.15 for speed, area for matching"),
        fet("pfet", "M2", P["wp1"], P["l1"], P["pp1"], "xn", "gp", "vdd",
            "2 um fingers, drives the output driver directly"),
        fet("nfet", "M3", P["wn1"], P["l1"], P["np1"], "xp", "gn", "vss",
            "copy of the input inverter on inn, keeps the tank load equal"),
        fet("pfet", "M4", P["wp1"], P["l1"], P["pp1"], "xp", "gn", "vdd", "same as M2"),
        dict(kind="mim", name="C1", W=P["cw"], L=P["cl"], p="inp", m="gp",
             note="ac coupling, 288 fF against about 45 fF of gate, tank common mode blocked"),
        dict(kind="mim", name="C2", W=P["cw"], L=P["cl"], p="inn", m="gn", note="same as C1"),
        dict(kind="res", name="R1", W=0.35, L=P["rfl"], p="xn", m="gp", b="vss",
             note="18.6k self-bias, holds gp at the average of xn"),
        dict(kind="res", name="R2", W=0.35, L=P["rfl"], p="xp", m="gn", b="vss", note="same as R1"),
        fet("nfet", "M13", P["wn3"], P["l3"], P["n3"], "out", "xn", "vss",
            "output driver, 120 fF in 40 ps, p:n sized for equal edges"),
        fet("pfet", "M14", P["wp3"], P["l3"], P["p3"], "out", "xn", "vdd", "2 um fingers, sets the rising edge"),
        fet("nfet", "M15", P["wn3"], P["l3"], P["n3"], "vss", "xp", "vss",
            "dummy gate on xp, same as the driver on xn"),
        fet("pfet", "M16", P["wp3"], P["l3"], P["p3"], "vdd", "xp", "vdd", "dummy gate, no switching power"),
        fet("nfet", "M17", 1, 1, 1, "vss", "vbn", "vss", "vbn unused, ends on this gate"),
        dict(kind="wire", name="Cw1", value="8f", p="inp", note="lead and mim bottom plate"),
        dict(kind="wire", name="Cw2", value="8f", p="inn", note="lead and mim bottom plate"),
        dict(kind="wire", name="Cw3", value="10f", p="out", note="driver drains to the port"),
        dict(kind="wire", name="Cw4", value="5f", p="vbn"),
    ]


def clkbuf():
    s = Sheet()
    for i, (kind, net) in enumerate(PORTS):
        s.port(kind, 40, -600 + 20 * i, net)

    for i, d in enumerate(devices()):
        x = 300 + 300 * (i % 5)
        y = -500 + 260 * (i // 5)
        kind = d["kind"]
        if kind in ("nfet", "pfet"):
            s.fet_symbol(f"{kind}_01v8", x, y, d["name"], d["W"], d["L"], d["nf"])
            top, bottom = (d["d"], d["s"]) if kind == "nfet" else (d["s"], d["d"])
            s.label(x + 20, y - 30, top, True)
            s.label(x - 20, y, d["g"], False)
            s.label(x + 20, y + 30, bottom, True)
            s.label(x + 20, y, d["b"], True)
        elif kind == "res":
            s.res_symbol(x, y, d["name"], d["W"], d["L"])
            s.label(x, y - 30, d["p"], False)
            s.label(x, y + 30, d["m"], False)
            s.label(x - 20, y, d["b"], False)
        elif kind == "mim":
            s.mim_symbol(x, y, d["name"], d["W"], d["L"])
            s.label(x, y - 30, d["p"], False)
            s.label(x, y + 30, d["m"], False)
        else:
            s.wire_symbol(x, y, d["name"], d["value"])
            s.label(x, y - 30, d["p"], False)
            s.label(x, y + 30, "vss", False)
        if d.get("note"):
            s.text(x + 40, y + 45, d["note"])
    return s


CELLS = {"clkbuf": clkbuf}
