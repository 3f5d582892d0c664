#!/usr/bin/env python3
"""Writes the core's schematic, xschem/pa_core.sch, from the sizes below."""
import sys

P = dict(
    wsw=5, nfsw=2, lsw=0.15,          # switch unit
    wcas=22, nfcas=4, lcas=0.5,       # cascode unit
    wpo=40, nfpo=8, lpo=0.5,          # oscillator pair
    cc=(8, 8), cg=(8, 8),             # coupling and gate MIM, W L in um
    rg=(0.35, 40),                    # gate bias resistor
    wtail=20, nftail=4, ltail=0.5,    # tail source unit
    wts=10, nfts=2, lts=0.15,         # tail switch
    cfix=(4, 4), rmid=(0.35, 40),     # fixed tank MIM halves
    ctail=(15, 15),                   # tail node MIM
    ctrim=[(10.9, 10.9), (15.6, 15.6), (22, 22)],
    wtr=[57, 112, 225], nftr=[12, 23, 45], ltr=0.5,
    rtr=(0.35, 40),
)

out = []
ln = [0]

def lab(x, y, net):
    ln[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{ln[0]} lab={net}}}")

def text(x, y, s, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

MOS_T = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

def fmt(v):
    return f"{v:g}"

def mos(kind, name, x, y, w, l, nf, d, g, s, b="VSS"):
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={fmt(l)} W={fmt(w)} nf={nf} mult=1 "
               f"{MOS_T} model={kind} spiceprefix=X}}")
    lab(x - 20, y, g); lab(x + 20, y - 30, d); lab(x + 20, y + 30, s); lab(x + 20, y, b)

def mim(name, x, y, wl, top, bot):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
               f"W={fmt(wl[0])} L={fmt(wl[1])} MF=1 spiceprefix=X}}")
    lab(x, y - 30, top); lab(x, y + 30, bot)

def res(name, x, y, wl, p, m, b="VSS"):
    out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={fmt(wl[0])} L={fmt(wl[1])} "
               f"model=res_high_po spiceprefix=X mult=1}}")
    lab(x, y - 30, p); lab(x, y + 30, m); lab(x - 20, y, b)

# PORTS
ports = [("DRN_P", "iopin"), ("DRN_N", "iopin")]
ports += [(f"GP{k}", "ipin") for k in range(5, -1, -1)]
ports += [(f"GN{k}", "ipin") for k in range(5, -1, -1)]
ports += [(f"T{k}", "ipin") for k in range(3, -1, -1)]
ports += [(f"TRIM{k}", "ipin") for k in range(2, -1, -1)]
ports += [("VCASC", "ipin"), ("VTAIL", "ipin"), ("VOSCG", "ipin"),
          ("VDDPA", "iopin"), ("VDDD", "iopin"), ("VSS", "iopin")]
for i, (n, t) in enumerate(ports):
    out.append(f"C {{{t}.sym}} -1000 {i * 40} 0 0 {{name=p{i + 1} lab={n}}}")

# SWITCH ARRAY
text(-40, -220, "SWITCH ARRAY", 0.4)
for row, side in enumerate(("P", "N")):
    y0 = row * 600
    for k in range(6):
        u = 2 ** k
        x = 220 * k
        mos("nfet_g5v0d10v5", f"MC{side}{k}", x, y0, P["wcas"] * u, P["lcas"], P["nfcas"] * u,
            f"DRN_{side}", "VCASC", f"sw{side.lower()}{k}")
        mos("nfet_01v8", f"MS{side}{k}", x, y0 + 200, P["wsw"] * u, P["lsw"], P["nfsw"] * u,
            f"sw{side.lower()}{k}", f"G{side}{k}", "VSS")
text(-40, -160, f"unit is a {P['wsw']}/{P['lsw']} switch under a {P['wcas']}/{P['lcas']} cascode, segment k has 2^k units in W and nf")
text(-40, -130, "63 units give 5.8 ohm a side at tt and 8.4 ohm at ss_hot, so the on-drain stays near 0.25 V at 35 mA")
text(-40, 100, "thick cascode takes the pi VDD swing, thin switch drain sits near VCASC - Vth (1.0 V at tt)")

# OSCILLATOR PAIR
xo = 1700
text(xo - 40, -220, "OSCILLATOR PAIR", 0.4)
mos("nfet_g5v0d10v5", "MOP", xo, 0, P["wpo"], P["lpo"], P["nfpo"], "DRN_P", "og_p", "tail")
mos("nfet_g5v0d10v5", "MON", xo + 300, 0, P["wpo"], P["lpo"], P["nfpo"], "DRN_N", "og_n", "tail")
mim("CCP", xo, 250, P["cc"], "DRN_N", "og_p")
mim("CGP", xo + 100, 250, P["cg"], "og_p", "VSS")
res("RGP", xo + 200, 250, P["rg"], "VOSCG", "og_p")
mim("CCN", xo + 300, 250, P["cc"], "DRN_P", "og_n")
mim("CGN", xo + 400, 250, P["cg"], "og_n", "VSS")
res("RGN", xo + 500, 250, P["rg"], "VOSCG", "og_n")
text(xo - 40, -160, "thick pair, since each drain swings to pi VDD. Wider devices only add drain capacitance,")
text(xo - 40, -130, "because at the top code the tail node has just the on-drain's 0.2 V of headroom")
text(xo - 40, 330, "CC = CG: the gate follows about 0.4 of the opposite drain, coupling MIM under 4 V, Vgs under 2.5 V")
text(xo - 40, 360, "RG sets the gate DC from VOSCG")

# TAIL
text(xo - 40, 420, "TAIL", 0.4)
for i in range(4):
    x = xo + 220 * i
    mos("nfet_01v8", f"MTS{i}", x, 520, P["wts"], P["lts"], P["nfts"], "tail", f"T{i}", f"ts{i}")
    mos("nfet_01v8", f"MTI{i}", x, 720, P["wtail"], P["ltail"], P["nftail"], f"ts{i}", "VTAIL", "VSS")
mim("CTAIL", xo + 900, 720, P["ctail"], "tail", "VSS")
text(xo - 40, 480, "four equal units, 20/0.5 source at about 1.5 mA in saturation, 10/0.15 switch on top")
text(xo + 860, 800, "CTAIL holds the tail when both gates fall,")
text(xo + 860, 830, "so the tail switches stay within 1.98 V")

# TANK
xt = 2800
text(xt - 40, -220, "TANK AND TRIM", 0.4)
mim("CFP", xt, 0, P["cfix"], "DRN_P", "tank_mid")
mim("CFN", xt, 200, P["cfix"], "DRN_N", "tank_mid")
res("RMID", xt + 150, 100, P["rmid"], "VDDPA", "tank_mid")
text(xt - 40, -160, "midpoint held at VDDPA, since a grounded midpoint puts VDD (1 + pi/2) on each half.")
text(xt - 40, 300, "CF is small because the array's drains")
text(xt - 40, 330, "already hold most of the tank capacitance")
for i in range(3):
    x = xt + 400 + 500 * i
    c = P["ctrim"][i]
    mim(f"CTA{i}", x, 0, c, "DRN_P", f"trp{i}_a")
    mim(f"CTB{i}", x, 200, c, f"trp{i}_a", f"trp{i}")
    mos("nfet_g5v0d10v5", f"MTR{i}", x + 20, 430, P["wtr"][i], P["ltr"], P["nftr"][i], f"trp{i}", f"TRIM{i}", f"trn{i}")
    mim(f"CTC{i}", x, 660, c, f"trn{i}_a", f"trn{i}")
    mim(f"CTD{i}", x, 860, c, "DRN_N", f"trn{i}_a")
    res(f"RTA{i}", x + 200, 100, P["rtr"], "VDDPA", f"trp{i}_a")
    res(f"RTB{i}", x + 200, 330, P["rtr"], f"trp{i}", "VSS")
    res(f"RTC{i}", x + 200, 560, P["rtr"], f"trn{i}", "VSS")
    res(f"RTD{i}", x + 200, 760, P["rtr"], "VDDPA", f"trn{i}_a")
text(xt - 40, -130, "trim bits of 1.8, 3.6 and 7.2 % of f0. Two MIMs in series on each side of the thick switch share the drain swing")
text(xt + 360, 1000, "switch W keeps its on-resistance well under the MIM pair's reactance. Its own capacitance also")
text(xt + 360, 1030, "divides an off node's swing, which keeps |Vgs| under 5 V at ff_hot with TRIM = 000")
text(xt + 360, 1060, "RTA and RTD hold the MIM midpoints at VDDPA, RTB and RTC the switch nodes at VSS")

hdr = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
hdr.append("T {Generated by xschem/generate/pa_core.py: change the sizes there, not here} -400 -500 0 0 0.4 0.4 {}")
open(sys.argv[1], "w").write("\n".join(hdr + out) + "\n")
