#!/usr/bin/env python3
import os
import sys

FET_AREAS = ('ad="expr(int((@nf + 1)/2) * @W / @nf * 0.29)" '
             'as="expr(int((@nf + 2)/2) * @W / @nf * 0.29)" '
             'pd="expr(2*int((@nf + 1)/2) * (@W / @nf + 0.29))" '
             'ps="expr(2*int((@nf + 2)/2) * (@W / @nf + 0.29))" '
             'nrd="expr(0.29 / @W )" nrs="expr(0.29 / @W )" sa=0 sb=0 sd=0')

PF, NF = "pfet_01v8_lvt", "nfet_01v8_lvt"
PS, NS = "pfet_01v8", "nfet_01v8"


def num(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self, title, ports):
        self.title = title
        self.ports = ports
        self.items = []
        self.col = 0
        self.row = 0
        self.label = 0

    # placement: devices run left to right, 200 units apart; a group starts a new row
    def group(self, text):
        self.row += 1
        self.col = 0
        self.items.append(("T", text, -900, self.row * 300 - 1060))

    def _place(self):
        x, y = -900 + self.col * 200, self.row * 300 - 1000
        self.col += 1
        return x, y

    def _pin(self, net, x, y):
        self.label += 1
        self.items.append(("L", net, x, y, "l%d" % self.label))

    def fet(self, name, model, d, g, s, b, w, length, nf=1):
        x, y = self._place()
        attrs = "name=%s L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X" % (
            name, num(length), num(w), nf, FET_AREAS, model)
        self.items.append(("C", "sky130_fd_pr/%s.sym" % model, x, y, attrs))
        # the PMOS symbol has its source on top
        top, bottom = (s, d) if model.startswith("pfet") else (d, s)
        self._pin(top, x + 20, y - 30)
        self._pin(g, x - 20, y)
        self._pin(bottom, x + 20, y + 30)
        self._pin(b, x + 20, y)

    def cap(self, name, top, bottom, w, length):
        x, y = self._place()
        attrs = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (name, num(w), num(length))
        self.items.append(("C", "sky130_fd_pr/cap_mim_m3_1.sym", x, y, attrs))
        self._pin(top, x, y - 30)
        self._pin(bottom, x, y + 30)

    def res(self, name, a, b, length, body="vss"):
        x, y = self._place()
        attrs = "name=%s\nL=%s\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1" % (name, num(length))
        self.items.append(("C", "sky130_fd_pr/res_high_po_0p35.sym", x, y, attrs))
        self._pin(a, x, y - 30)
        self._pin(b, x, y + 30)
        self._pin(body, x - 20, y)

    def text(self):
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        out.append("T {%s} -900 -1400 0 0 0.3 0.3 {}" % self.title)
        out.append("T {Typed out by xschem/schematics.py} -900 -1480 0 0 0.2 0.2 {}")
        for k, p in enumerate(self.ports):
            out.append("C {iopin.sym} -1200 %d 0 0 {name=p%d lab=%s}" % (-1000 + 30 * k, k + 1, p))
        for it in self.items:
            if it[0] == "T":
                out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (it[1], it[2], it[3]))
            elif it[0] == "C":
                out.append("C {%s} %d %d 0 0 {%s}" % (it[1], it[2], it[3], it[4]))
            else:
                out.append("C {lab_pin.sym} %d %d 0 0 {name=%s lab=%s}" % (it[2], it[3], it[4], it[1]))
        return "\n".join(out) + "\n"


def ota():
    s = Sheet("aegna_ota: two-stage improved recycling folded cascode in weak inversion, feedforward compensation.\n"
              "Stage 1: six pfet_01v8_lvt inputs Ma (I/2), Mc (I/4), Mb; bottom mirror 1:k:m = Ma4:Mc4:Mb4 = 1:1:2,\n"
              "top mirror 1:P:n = Mc10:M10:M14 = 1:3:8, so Gm1 = (m + kP + (P+1)/2) gma1 = 7 gma1.\n"
              "Stage 2: common-source M11/M12 with the n-ratio copies M13/M14 of the top diodes as loads,\n"
              "so Gmf = (k + 1/2) n gma1 ~ (1 + CL/Cc) Gm1 puts the Miller zero near the second pole.",
              ["gp", "gn", "outp", "outn", "cmc", "vbp", "vbpc", "vbnc", "pd", "pd_b", "vdd", "vss"])

    s.group("TAILS AND COMMON-MODE ACTUATORS\n"
            "M0: 7 bias units (W/L 1/2, 12.5 nA each) for Ma and Mc, sized for noise. Mb's tail is M0f (one bias unit, fixed)\n"
            "plus M0b (two Mtg units, set by the common-mode loop through Mo and cmc). Mf1/Mf2: one Mtg unit into o1p/o1n,\n"
            "so a high output common mode always raises o1 even when the tails are starved (no latched state near vdd).")
    s.fet("M0", PF, "ts", "vbp", "vdd", "vdd", 7, 2, 7)
    s.fet("M0b", PF, "tsb", "tg", "vdd", "vdd", 2, 2, 2)
    s.fet("M0f", PF, "tsb", "vbp", "vdd", "vdd", 1, 2)
    s.fet("Mtg", PF, "tg", "tg", "vdd", "vdd", 1, 2)
    s.fet("Mo", NF, "tg", "cmc", "vss", "vss", 8, 0.5, 4)
    s.fet("Mf1", PF, "o1p", "tg", "vdd", "vdd", 1, 2)
    s.fet("Mf2", PF, "o1n", "tg", "vdd", "vdd", 1, 2)

    s.group("INPUTS\n"
            "One finger unit 5/1 for all six, so Ma and Mc share a density; common-centroid in layout, wells on ts and tsb.\n"
            "Ma 100/1 at I/2 (about 30 nA): wide for 1/f and for Vsg, which sets the tail's headroom at sf 0.9 V 0 C.")
    s.fet("Ma1", PF, "ea1", "gp", "ts", "ts", 100, 1, 20)
    s.fet("Ma2", PF, "ea2", "gn", "ts", "ts", 100, 1, 20)
    s.fet("Mc1", PF, "yp", "gp", "ts", "ts", 50, 1, 10)
    s.fet("Mc2", PF, "yn", "gn", "ts", "ts", 50, 1, 10)
    s.fet("Mb1", PF, "fn", "gp", "tsb", "tsb", 50, 1, 10)
    s.fet("Mb2", PF, "fp", "gn", "tsb", "tsb", 50, 1, 10)

    s.group("FOLDING MIRROR, DEGENERATED\n"
            "Unit 5/1 nfet_01v8_lvt over 3.5 MOhm of res_high_po (L 3500 um): gm R about 3, so the unit's thermal and 1/f\n"
            "noise reach the output divided by (1 + gm R)^2 and the resistor adds less than the unit saved. Mb4/Mb3: two units\n"
            "over R/2. Ma drains into ea, the mirror's own drain level, and Md with the small current of Mib holds the gate\n"
            "da where the mirror needs it (a flipped voltage follower): the inputs keep their Vds at the fast-pfet,\n"
            "slow-nfet corner, and Ma and Mc see the same drain voltage, so DIBL leaves the Ma:Mc split at 2:1.\n"
            "The mirror carries Ia + Ib; Mxb (2 Ib) and Mxc (Ib), the same unit as Mib, return the copies' extra current.\n"
            "Cx1/Cx2: 22x22 um (about 1 pF) from ea to da, top plate on ea. Above the follower's own loop bandwidth (Md at\n"
            "about 1 nA) they make Ma4/Ma3 a plain diode: without them ea looks inductive and rings near 100 kHz with its\n"
            "wiring, where the reset-mode loop crosses (design notes, item 38).")
    for side, da, ea, fo, yo, a in (("1", "da1", "ea1", "fp", "yn", "4"), ("2", "da2", "ea2", "fn", "yp", "3")):
        s.fet("Md" + side, NF, da, "vbnc", ea, "vss", 0.42, 1)
        s.fet("Mib" + side, PF, da, "vbp", "vdd", "vdd", 0.42, 8)
        s.fet("Ma" + a, NF, ea, da, "ra" + side, "vss", 5, 1)
        s.res("Ra" + a, "ra" + side, "vss", 3500)
        s.fet("Mb" + a, NF, fo, da, "rb" + side, "vss", 10, 1, 2)
        s.res("Rb" + a, "rb" + side, "vss", 1750)
        s.fet("Mc" + a, NF, yo, da, "rc" + side, "vss", 5, 1)
        s.res("Rc" + a, "rc" + side, "vss", 3500)
        s.fet("Mxb" + side, PF, fo, "vbp", "vdd", "vdd", 0.84, 8, 2)
        s.fet("Mxc" + side, PF, yo, "vbp", "vdd", "vdd", 0.42, 8)
        s.cap("Cx" + side, ea, da, 22, 22)

    s.group("CASCODES\n"
            "Mn7/Mn8: folding cascodes. Mc5/Mc6: cascodes of the top-diode branches. Mp10/Mp9: top cascodes.")
    s.fet("Mn7", NF, "o1p", "vbnc", "fp", "vss", 6, 0.5, 2)
    s.fet("Mn8", NF, "o1n", "vbnc", "fn", "vss", 6, 0.5, 2)
    s.fet("Mc5", NF, "xp", "vbnc", "yp", "vss", 2, 0.5, 2)
    s.fet("Mc6", NF, "xn", "vbnc", "yn", "vss", 2, 0.5, 2)
    s.fet("Mp10", PF, "o1p", "vbpc", "zp", "vdd", 3, 0.5)
    s.fet("Mp9", PF, "o1n", "vbpc", "zn", "vdd", 3, 0.5)

    s.group("TOP MIRROR\n"
            "Mc10/Mc9: top diodes, unit 2/2; M10/M9: P = 3 units; M14/M13: n = 8 units, the stage-2 load and the\n"
            "feedforward path. The unit's area trades its 1/f noise against fp4 = gm/((1+P+n) Cg), which the reset-mode\n"
            "loop needs well above 300 kHz.")
    for diode, dn, pnode, out, cop in (("Mc10", "xp", "zp", "outn", "M10"), ("Mc9", "xn", "zn", "outp", "M9")):
        s.fet(diode, PF, dn, dn, "vdd", "vdd", 2, 2)
        s.fet(cop, PF, pnode, dn, "vdd", "vdd", 6, 2, 3)
        s.fet("M14" if diode == "Mc10" else "M13", PF, out, dn, "vdd", "vdd", 16, 2, 8)

    s.group("STAGE 2 AND MILLER CAPACITORS\n"
            "M11/M12: 8/1 in 4 fingers. Cc1/Cc2: 33x33 um (about 2.2 pF), top plate on o1's side, bottom plate on the output;\n"
            "GBW = Gm1/Cc near 340 kHz at tt, with the zero-pole ratio near 0.87.\n"
            "Rz1/Rz2: 1050 um of res_high_po (about 1 MOhm) between o1 and Cc, a left-half-plane zero near 70 kHz. It\n"
            "leaves the recording loop (3 kHz) alone and gives the reset-mode loops, which cross near 120 kHz (differential)\n"
            "and 10 kHz (common mode) with the drawn core's wiring, their margin back (design notes, item 38).")
    s.fet("M11", NF, "outp", "o1p", "vss", "vss", 8, 1, 4)
    s.fet("M12", NF, "outn", "o1n", "vss", "vss", 8, 1, 4)
    s.res("Rz1", "o1p", "czp", 1050)
    s.res("Rz2", "o1n", "czn", 1050)
    s.cap("Cc1", "czp", "outp", 33, 33)
    s.cap("Cc2", "czn", "outn", 33, 33)

    s.group("POWER-DOWN\n"
            "Mz1..Mz4: outputs and o1 to vss. Mz5..Mz7: top diodes and Mtg to vdd (M9, M10, M13, M14, M0b, Mf off).")
    for k, node in enumerate(("outp", "outn", "o1p", "o1n")):
        s.fet("Mz%d" % (k + 1), NS, node, "pd", "vss", "vss", 0.42, 0.15)
    for k, node in enumerate(("xp", "xn", "tg")):
        s.fet("Mz%d" % (k + 5), PS, node, "pd_b", "vdd", "vdd", 0.42, 0.15)
    return s


def cmfb():
    s = Sheet("aegna_cmfb: continuous-time common-mode feedback in two paths.\n"
              "Fast path: Ca1/Ca2 average the outputs onto ocm and one PMOS pair compares ocm with vcm, so the pair sees\n"
              "the common mode alone and never the differential swing. Slow path: differential-difference pairs on the\n"
              "outputs integrate the DC common-mode error on Ch and trim the current the fast path hands to the OTA.",
              ["outp", "outn", "vcm", "cmc", "vbcm", "pd", "pd_b", "vdd", "vss"])

    s.group("AVERAGE\n"
            "Ca1/Ca2: 14x14 um, bottom plates on the outputs. Mr1..Mr4: two back-to-back pairs of diode-connected\n"
            "pfet_01v8_lvt 0.42/20, each well on its own source, tie ocm to vcm: no DC current flows there, so their\n"
            "value sets only where the fast pair stops seeing the common mode (tens of Hz at 70 C, where the slow path\n"
            "has long taken over), never the output level. No switch touches ocm.")
    s.cap("Ca1", "ocm", "outp", 14, 14)
    s.cap("Ca2", "ocm", "outn", 14, 14)
    for k, (a, b) in enumerate((("ocm", "mq1"), ("mq1", "vcm"))):
        s.fet("Mr%d" % (2 * k + 1), PF, "mr%d" % (k + 1), "mr%d" % (k + 1), a, a, 0.42, 20)
        s.fet("Mr%d" % (2 * k + 2), PF, "mr%d" % (k + 1), "mr%d" % (k + 1), b, b, 0.42, 20)

    s.group("FAST PAIR\n"
            "Mt: tail, two units of the vbcm diode (about 5 nA). MA1 (ocm) and MA2 (vcm): 4/1, well on the tail.\n"
            "Ns, Nr: sense and reference diodes (2/0.5 units, short for a low capacitance on cmc: the cmc pole sits\n"
            "near 200 kHz). Mfx (four units) adds a fixed current to Nr that the slow path takes back through Nq. With the\n"
            "slow path at its limit (output common mode high, Nq off), Nr and the actuators carry about five times their\n"
            "nominal current. With one unit (2 times), a mismatch sample at tt held the outputs at 0.75 V with h at vss.\n"
            "While the start-up one-shot runs, Mfs opens Mfx and Nqw opens Nq, so cmc carries MA2 alone, the nominal.")
    s.fet("Mt", PF, "ta", "vbcm", "vdd", "vdd", 2, 4, 2)
    s.fet("MA1", PF, "s", "ocm", "ta", "ta", 4, 1)
    s.fet("MA2", PF, "cmc", "vcm", "ta", "ta", 4, 1)
    s.fet("Ns", NF, "s", "s", "vss", "vss", 4, 0.5, 2)
    s.fet("Nr", NF, "cmc", "cmc", "vss", "vss", 4, 0.5, 2)
    s.fet("Mfx", PF, "fxs", "vbcm", "vdd", "vdd", 4, 4, 4)
    s.fet("Mfs", PF, "cmc", "wb", "fxs", "vdd", 1, 0.5)

    s.group("SLOW PATH\n"
            "Differential-difference pairs MA3/MA4 (outp against vcm) and MA5/MA6 (outn against vcm), tails Mts1/Mts2\n"
            "(about 0.25 nA each), and the mirror Nh1/Nh2 integrate the outputs' DC common-mode error on Ch (3.3 pF).\n"
            "h drives Nq, which takes part of the reference branch from Nr; Nql, on the gate of Nhr, caps what Nq can take.\n"
            "The pairs see the outputs themselves, so the loop's DC never runs through ocm. Under a full-scale tone they\n"
            "saturate symmetrically and the integrator still drives their cycle average, so the DC common mode, to vcm;\n"
            "Nh1/Nh2 are sized so that hd sits at h, or DIBL in the saturated pairs would move the common mode.\n"
            "While the start-up one-shot runs (wb high), Mhs charges h to hr, the gate of Nhr and Nhl (twins of Nq and Nql)\n"
            "fed by Mhr (a twin of Mfx), so that Nq takes exactly Mfx once the one-shot ends and the integrator only trims\n"
            "from there. Ch's charge comes through hr, so Nq stays open until then. Nql (four Nhr units) lets Nq take all of\n"
            "Mfx and MA2, so cmc can fall to zero. Ch grew with Nq's nominal current (four times), so the slow path's unity\n"
            "gain stays a decade under the fast loop's crossover: at 0.8 pF the reset-mode common-mode margin fell to\n"
            "14 deg at ff_hot. At 6.5 pF the start-up one-shot ended with h 0.1 V short, and the outputs stuck at vss.")
    for k, (out, tail) in enumerate((("outp", "tb1"), ("outn", "tb2"))):
        s.fet("Mts%d" % (k + 1), PF, tail, "vbcm", "vdd", "vdd", 0.42, 20)
        s.fet("MA%d" % (3 + 2 * k), PF, "h", out, tail, tail, 2, 4)
        s.fet("MA%d" % (4 + 2 * k), PF, "hd", "vcm", tail, tail, 2, 4)
    s.fet("Nh1", NF, "hd", "hd", "vss", "vss", 1.2, 6)
    s.fet("Nh2", NF, "h", "hd", "vss", "vss", 1.2, 6)
    s.cap("Ch", "h", "vss", 40, 40)
    s.fet("Nqw", NF, "cmc", "wbb", "nqd", "vss", 1, 0.5)
    s.fet("Nq", NF, "nqd", "h", "nqs", "vss", 4, 0.5)
    s.fet("Nql", NF, "nqs", "hr", "vss", "vss", 16, 0.5, 4)
    s.fet("Mhr", PF, "hr", "vbcm", "vdd", "vdd", 4, 4, 4)
    s.fet("Nhr", NF, "hr", "hr", "nhs", "vss", 4, 0.5)
    s.fet("Nhl", NF, "nhs", "hr", "vss", "vss", 16, 0.5, 4)
    s.fet("Mhs", NF, "h", "wb", "hr", "vss", 1, 0.5)

    s.group("START-UP AID\n"
            "Mx3 copies half the reference branch into Mpr; Mu = 9 Mpr units against Mx1 (half the sense branch):\n"
            "u falls only when the sense branch carries over 9 times the reference, as with the outputs and ocm near vss.\n"
            "Mup1/Mup2 then pull the outputs up, through Mwl (a vbcm current source, about 12 nA) and Mw, which conducts\n"
            "only while w is low: Mwc charges Cw for 0.15 to 0.25 ms after power-down ends, and once w passes the\n"
            "inverter Mwi1/Mwi2, Mwk latches it to vdd. The aid is a one-shot: it holds no DC state and cannot fight\n"
            "the loop later. Mwj1/Mwj2 invert wb into wbb for Nqw, so that Nq and Mfx come back on the same edge: with\n"
            "Nqw on the slow w, Nq took Mfx's share for 70 us before Mfs closed, cmc fell to zero and the outputs ran\n"
            "to vdd (12 mV of start-up error at ss_cold on the drawn core).")
    s.fet("Mx3", NF, "pr", "cmc", "vss", "vss", 2, 0.5)
    s.fet("Mpr", PF, "pr", "pr", "vdd", "vdd", 1, 4)
    s.fet("Mu", PF, "u", "pr", "vdd", "vdd", 9, 4, 9)
    s.fet("Mx1", NF, "u", "s", "vss", "vss", 2, 0.5)
    s.fet("Mwc", PF, "w", "vbcm", "vdd", "vdd", 1, 10)
    s.cap("Cw", "w", "vss", 10, 10)
    s.fet("Mwl", PF, "vwl", "vbcm", "vdd", "vdd", 4, 4, 4)
    s.fet("Mw", PF, "vw", "w", "vwl", "vdd", 2, 1)
    s.fet("Mwi1", PF, "wb", "w", "vdd", "vdd", 0.42, 4)
    s.fet("Mwi2", NS, "wb", "w", "vss", "vss", 0.42, 4)
    s.fet("Mwk", PF, "w", "wb", "vdd", "vdd", 0.42, 1)
    s.fet("Mwj1", PS, "wbb", "wb", "vdd", "vdd", 0.42, 1)
    s.fet("Mwj2", NS, "wbb", "wb", "vss", "vss", 0.42, 1)
    s.fet("Mup1", PF, "outp", "u", "vw", "vdd", 1, 1)
    s.fet("Mup2", PF, "outn", "u", "vw", "vdd", 1, 1)

    s.group("POWER-DOWN\n"
            "Mz1: cmc to vss (Mo off). Mz2: u to vdd. Mz3: h to vss. Mz4: w to vss, which arms the one-shot.")
    s.fet("Mz1", NS, "cmc", "pd", "vss", "vss", 0.42, 0.15)
    s.fet("Mz2", PS, "u", "pd_b", "vdd", "vdd", 0.42, 0.15)
    s.fet("Mz3", NS, "h", "pd", "vss", "vss", 0.42, 0.15)
    s.fet("Mz4", NS, "w", "pd", "vss", "vss", 0.42, 0.15)
    return s


def bias():
    s = Sheet("aegna_bias: master and local bias of one channel.\n"
              "Master: the reference current sunk at iref flows through the 2-unit PMOS diode Mr (unit W/L 1/2,\n"
              "12.5 nA); its gate vbp feeds every PMOS current source of the OTA. Local: vbn, vbpc, vbnc, vbcm and vcm.\n"
              "Power-down: iref clamped to vss and cut from vbp, PMOS gate lines to vdd, NMOS gate lines and vcm to vss.",
              ["iref", "pd", "pd_b", "vbp", "vbpc", "vbn", "vbnc", "vbcm", "vcm", "vdd", "vss"])

    s.group("MASTER\n"
            "Mr: master diode, its drain on the iref pin. Msw and Msn close the diode (gate to drain) when pd = 0 and carry\n"
            "no DC current; Msn is there because the lvt PMOS alone, at Vsg = V(iref), is near 1 GOhm at sf 0.9 V 0 C.\n"
            "Mci: iref clamp. Mcp: vbp to vdd in power-down.")
    s.fet("Mr", PF, "iref", "vbp", "vdd", "vdd", 2, 2, 2)
    s.fet("Msw", PF, "vbp", "pd", "iref", "vdd", 1, 0.5)
    s.fet("Msn", NF, "vbp", "pd_b", "iref", "vss", 2, 0.5)
    s.fet("Mci", NS, "iref", "pd", "vss", "vss", 0.42, 0.15)
    s.fet("Mcp", PS, "vbp", "pd_b", "vdd", "vdd", 0.42, 0.15)

    s.group("VBN\n"
            "Mp1: 1/8 of the unit (L 8) into the vbn diode Mn1 (nfet_01v8_lvt 1/8): iref/8, also the gate line of\n"
            "the input networks' pseudo-resistor drive. Mcn: vbn to vss in power-down.")
    s.fet("Mp1", PF, "vbn", "vbp", "vdd", "vdd", 1, 8)
    s.fet("Mn1", NF, "vbn", "vbn", "vss", "vss", 1, 8)
    s.fet("Mcn", NS, "vbn", "pd", "vss", "vss", 0.42, 0.15)

    s.group("VBPC\n"
            "Mpd: diode at the density of the top cascodes; Mpx1 + Mpx2 (W/L 0.42/40), K about 40 weaker, keep the top\n"
            "mirror's Vds near n UT ln K.")
    s.fet("Mn2", NF, "vbpc", "vbn", "vss", "vss", 1, 8)
    s.fet("Mpd", PF, "vbpc", "vbpc", "ax", "vdd", 0.42, 0.93)
    s.fet("Mpx1", PF, "ax", "vbpc", "ay", "vdd", 0.42, 20)
    s.fet("Mpx2", PF, "ay", "vbpc", "vdd", "vdd", 0.42, 20)
    s.fet("Mcpc", PS, "vbpc", "pd_b", "vdd", "vdd", 0.42, 0.15)

    s.group("VBNC\n"
            "Mnd: diode at the density of the NMOS cascodes; Mnx1..Mnx5 (W/L 0.42/20 each) below it put the folding\n"
            "mirror's drains about 0.1 V above its degeneration drop at ss 0.9 V 0 C.")
    s.fet("Mp3", PF, "vbnc", "vbp", "vdd", "vdd", 1, 2)
    s.fet("Mnd", NF, "vbnc", "vbnc", "bx1", "vss", 1, 0.5)
    for k in range(5):
        s.fet("Mnx%d" % (k + 1), NF, "bx%d" % (k + 1), "vbnc", "bx%d" % (k + 2) if k < 4 else "vss", "vss", 0.42, 20)
    s.fet("Mcnc", NS, "vbnc", "pd", "vss", "vss", 0.42, 0.15)

    s.group("VBCM\n"
            "Mn4: iref/8 into the vbcm diode Mp4 (PMOS 1/4); the CMFB's currents are made of its units.")
    s.fet("Mn4", NF, "vbcm", "vbn", "vss", "vss", 1, 8)
    s.fet("Mp4", PF, "vbcm", "vbcm", "vdd", "vdd", 1, 4)
    s.fet("Mccm", PS, "vbcm", "pd_b", "vdd", "vdd", 0.42, 0.15)

    s.group("VCM\n"
            "Input-branch replica: Ms1 (2/8) over Ms2 (10/4, ten times stronger, same gate) puts xr at vdd - UT ln(K/(1 - r)),\n"
            "r = Ir/Ms1 (a fourth). Mar (4/4) hangs vcm one input-like Vsg under xr, so the OTA's tail keeps about 0.15 V at\n"
            "the slow corners (sf 0.9 V 0 C: 0.15 V with vcm at 0.37 V). F2 (three Mar units) caps xr at d + Vsg, so vcm stays\n"
            "near d = vdd/2 (Pa, Pb) at the fast corners, where the replica would aim far higher: vcm 0.37 to 0.43 V at 0.9 V.\n"
            "No loop: vcm is a diode output. Power-down: Mcv clamps vcm, Mvs opens the divider from below (d rises, F2 off).")
    s.fet("Ms1", PF, "xr", "vbp", "vdd", "vdd", 2, 8, 2)
    s.fet("Ms2", PF, "vss", "vbp", "xr", "vdd", 10, 4, 2)
    s.fet("Mar", PF, "vcm", "vcm", "xr", "xr", 4, 4)
    s.fet("Ir", NF, "vcm", "vbn", "vss", "vss", 1, 16)
    s.fet("F2", PF, "vss", "d", "xr", "xr", 12, 4, 3)
    s.fet("Pa", PF, "d", "d", "vdd", "vdd", 0.84, 20)
    s.fet("Pb", PF, "pb", "pb", "d", "d", 0.84, 20)
    s.fet("Mvs", NS, "pb", "pd_b", "vss", "vss", 1, 0.5)
    s.cap("Cv", "vcm", "vss", 10, 10)
    s.fet("Mcv", NS, "vcm", "pd", "vss", "vss", 0.42, 0.15)
    return s


def por():
    s = Sheet("aegna_por: supply-level power-on reset of one channel, independent of iref and clk.\n"
              "por is high while vdd is under the release level (0.48 V at ff 1.1 V 70 C to 0.78 V at ss 0.9 V 0 C,\n"
              "bench por) and sets the sequencer's OFF state; it falls once vdd is above it.",
              ["por", "vdd", "vss"])

    s.group("SENSE\n"
            "Ml: zero-Vgs nfet_01v8_lvt, its leakage (pA) the stack's current. Md1/Md2: pfet_01v8_lvt diodes 0.42/20,\n"
            "each well on its own source, so a sits two diode drops at that current under vdd. Both drops track the\n"
            "lvt thresholds that set where the amplifier can start.")
    s.fet("Md1", PF, "s", "s", "vdd", "vdd", 0.42, 20)
    s.fet("Md2", PF, "a", "a", "s", "s", 0.42, 20)
    s.fet("Ml", NF, "a", "vss", "vss", "vss", 4, 0.5)

    s.group("COMPARATOR\n"
            "Mu1..Mu8: copies of Md1, eight times the stack's current into k. Mc: nfet_01v8 0.42/8 on a, far weaker\n"
            "than Ml at the same gate voltage, so k falls only once a stands a few hundred mV over vss, where Mc\n"
            "carries the eight copies' current. Ck (about 30 fF) holds k at vdd while a fast ramp outruns the pA currents.")
    for k in range(8):
        s.fet("Mu%d" % (k + 1), PF, "k", "s", "vdd", "vdd", 0.42, 20)
    s.fet("Mc", NS, "k", "a", "vss", "vss", 0.42, 8)
    s.cap("Ck", "vdd", "k", 4, 4)

    s.group("HYSTERESIS\n"
            "Mh1..Mh3: three more Mc units, switched in by Mhs once released: the level on a falling supply is\n"
            "nUT ln 4 (about 50 mV of a, estimated) lower. a follows a falling supply only through Ml's pA, so on a\n"
            "slow fall por rises again well under the release level, and at ss 0.9 V 0 C not at all.")
    for k in range(3):
        s.fet("Mh%d" % (k + 1), NS, "kh", "a", "vss", "vss", 0.42, 8)
    s.fet("Mhs", NS, "k", "por_b", "kh", "vss", 0.42, 0.5)

    s.group("OUTPUT\n"
            "Mi1p/Mi1n: L = 1 um, less current while the slow k passes mid-supply. Mi2p/Mi2n: por.")
    s.fet("Mi1p", PS, "por_b", "k", "vdd", "vdd", 0.42, 1)
    s.fet("Mi1n", NS, "por_b", "k", "vss", "vss", 0.42, 1)
    s.fet("Mi2p", PS, "por", "por_b", "vdd", "vdd", 0.42, 0.15)
    s.fet("Mi2n", NS, "por", "por_b", "vss", "vss", 0.42, 0.15)
    return s


def startup():
    s = Sheet("aegna_startup: start-up detector. dead is high while both outputs sit near vss (the larger one under\n"
              "0.14 V at ff 1.1 V 70 C to 0.25 V at ss 0.9 V 0 C, bench dead), and in OFF. One output in a full-scale\n"
              "trough leaves the other high and never fires it.",
              ["outp", "outn", "vbcm", "pd_b", "dead", "vdd", "vss"])

    s.group("SENSE\n"
            "Ms1/Ms2: nfet_01v8_lvt 2/1 on the outputs, in parallel, so the higher output decides. Mb: pfet_01v8_lvt\n"
            "0.42/8 on vbcm, a fraction of a nA, well over the sense pair's leakage with the outputs at vss at every\n"
            "corner. Mz: k to vdd in OFF, where vbcm is off and the outputs are clamped.")
    s.fet("Ms1", NF, "k", "outp", "vss", "vss", 2, 1)
    s.fet("Ms2", NF, "k", "outn", "vss", "vss", 2, 1)
    s.fet("Mb", PF, "k", "vbcm", "vdd", "vdd", 0.42, 8)
    s.fet("Mz", PS, "k", "pd_b", "vdd", "vdd", 0.42, 0.15)

    s.group("OUTPUT\n"
            "Mi1p/Mi1n: L = 1 um, less current while the slow k passes mid-supply. Mi2p/Mi2n: dead, to the\n"
            "sequencer's synchroniser.")
    s.fet("Mi1p", PS, "alive", "k", "vdd", "vdd", 0.42, 1)
    s.fet("Mi1n", NS, "alive", "k", "vss", "vss", 0.42, 1)
    s.fet("Mi2p", PS, "dead", "alive", "vdd", "vdd", 0.42, 0.15)
    s.fet("Mi2n", NS, "dead", "alive", "vss", "vss", 0.42, 0.15)
    return s


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for name, fn in (("aegna_ota", ota), ("aegna_cmfb", cmfb), ("aegna_bias", bias), ("aegna_por", por),
                     ("aegna_startup", startup)):
        with open(os.path.join(folder, "%s.sch" % name), "w") as f:
            f.write(fn().text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
