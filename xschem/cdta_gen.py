#!/usr/bin/env python3
# =============================================================================
# cdta_gen.py : writes cdta.sch, the CDTA cell with seven gm slices
# =============================================================================
"""Writes xschem/cdta.sch from the device table below.

The seven transconductor slices are one regular part, so the whole cell is
typed here and drawn by a small router: devices stand in columns, stacked
branches and mirror gates are wired, and bias, group and port nets carry
labels. Run from the project root: python3 xschem/cdta_gen.py
"""

import sys
from pathlib import Path

OUT = Path(__file__).with_name("cdta.sch")

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

# A finger count nf is the one drawn in layout/cdta.tcl: the kit's models are
# binned on the width of one finger, and a pair drawn as four fingers of 7.5
# um conducts unlike one finger of 30 um.
SIZE = {
    # tail reference and slice tails
    "ref_w": 1, "ref_l": 8, "ref_m": 5,
    "tail_m": 4,
    # pair and degeneration
    "pair_w": 30, "pair_l": 0.5, "pair_nf": 4,
    "deg_w": 5.6, "deg_nf": 2, "cs_w": 7,
    # pair-gate followers and their sinks
    "fol_w": 8, "fol_l": 20, "fol_k": "nlvt", "mid_w": 5.5,
    "sink_w": 1, "sink_l": 20, "sink_m": 8,
    "nref_m": 16, "copy_m": 20,
    # output mirrors
    "nm_w": 2, "nm_l": 1, "rd_l": 320, "nm_lvt": 1,
    "pm_w": 0.42, "pm_l": 1, "rp_l": 320,
    "ncas_w": 2, "ncas_l": 0.5, "pcas_w": 2, "pcas_l": 0.5,
    "vcp_w": 0.42, "vcp_l": 2, "vcn_w": 0.5, "vcn_l": 16,
    # conveyors
    "cdio_w": 1.5, "cdio_l": 20, "cd_m": 3,
    "shunt_w": 6, "shunt_l": 4, "shunt_nf": 2,
    "cfol_w": 4, "cfol_l": 1,
    "lsh_w": 10, "lsh_l": 1, "lsh_nf": 2,
    "inv_w": 2, "inv_l": 1, "inv_nf": 2, "rinv_l": 40,
    "ocas_w": 20, "ocas_l": 1, "ocas_nf": 4,
    # bias-line filters
    "pr_w": 1, "pr_l": 20,
    "cap_w": 20, "cap_l": 20, "cap_m": 1, "cbcap_m": 2,
    "sw_w": 1, "sw_l": 0.15, "gsw_w": 0.5, "gsw_l": 2,
}

MODEL = {
    "nfet": "nfet_01v8", "pfet": "pfet_01v8",
    "nlvt": "nfet_01v8_lvt", "plvt": "pfet_01v8_lvt",
    "res": "res_high_po",
}


class Cell:
    def __init__(self):
        self.devices = []
        self.texts = []

    def mos(self, name, kind, d, g, s, b, w, l, x, y, note, nf=1, mult=1):
        self.devices.append(dict(name=name, kind=kind, pins=dict(D=d, G=g, S=s, B=b),
                                 w=w, l=l, nf=nf, mult=mult, x=x, y=y, note=note))

    def res(self, name, p, m, b, l, x, y, note, w=0.35):
        self.devices.append(dict(name=name, kind="res", pins=dict(P=p, M=m, B=b),
                                 w=w, l=l, nf=1, mult=1, x=x, y=y, note=note))

    def cap(self, name, top, bottom, w, l, x, y, note):
        self.devices.append(dict(name=name, kind="mim", pins=dict(c0=top, c1=bottom),
                                 w=w, l=l, nf=1, mult=1, x=x, y=y, note=note))

    def title(self, text, x, y):
        self.texts.append((text, x, y, 0.5))


# Column pitch and row pitch of the drawing
CX, RY = 260, 160


def build():
    z = SIZE
    c = Cell()

    # -------------------------------------------------------------------------
    # Logic: settle and slice-group inverters
    # -------------------------------------------------------------------------
    c.title("---- select and settle inverters ----", 0, -560)
    for col, (inp, out) in enumerate([("settle", "settleb"), ("s1", "s1b"),
                                       ("s2", "s2b"), ("s4", "s4b")]):
        x = col * CX
        c.mos(f"MI{col}P", "pfet", out, inp, "vdd", "vdd", 1, 0.15, x, -400,
              "static level, minimum size")
        c.mos(f"MI{col}N", "nfet", out, inp, "vss", "vss", 0.5, 0.15, x, -240,
              "static level, minimum size")

    # -------------------------------------------------------------------------
    # Tail reference line, filtered
    # -------------------------------------------------------------------------
    c.title("---- tail reference and its filter ----", 1200, -560)
    x0 = 1200
    c.mos("MR1", "pfet", "iota", "iota", "vdd", "vdd", z["ref_w"], z["ref_l"], x0, -400,
          "tail unit diode, same unit as every tail", mult=z["ref_m"])
    c.mos("MRF1", "nfet", "tg", "vdd", "iota", "vss", z["pr_w"], z["pr_l"], x0 + CX, -240,
          "long triode NMOS, 0.1 to 0.3 Mohm")
    c.mos("MRS1P", "pfet", "tg", "settleb", "iota", "vdd", z["sw_w"], z["sw_l"], x0 + 2 * CX, -400,
          "bypass while settle is high")
    c.mos("MRS1N", "nfet", "tg", "settle", "iota", "vss", z["sw_w"], z["sw_l"], x0 + 2 * CX, -240,
          "bypass while settle is high")
    c.mos("MRC1", "nfet", "vss", "tg", "vss", "vss", z["cap_w"], z["cap_l"], x0 + 3 * CX, -240,
          mult=z["cap_m"], note="3.6 pF to vss against the tails' 5.6 pF to vdd: tg ramps up near its value; R C^2 near 17 Mohm pF^2")

    # NMOS reference for the follower sinks and the cascode bias
    c.mos("MR2", "pfet", "nr", "tg", "vdd", "vdd", z["ref_w"], z["ref_l"], x0 + 4 * CX, -400,
          "20 tail units, 2.6 uA: charges the 23 pF sink line within the settle window", mult=z["copy_m"])
    c.mos("MR3", "nfet", "nr", "nr", "vss", "vss", z["sink_w"], z["sink_l"], x0 + 4 * CX, -240,
          "L 20u, sink density: sink noise reaches the pair gates", mult=z["nref_m"])
    c.mos("MRF2", "nfet", "ng", "vdd", "nr", "vss", z["pr_w"], z["pr_l"], x0 + 5 * CX, -240,
          "long triode NMOS, 0.1 to 0.3 Mohm")
    c.mos("MRS2P", "pfet", "ng", "settleb", "nr", "vdd", z["sw_w"], z["sw_l"], x0 + 6 * CX, -400,
          "bypass while settle is high")
    c.mos("MRS2N", "nfet", "ng", "settle", "nr", "vss", z["sw_w"], z["sw_l"], x0 + 6 * CX, -240,
          "bypass while settle is high")
    # No gate capacitor on ng: the 131 sink gates on it are 23 pF

    # Cascode gate lines: replicas of the degenerated mirrors, so the mirror
    # devices keep their Vds at every corner
    c.res("RCP", "vdd", "rcp", "vdd", z["rp_l"], x0 + 8 * CX + 20, -560, "replica of the PMOS mirror Rd")
    c.mos("MCP", "plvt", "vcp", "vcp", "rcp", "vdd", z["vcp_w"], z["vcp_l"], x0 + 8 * CX, -400,
          "denser than the cascodes: about 0.2 V of Vds")
    c.mos("MCS", "nfet", "vcp", "ng", "vss", "vss", z["sink_w"], z["sink_l"], x0 + 8 * CX, -240,
          "three sink units, the mirror current", mult=3)
    c.mos("MR4", "pfet", "vcn", "tg", "vdd", "vdd", z["ref_w"], z["ref_l"], x0 + 9 * CX, -400,
          "half-tail copy, the mirror current", mult=z["tail_m"])
    c.mos("MCN", "nlvt", "vcn", "vcn", "rcn", "vss", z["vcn_w"], z["vcn_l"], x0 + 9 * CX, -240,
          "denser than the cascodes: about 0.2 V of Vds")
    c.res("RCN", "rcn", "vss", "vss", z["rd_l"], x0 + 9 * CX + 20, -80, "replica of the NMOS mirror Rd")

    # Midpoint of the pair gates for the degeneration gates
    c.mos("MGMA", z["fol_k"], "vdd", "z", "fm", "fm", z["mid_w"], z["fol_l"], x0 + 10 * CX, -400,
          "split follower, denser than MGFA: fm a PTAT step below the pair gates")
    c.mos("MGMB", z["fol_k"], "vdd", "vcm", "fm", "fm", z["mid_w"], z["fol_l"], x0 + 11 * CX, -400,
          "as MGMA on the vcm side")
    c.mos("MGMS", "nfet", "fm", "ng", "vss", "vss", z["sink_w"], z["sink_l"], x0 + 10 * CX, -240,
          "two slice sinks: followers at the slice density", mult=2 * z["sink_m"])

    # -------------------------------------------------------------------------
    # Slice-group switches
    # -------------------------------------------------------------------------
    c.title("---- slice groups of 1, 2 and 4 ----", 4600, -560)
    for col, k in enumerate(["1", "2", "4"]):
        x = 4600 + col * 3 * CX
        c.mos(f"MG{k}PU", "pfet", f"tg{k}", f"s{k}", "vdd", "vdd", z["gsw_w"], z["gsw_l"], x, -400,
              "L 2u: its leakage at ff_hot shifts tg")
        c.mos(f"MG{k}TP", "pfet", f"tg{k}", f"s{k}b", "tg", "vdd", z["gsw_w"], z["gsw_l"], x + CX, -400,
              "tail line pass gate")
        c.mos(f"MG{k}TN", "nfet", f"tg{k}", f"s{k}", "tg", "vss", z["gsw_w"], z["gsw_l"], x + CX, -240,
              "tail line pass gate")
        c.mos(f"MG{k}NP", "pfet", f"ng{k}", f"s{k}b", "ng", "vdd", z["gsw_w"], z["gsw_l"], x + 2 * CX, -400,
              "sink line pass gate")
        c.mos(f"MG{k}NN", "nfet", f"ng{k}", f"s{k}", "ng", "vss", z["gsw_w"], z["gsw_l"], x + 2 * CX, -240,
              "sink line pass gate")
        c.mos(f"MG{k}PD", "nfet", f"ng{k}", f"s{k}b", "vss", "vss", z["gsw_w"], z["gsw_l"], x + 2 * CX, -80,
              "L 2u: its leakage at ff_hot shifts ng")

    # -------------------------------------------------------------------------
    # Seven unit slices
    # -------------------------------------------------------------------------
    group = {1: "1", 2: "2", 3: "2", 4: "4", 5: "4", 6: "4", 7: "4"}
    nmk = "nlvt" if z["nm_lvt"] else "nfet"
    for j in range(1, 8):
        g = group[j]
        x = (j - 1) * 10 * CX
        y = 200
        c.title(f"---- slice {j}, group s{g} ----", x, y - 60)
        # followers
        c.mos(f"MGFA{j}", z["fol_k"], "vdd", "z", f"fa{j}", f"fa{j}", z["fol_w"], z["fol_l"], x, y + 160,
              "L 20u, bulk to source: z down one Vgs for the pair")
        c.mos(f"MGSA{j}", "nfet", f"fa{j}", f"ng{g}", "vss", "vss", z["sink_w"], z["sink_l"], x, y + 320,
              "L 20u sink, low gm", mult=z["sink_m"])
        c.mos(f"MGFB{j}", z["fol_k"], "vdd", "vcm", f"fb{j}", f"fb{j}", z["fol_w"], z["fol_l"], x + CX, y + 160,
              "same as MGFA on the vcm side")
        c.mos(f"MGSB{j}", "nfet", f"fb{j}", f"ng{g}", "vss", "vss", z["sink_w"], z["sink_l"], x + CX, y + 320,
              "same as MGSA", mult=z["sink_m"])
        # split tail, replica-gated degeneration and pair
        xp = x + 2 * CX
        c.mos(f"MGTA{j}", "pfet", f"sa{j}", f"tg{g}", "vdd", "vdd", z["ref_w"], z["ref_l"], xp, y,
              "half tail, 4/5 of iota", mult=z["tail_m"])
        c.mos(f"MGTB{j}", "pfet", f"sb{j}", f"tg{g}", "vdd", "vdd", z["ref_w"], z["ref_l"], xp + CX, y,
              "half tail, 4/5 of iota", mult=z["tail_m"])
        c.mos(f"MGDA{j}", "pfet", f"ma{j}", "fm", f"sa{j}", f"sa{j}", z["deg_w"], z["pair_l"], xp + CX // 2, y + 160,
              "triode at the pair's Vgs: conductance tracks the current", nf=z["deg_nf"])
        c.mos(f"MGDB{j}", "pfet", f"ma{j}", "fm", f"sb{j}", f"sb{j}", z["deg_w"], z["pair_l"], xp + CX // 2, y + 480,
              "as MGDA", nf=z["deg_nf"])
        c.mos(f"MG1{j}", "pfet", f"da{j}", f"fa{j}", f"sa{j}", f"sa{j}", z["pair_w"], z["pair_l"], xp, y + 320,
              "8.7 nA/sq: gm R flat over temperature", nf=z["pair_nf"])
        c.mos(f"MG2{j}", "pfet", f"db{j}", f"fb{j}", f"sb{j}", f"sb{j}", z["pair_w"], z["pair_l"], xp + CX, y + 320,
              "8.7 nA/sq: gm R flat over temperature", nf=z["pair_nf"])
        c.cap(f"CG{j}", f"sa{j}", f"sb{j}", z["cs_w"], z["cs_w"], xp + CX // 2, y + 320,
              "lead zero offsets the mirror delay")
        # side A: low-voltage cascoded NMOS diode and two sinks
        c.mos(f"MGKA{j}", "nlvt", f"da{j}", "vcn", f"ea{j}", "vss", z["ncas_w"], z["ncas_l"], xp, y + 480,
              "diode at the sinks' Vds")
        c.mos(f"MGNA{j}", nmk, f"ea{j}", f"da{j}", f"ra{j}", "vss", z["nm_w"], z["nm_l"], xp, y + 640,
              "short lvt, degenerated: fast, little flicker")
        c.res(f"RGNA{j}", f"ra{j}", "vss", "vss", z["rd_l"], xp + 20, y + 800, "Rd, 0.16 V drop")
        c.mos(f"MAN{j}", nmk, f"ka{j}", f"da{j}", f"rxa{j}", "vss", z["nm_w"], z["nm_l"], xp - 2 * CX, y + 640,
              "sink into xa")
        c.res(f"RAN{j}", f"rxa{j}", "vss", "vss", z["rd_l"], xp - 2 * CX + 20, y + 800, "Rd")
        c.mos(f"MBN{j}", nmk, f"kb{j}", f"da{j}", f"rxb{j}", "vss", z["nm_w"], z["nm_l"], xp - CX, y + 640,
              "sink into xb")
        c.res(f"RBN{j}", f"rxb{j}", "vss", "vss", z["rd_l"], xp - CX + 20, y + 800, "Rd")
        c.mos(f"MAK{j}", "nlvt", "xa", "vcn", f"ka{j}", "vss", z["ncas_w"], z["ncas_l"], xp - 2 * CX, y + 480,
              "lvt cascode")
        c.mos(f"MBK{j}", "nlvt", "xb", "vcn", f"kb{j}", "vss", z["ncas_w"], z["ncas_l"], xp - CX, y + 480,
              "lvt cascode")
        # side B: NMOS diode, copy, PMOS diode and two sources
        c.mos(f"MGKB{j}", "nlvt", f"db{j}", "vcn", f"eb{j}", "vss", z["ncas_w"], z["ncas_l"], xp + CX, y + 480,
              "as MGKA")
        c.mos(f"MGNB{j}", nmk, f"eb{j}", f"db{j}", f"rb{j}", "vss", z["nm_w"], z["nm_l"], xp + CX, y + 640,
              "as MGNA")
        c.res(f"RGNB{j}", f"rb{j}", "vss", "vss", z["rd_l"], xp + CX + 20, y + 800, "Rd")
        c.mos(f"MGNC{j}", nmk, f"kc{j}", f"db{j}", f"rc{j}", "vss", z["nm_w"], z["nm_l"], xp + 2 * CX, y + 640,
              "copy to the PMOS mirror")
        c.res(f"RGNC{j}", f"rc{j}", "vss", "vss", z["rd_l"], xp + 2 * CX + 20, y + 800, "Rd")
        c.mos(f"MGKC{j}", "nlvt", f"pd{j}", "vcn", f"kc{j}", "vss", z["ncas_w"], z["ncas_l"], xp + 2 * CX, y + 480,
              "same Vds as the sinks")
        c.mos(f"MGQD{j}", "plvt", f"pd{j}", "vcp", f"qd{j}", "vdd", z["pcas_w"], z["pcas_l"], xp + 2 * CX, y + 320,
              "diode at the sources' Vds")
        c.mos(f"MGPD{j}", "plvt", f"qd{j}", f"pd{j}", f"rpd{j}", "vdd", z["pm_w"], z["pm_l"], xp + 2 * CX, y + 160,
              "short, degenerated PMOS diode")
        c.res(f"RGPD{j}", "vdd", f"rpd{j}", "vdd", z["rp_l"], xp + 2 * CX + 20, y, "Rd of the PMOS mirror")
        c.mos(f"MAP{j}", "plvt", f"qa{j}", f"pd{j}", f"rpa{j}", "vdd", z["pm_w"], z["pm_l"], xp + 3 * CX, y + 160,
              "source into xa")
        c.res(f"RAP{j}", "vdd", f"rpa{j}", "vdd", z["rp_l"], xp + 3 * CX + 20, y, "Rd")
        c.mos(f"MAQ{j}", "plvt", "xa", "vcp", f"qa{j}", "vdd", z["pcas_w"], z["pcas_l"], xp + 3 * CX, y + 320,
              "lvt cascode")
        c.mos(f"MBP{j}", "plvt", f"qb{j}", f"pd{j}", f"rpb{j}", "vdd", z["pm_w"], z["pm_l"], xp + 4 * CX, y + 160,
              "source into xb")
        c.res(f"RBP{j}", "vdd", f"rpb{j}", "vdd", z["rp_l"], xp + 4 * CX + 20, y, "Rd")
        c.mos(f"MBQ{j}", "plvt", "xb", "vcp", f"qb{j}", "vdd", z["pcas_w"], z["pcas_l"], xp + 4 * CX, y + 320,
              "lvt cascode")

    # -------------------------------------------------------------------------
    # Conveyors: n subtracts, p adds
    # -------------------------------------------------------------------------
    for side, pin, sign in [("N", "n", "subtracts"), ("P", "p", "adds")]:
        x = 18500 if side == "N" else 22000
        k = side.lower()
        c.title(f"---- {pin} conveyor, {sign} ----", x, -560)
        c.mos(f"M{side}5", "nfet", f"icd{k}", f"icd{k}", "vss", "vss", z["cdio_w"], z["cdio_l"], x, -240,
              "pin diode, 1 uA")
        c.mos(f"M{side}F", "nfet", f"cb{k}", "vdd", f"icd{k}", "vss", z["pr_w"], z["pr_l"], x + CX, -240,
              "long triode NMOS, 0.1 to 0.3 Mohm")
        c.mos(f"M{side}SP", "pfet", f"cb{k}", "settleb", f"icd{k}", "vdd", z["sw_w"], z["sw_l"], x + 2 * CX, -400,
              "bypass while settle is high")
        c.mos(f"M{side}SN", "nfet", f"cb{k}", "settle", f"icd{k}", "vss", z["sw_w"], z["sw_l"], x + 2 * CX, -240,
              "bypass while settle is high")
        c.mos(f"M{side}C", "nfet", "vss", f"cb{k}", "vss", "vss", z["cap_w"], z["cap_l"], x + 3 * CX, -240,
              mult=z["cbcap_m"], note="7.2 pF with 1.9 pF of unit gates: R C^2 near 17 Mohm pF^2")
        # flipped voltage follower
        c.mos(f"M{side}9", "nfet", f"v{k}", "vcm", f"g{k}", "vss", z["lsh_w"], z["lsh_l"], x, 200,
              "level shift by one NMOS Vgs", nf=z["lsh_nf"])
        c.mos(f"M{side}10", "nfet", f"g{k}", f"cb{k}", "vss", "vss", z["cdio_w"], z["cdio_l"], x, 360,
              "1 uA")
        c.mos(f"M{side}11", "plvt", f"v{k}", f"v{k}", "vdd", "vdd", 1, 20, x, 40,
              "weak diode: cascode gate 1.4 V below vdd")
        c.mos(f"M{side}1", "plvt", f"a{k}", f"g{k}", pin, pin, z["cfol_w"], z["cfol_l"], x + CX, 200,
              "lvt follower, own well: input near vcm")
        c.mos(f"M{side}6", "nfet", f"a{k}", f"cb{k}", "vss", "vss", z["cdio_w"], z["cdio_l"], x + CX, 360,
              "3 uA, L 20u: its noise reaches z", mult=z["cd_m"])
        c.mos(f"M{side}2", "pfet", pin, f"a{k}", "vdd", "vdd", z["shunt_w"], z["shunt_l"], x + 2 * CX, 40,
              "shunt, Vsg near 1.2 V keeps the follower saturated", nf=z["shunt_nf"])
        c.mos(f"M{side}3", "pfet", "cn" if side == "N" else "dp", f"a{k}", "vdd", "vdd", z["shunt_w"], z["shunt_l"], x + 3 * CX, 40,
              "copy of the shunt", nf=z["shunt_nf"])

    # n conveyor output: shunt copy into z, fixed sink out of z
    x = 18500
    c.mos("MN4", "plvt", "z", "vn", "cn", "vdd", z["ocas_w"], z["ocas_l"], x + 3 * CX, 200, "lvt cascode", nf=z["ocas_nf"])
    c.mos("MN8", "nlvt", "z", "vcm", "kn", "vss", z["ocas_w"], z["ocas_l"], x + 3 * CX, 360, "lvt cascode", nf=z["ocas_nf"])
    c.mos("MN7", "nfet", "kn", "cbn", "vss", "vss", z["cdio_w"], z["cdio_l"], x + 3 * CX, 520,
          "fixed sink, matched to MN6", mult=z["cd_m"])

    # p conveyor output: shunt copy inverted by a degenerated mirror into z,
    # fixed source into z
    x = 22000
    c.mos("MP19", "nlvt", "dp", "vcm", "kd", "vss", z["ocas_w"], z["ocas_l"], x + 3 * CX, 200,
          "low-voltage cascode: diode at the output's Vds", nf=z["ocas_nf"])
    c.mos("MP12", "nlvt", "kd", "dp", "rp12", "vss", z["inv_w"], z["inv_l"], x + 3 * CX, 360,
          "short and degenerated: fast inverting mirror", nf=z["inv_nf"])
    c.res("RP12", "rp12", "vss", "vss", z["rinv_l"], x + 3 * CX + 20, 520, "Rd, 0.1 V: MP13 stays saturated at ss_cold")
    c.mos("MP13", "nlvt", "kp", "dp", "rp13", "vss", z["inv_w"], z["inv_l"], x + 4 * CX, 360, "inverted copy", nf=z["inv_nf"])
    c.res("RP13", "rp13", "vss", "vss", z["rinv_l"], x + 4 * CX + 20, 520, "Rd")
    c.mos("MP14", "nlvt", "z", "vcm", "kp", "vss", z["ocas_w"], z["ocas_l"], x + 4 * CX, 200, "lvt cascode", nf=z["ocas_nf"])
    c.mos("MP15", "nfet", "pb", "cbp", "vss", "vss", z["cdio_w"], z["cdio_l"], x + 5 * CX, 360,
          "fixed source reference", mult=z["cd_m"])
    c.mos("MP16", "pfet", "pb", "pb", "vdd", "vdd", z["shunt_w"], z["shunt_l"], x + 5 * CX, 40,
          "copy of the shunt, diode", nf=z["shunt_nf"])
    c.mos("MP17", "pfet", "kq", "pb", "vdd", "vdd", z["shunt_w"], z["shunt_l"], x + 6 * CX, 40,
          "fixed source into z", nf=z["shunt_nf"])
    c.mos("MP18", "plvt", "z", "vp", "kq", "vdd", z["ocas_w"], z["ocas_l"], x + 6 * CX, 200, "lvt cascode", nf=z["ocas_nf"])
    return c


PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("vcm", "ipin"), ("settle", "ipin"),
         ("iota", "iopin"), ("s1", "ipin"), ("s2", "ipin"), ("s4", "ipin"),
         ("icdp", "iopin"), ("icdn", "iopin"), ("p", "iopin"), ("n", "iopin"),
         ("z", "iopin"), ("xa", "iopin"), ("xb", "iopin")]


# Junction areas as the kit's xschem symbols compute them
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def spice(c):
    """Plain subcircuit text, for checking the drawn netlist against."""
    lines = [".subckt cdta " + " ".join(p for p, _ in PORTS)]
    for d in c.devices:
        if d["kind"] == "mim":
            p = d["pins"]
            lines.append(f"X{d['name']} {p['c0']} {p['c1']} sky130_fd_pr__cap_mim_m3_1 "
                         f"W={d['w']} L={d['l']} MF=1 m=1")
        elif d["kind"] == "res":
            p = d["pins"]
            lines.append(f"X{d['name']} {p['M']} {p['P']} {p['B']} sky130_fd_pr__res_high_po "
                         f"W={d['w']} L={d['l']} mult=1 m=1")
        else:
            p = d["pins"]
            lines.append(f"X{d['name']} {p['D']} {p['G']} {p['S']} {p['B']} "
                         f"sky130_fd_pr__{MODEL[d['kind']]} L={d['l']} W={d['w']} nf={d['nf']} "
                         + JUNCTIONS + f" mult={d['mult']} m={d['mult']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    cell = build()
    if len(sys.argv) > 1 and sys.argv[1] == "--spice":
        sys.stdout.write(spice(cell))
    else:
        import cdta_draw
        OUT.write_text(cdta_draw.schematic(cell, PORTS, MODEL))
