#!/usr/bin/env python3
"""Writes the driver's schematic, xschem/drv.sch, from the size table below."""
import sys

S = dict(
    in_nand_n=2.3,
    in_nand_p=4.0,
    in_en_n=3.0,
    in_en_p=1.0,
    in_nor_n=1.45,
    in_nor_p=7.4,
    in_enb_n=0.5,
    in_enb_p=6.0,
    inv1_n=6.0,
    inv1_p=15.0,
    k1_n=0.42,
    k1_p=0.84,
    k2_n=1.0,
    k2_p=2.0,
    nand_n=0.5,
    nand_p=0.65,
    fin_n=0.6,
    fin_p=2.0,
    nand_n_off=0.2,
    nand_p_off=0.2,
    fin_n_off=0.2,
    fin_p_off=0.5,
    lp=0.18,
    pscale=1.3,
    enb_n=2.0,
    enb_p=4.0,
    ena_n=1.0,
    ena_p=1.0,
    enk_n=2.0,
    enk_p=4.0,
)

NF_W = 2.0  # finger width target


def rnd(w):
    return round(w, 3)


EDGES = (0.42, 0.52, 0.54, 0.55, 0.58, 0.6, 0.61, 0.64, 0.65, 0.74, 0.84, 1.0, 1.26, 1.65, 1.68, 2.0, 3.0, 5.0)


def nf_for(w):
    # the continuous models bin on total W but scale on W/nf, and a narrow finger in a
    # wide bin gives a negative mobility, so devices under 7.5 um keep one finger
    if w < 7.5:
        return 1
    best = None
    for n in range(2, 64):
        f = w / n
        if f < 1.1:
            break
        if min(abs(f - e) / e for e in EDGES) > 0.02:
            score = abs(f - NF_W)
            if best is None or score < best[0]:
                best = (score, n)
    return best[1] if best else 2


PORTS = ["RFIN_P", "RFIN_N", "EN", "A5", "A4", "A3", "A2", "A1", "A0",
         "GP5", "GP4", "GP3", "GP2", "GP1", "GP0",
         "GN5", "GN4", "GN3", "GN2", "GN1", "GN0", "VDDD", "VSS"]

lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lab = [0]


def pin(sym, x, y, name):
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{len(lines)} lab={name}}}")


for i, p in enumerate(PORTS):
    sym = "opin.sym" if p.startswith(("GP", "GN")) else ("iopin.sym" if p in ("VDDD", "VSS") else "ipin.sym")
    pin(sym, -400, i * 20, p)


def lp(x, y, net):
    lab[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")


def text(s, x, y):
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")


TEMPL = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
         "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
         "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def fet(kind, name, x, y, w, g, d, s):
    if kind == "p":
        w *= S["pscale"]
    w = rnd(max(round(w * 20) / 20, 0.42))
    nf = nf_for(w)
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    length = 0.15 if kind == "n" else S["lp"]
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={w} nf={nf} mult=1 "
                 f"{TEMPL} model={model} spiceprefix=X}}")
    body = "VSS" if kind == "n" else "VDDD"
    lp(x - 20, y, g)
    if kind == "n":
        lp(x + 20, y - 30, d); lp(x + 20, y + 30, s)
    else:
        lp(x + 20, y + 30, d); lp(x + 20, y - 30, s)
    lp(x + 20, y, body)


def inv(name, x, y, wn, wp, a, z):
    fet("p", "MP" + name, x, y, wp, a, z, "VDDD")
    fet("n", "MN" + name, x, y + 120, wn, a, z, "VSS")


def nand2(name, x, y, wn, wp, a, b, z, hold=None):
    # a is next to the output, b at the bottom of the stack
    fet("p", "MPA" + name, x, y, wp, a, z, "VDDD")
    fet("p", "MPB" + name, x + 140, y, wp, b, z, "VDDD")
    fet("n", "MNA" + name, x, y + 120, wn, a, z, "x" + name)
    fet("n", "MNB" + name, x, y + 240, wn, b, "x" + name, "VSS")
    if hold:
        fet("n", "MNH" + name, x + 140, y + 240, 2.0, hold, "x" + name, "VSS")


def nor2(name, x, y, wn, wp, a, b, z, hold=False):
    # a is next to the output, b at the top of the stack
    fet("p", "MPB" + name, x, y, wp, b, "x" + name, "VDDD")
    fet("p", "MPA" + name, x, y + 120, wp, a, z, "x" + name)
    fet("n", "MNA" + name, x, y + 240, wn, a, z, "VSS")
    fet("n", "MNB" + name, x + 140, y + 240, wn, b, z, "VSS")
    if hold:
        fet("p", "MPH" + name, x + 140, y, 4.0 / S["pscale"], "EN", "x" + name, "VDDD")


# ENABLE LOGIC
X0, Y0 = 0, 0
text("Every pfet uses L=0.18. At ff and 85 C a 0.15 um pfet leaks about 57 nA/um,\nwhich the off pull-ups would turn into about 15 uA in power-down.", X0 - 40, Y0 - 260)
text("Devices under 7.5 um keep one finger. The continuous models pick the bin on total W but scale on W/nf,\nand a narrow finger in a wide bin gives a wrong current without any warning.", X0 - 40, Y0 - 200)
text("ENABLE", X0 - 40, Y0 - 100)
inv("ENB", X0, Y0, S["enb_n"], S["enb_p"], "EN", "ENB")
for k in range(6):
    x = X0 + 250 + k * 420
    nand2(f"ENA{k}", x, Y0, S["ena_n"], S["ena_p"], f"A{k}", "EN", f"ENKB{k}")
    inv(f"ENK{k}", x + 280, Y0, S["enk_n"], S["enk_p"], f"ENKB{k}", f"ENK{k}")
text("static levels, small sizes", X0 + 250, Y0 - 70)

# CHAIN
Y1 = 600
text("INPUT STAGE", X0 - 40, Y1 - 100)
text("With EN low the NAND parks P1 high and the NOR parks N1 low. The chain then rests complementary\nand no keeper fights its inverter, even while RFIN keeps running.", X0 - 40, Y1 - 80)
nand2("INP", X0, Y1, S["in_nand_n"], S["in_nand_p"], "EN", "RFIN_P", "P1", hold="ENB")
nor2("INN", X0 + 400, Y1, S["in_nor_n"], S["in_nor_p"], "ENB", "RFIN_N", "N1", hold=True)
text("The enable sits next to the output in every stack and the running input at the rail end.\nWhile the stack is disabled its middle node is held at the rail. Left floating, the running\ninput pulled it past the rail and put 2.2 V across the thin device above.", X0 - 40, Y1 + 380)
text("small for the 50 ohm source\nNAND and NOR trimmed to equal delay", X0 - 40, Y1 + 330)

text("CHAIN", X0 + 900, Y1 - 100)
inv("1P", X0 + 900, Y1, S["inv1_n"], S["inv1_p"], "P1", "P2")
inv("1N", X0 + 1100, Y1, S["inv1_n"], S["inv1_p"], "N1", "N2")
text("fan-out about 3 into the segment gates\npull-up wide so P2 and N2 rise early", X0 + 900, Y1 + 200)

text("KEEPERS", X0 + 1400, Y1 - 100)
inv("K1P", X0 + 1400, Y1, S["k1_n"], S["k1_p"], "P1", "N1")
inv("K1N", X0 + 1600, Y1, S["k1_n"], S["k1_p"], "N1", "P1")
inv("K2P", X0 + 1800, Y1, S["k2_n"], S["k2_p"], "P2", "N2")
inv("K2N", X0 + 2000, Y1, S["k2_n"], S["k2_p"], "N2", "P2")
text("about a sixth of the chain,\nenough to pull the P and N crossings together", X0 + 1400, Y1 + 200)

# SEGMENTS
Y2 = 1300
text("SEGMENT GATES AND FINAL INVERTERS", X0 - 40, Y2 - 200)
text("Widths scale as 2^k with the switch load, plus a fixed extra width for the junction\nand wiring load that does not scale down in the small segments.", X0 - 40, Y2 - 170)
text("The NAND pull-down and the final pull-up are the strong sides, so every gate rises about 30 ps earlier\nthan it falls. GP and GN then overlap at each crossing and the switches never leave a gap.", X0 - 40, Y2 - 110)
for side, src, outp in (("P", "P2", "GP"), ("N", "N2", "GN")):
    for k in range(6):
        u = 2 ** k
        x = X0 + k * 700
        y = Y2 + (0 if side == "P" else 600)
        nand2(f"S{side}{k}", x, y, S["nand_n"] * u + S["nand_n_off"], S["nand_p"] * u + S["nand_p_off"], f"ENK{k}", src, f"{side}B{k}", hold=f"ENKB{k}")
        inv(f"F{side}{k}", x + 350, y, S["fin_n"] * u + S["fin_n_off"], S["fin_p"] * u + S["fin_p_off"], f"{side}B{k}", f"{outp}{k}")

lines.insert(6, "T {Generated by xschem/generate/drv.py: change the sizes there, not here} -400 -500 0 0 0.4 0.4 {}")
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
