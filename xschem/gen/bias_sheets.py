#!/usr/bin/env python3
"""Writes xschem/cgm_ref.sch and xschem/lna_replica.sch: python3 xschem/gen/bias_sheets.py xschem"""
import sys

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CAPA = "capa.sym"

PINS = {
    NMOS: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PMOS: {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    RPPD: {"P": (0, -30), "M": (0, 30)},
    CMIM: {"c0": (0, -30), "c1": (0, 30)},
    CAPA: {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nlab = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append("T {%s} %g %g 0 0 %g %g {}" % (s, x, y, size, size))

    def label(self, net, x, y, right):
        self.nlab += 1
        flip = 1 if right else 0
        self.lines.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x, y, flip, self.nlab, net))

    def port(self, kind, net, x, y):
        self.nlab += 1
        self.lines.append("C {%s} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, self.nlab, net))

    def device(self, sym, x, y, props, nets, note=None):
        body = "\n".join("%s=%s" % kv for kv in props)
        self.lines.append("C {%s} %g %g 0 0 {%s}" % (sym, x, y, body))
        for pin, net in nets.items():
            dx, dy = PINS[sym][pin]
            self.label(net, x + dx, y + dy, dx > 0 or (dx == 0 and False))
        if note:
            self.text(note, x - 60, y + 45, 0.16)

    def nmos(self, name, x, y, w, l, ng, d, g, s, note, b="VSS"):
        self.device(NMOS, x, y, [("name", name), ("l", l), ("w", w), ("ng", ng), ("m", 1),
                                 ("model", "sg13_lv_nmos"), ("spiceprefix", "X")],
                    {"D": d, "G": g, "S": s, "B": b}, note)

    def pmos(self, name, x, y, w, l, ng, d, g, s, b, note):
        self.device(PMOS, x, y, [("name", name), ("l", l), ("w", w), ("ng", ng), ("m", 1),
                                 ("model", "sg13_lv_pmos"), ("spiceprefix", "X")],
                    {"D": d, "G": g, "S": s, "B": b}, note)

    def rppd(self, name, x, y, w, l, p, m, note):
        self.device(RPPD, x, y, [("name", name), ("w", w), ("l", l), ("model", "rppd"), ("body", "VSS"),
                                 ("spiceprefix", "X"), ("b", 0), ("m", 1)], {"P": p, "M": m}, note)

    def cmim(self, name, x, y, w, l, p, m, note):
        self.device(CMIM, x, y, [("name", name), ("model", "cap_cmim"), ("w", w), ("l", l), ("m", 1),
                                 ("spiceprefix", "X")], {"c0": p, "c1": m}, note)

    def wire(self, name, x, y, value, net):
        self.device(CAPA, x, y, [("name", name), ("m", 1), ("value", value), ("lvs_ignore", "open")],
                    {"p": net, "m": "VSS"}, "wire estimate")

    def write(self, path):
        self.text("Written by xschem/gen/bias_sheets.py. Edit the script, not this sheet.", -200, -400, 0.3)
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


def cgm_ref(p):
    s = Sheet()
    for i, (kind, net) in enumerate([("opin.sym", "IREF"), ("opin.sym", "VCAS"), ("iopin.sym", "VDD"), ("iopin.sym", "VSS")]):
        s.port(kind, net, -200, -700 + 30 * i)

    # supply filter
    s.text("Supply filter", 0, -760, 0.3)
    s.rppd("RF", 40, -680, "8u", "2u", "VDD", "vddf", "about 75 ohm, 55 mV drop at 0.75 mA")
    for i in range(3):
        s.cmim("CF%d" % (i + 1), 200 + 160 * i, -680, "60u", "60u", "vddf", "VSS", "5.4 pF each, 65 MHz corner")

    # pmos mirror
    s.text("PMOS mirror, cascoded legs", 0, -560, 0.3)
    x = 40
    for name, d, dc in [("A", "pa", "ngate"), ("B", "pb", "pgate")]:
        s.pmos("MP" + name, x, -480, p["pw"], p["pl"], p["png"], d, "pgate", "vddf", "vddf",
               "mirror unit, wide for headroom at 1.08 V")
        s.pmos("MPC" + name, x, -340, p["cw"], p["cl"], p["cng"], dc, "pcas", d, "vddf",
               "cascode holds both mirror Vsd equal")
        x += 200
    for i in range(2):
        s.pmos("MPO%d" % (i + 1), x, -480, p["pw"], p["pl"], p["png"], "po", "pgate", "vddf", "vddf",
               "output leg %d of 2: IREF = 2 x I" % (i + 1))
        s.pmos("MPCO%d" % (i + 1), x, -340, p["cw"], p["cl"], p["cng"], "IREF", "pcas", "po", "vddf",
               "output cascode %d of 2" % (i + 1))
        x += 200
    s.pmos("MPN", x, -480, "16u", p["pl"], 4, "ncas", "pgate", "vddf", "vddf",
           "ncas feed, I/4, no cascode needed")
    x += 200
    s.pmos("MPV", x, -480, "8u", p["pl"], 2, "vin", "pgate", "vddf", "vddf", "clamp input feed, I/8")
    x += 200
    s.rppd("RPT", x, -500, "1u", p["rpt"], "vddf", "pt", "about 8 kohm: mirror Vsd near 0.2 V")
    s.pmos("MPD", x, -380, "8u", p["cl"], 2, "pcas", "pcas", "pt", "vddf", "cascode bias diode")
    s.rppd("RPS", x, -260, "0.5u", p["rps"], "pcas", "VSS", "about 21 kohm: 20 uA, present at zero state")

    # core
    s.text("Constant-gm core, K = 16", 0, -200, 0.3)
    s.nmos("MCA", 40, -120, p["nw"], p["nl"], p["nng"], "ngate", "ncas", "sa", "core cascode, long for gain")
    s.nmos("M_unit", 40, 40, p["uw"], "0.13u", p["ung"], "sa", "ngate", "VSS", "unit: 4 M1 fingers, area for matching")
    s.nmos("MCB", 240, -120, p["nw"], p["nl"], p["nng"], "pgate", "ncas", "sb", "core cascode, long for gain")
    s.nmos("MK", 240, 40, p["kw"], "0.13u", p["kng"], "sb", "ngate", "nr", "K = 16: 150 mV across R")
    s.rppd("R", 260, 160, p["rw"], p["rl"], "nr", "VSS", "R sets gm1, M1 near 5 mA")
    s.nmos("MCD", 440, -120, "8u", p["nl"], 4, "ncas", "ncas", "sc", "ncas diode, core cascode density")
    s.rppd("RC", 460, 0, "1u", p["rcl"], "sc", "VSS", "about 5.5 kohm: core Vds near 0.23 V")

    # start-up
    s.text("Start-up", 640, -200, 0.3)
    s.pmos("MPU", 660, -120, "0.3u", "10u", 1, "sg", "VSS", "vddf", "vddf", "weak pull-up, a few uA")
    s.nmos("MSENSE", 660, 40, "2u", "0.13u", 1, "sg", "ngate", "VSS", "trip near 0.3 V, below ngate at ff 85 C")
    s.nmos("M_start", 860, 40, "2u", "0.13u", 1, "pgate", "sg", "VSS", "injection, off once ngate runs")

    # vcas clamp
    s.text("VCAS clamp, flipped follower", 1060, -200, 0.3)
    s.nmos("MVD", 1080, 40, "2u", "0.13u", 1, "vin", "vin", "VSS", "input level, Vgs of one M1 finger")
    s.pmos("MFI", 1280, -120, "24u", "0.5u", 6, "fa", "vin", "VCAS", "VCAS", "adds a PMOS Vsg: VCAS near 1.03 V")
    s.nmos("MSC", 1280, 40, "4u", p["nl"], 2, "fa", "ncas", "fs", "sink cascode keeps fa high impedance")
    s.nmos("MSINK", 1280, 180, "2u", "0.13u", 1, "fs", "ngate", "VSS", "follower bias, 1 x I")
    s.pmos("MFP", 1480, -120, p["fpw"], "0.13u", p["fpng"], "VCAS", "fa", "vddf", "vddf",
           "pass device, mA peak, small for fa headroom at ff")
    for i in range(4):
        s.cmim("CV%d" % (i + 1), 1660 + 160 * i, -80, "60u", "60u", "VCAS", "VSS", "VCAS decap, 22 pF total")

    s.text("Wire estimates", 1060, 200, 0.3)
    for i, (net, val) in enumerate([("ngate", "5f"), ("pgate", "10f"), ("IREF", "3f"), ("VCAS", "5f")]):
        s.wire("CW%d" % (i + 1), 1700 + 120 * i, 260, val, net)
    return s


def lna_replica(p):
    s = Sheet()
    for i, (kind, net) in enumerate([("ipin.sym", "IREF"), ("opin.sym", "G"), ("ipin.sym", "VCAS"),
                                     ("iopin.sym", "VDD"), ("iopin.sym", "VSS")]):
        s.port(kind, net, -200, -300 + 30 * i)
    s.nmos("M2R", 40, -160, "16u", "0.13u", 8, "IREF", "VCAS", "xr", "1/16 of M2: 8 fingers of 2 um")
    s.nmos("MR", 40, 0, "16u", "0.13u", 8, "xr", "IREF", "VSS", "8 of M1's fingers: N = 16")
    s.rppd("RB", 300, -100, "0.5u", "19u", "IREF", "G", "RB about 10 kohm, isolates bias from RF")
    s.cmim("CG", 460, -100, "40u", "40u", "IREF", "VSS", "2.4 pF bias filter")
    s.text("VDD is unused", -200, -120, 0.2)
    for i, (net, val) in enumerate([("IREF", "5f"), ("G", "5f"), ("xr", "2f")]):
        s.wire("CW%d" % (i + 1), 620 + 120 * i, -100, val, net)
    return s


P = dict(pw="64u", pl="0.5u", png=16, cw="64u", cl="0.5u", cng=16, nw="32u", nl="1u", nng=16,
         uw="8u", ung=4, kw="128u", kng=64, rw="2u", rl="7u", rcl="27u", rpt="30u", rps="40u", fpw="8u", fpng=4)

if __name__ == "__main__":
    out = sys.argv[1]
    cgm_ref(P).write(out + "/cgm_ref.sch")
    lna_replica(P).write(out + "/lna_replica.sch")
