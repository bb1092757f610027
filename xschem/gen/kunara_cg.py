# Input stage schematic writer

from pathlib import Path

from bias_writer import FET_TAIL

out = []
out.append("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
out.append("T {Written by xschem/gen/kunara_cg.py: change the generator, not this file} -400 -200 0 0 0.3 0.3 {}")

# ports in subckt order
ports = [("ipin", "RFIN"), ("iopin", "load"), ("ipin", "VBT"), ("ipin", "VBG"), ("ipin", "VBC"),
         ("ipin", "KSRC"), ("ipin", "KGATE"), ("ipin", "PD"), ("ipin", "PDB"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (kind, lab) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} -400 {i*40} 0 0 {{name=p{i+1} lab={lab}}}")

labn = [0]
def lab(x, y, name, flip):
    labn[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labn[0]} lab={name}}}")

def text(x, y, s):
    out.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")

def fet(kind, name, x, y, W, L, nf, d, g, s, b, note):
    out.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf={nf}\n{FET_TAIL}\nmodel={kind}_01v8\n}}")
    lab(x-20, y, g, 0); lab(x+20, y-30, d, 1); lab(x+20, y+30, s, 1); lab(x+20, y, b, 1)
    text(x+90, y-20, note)

def res(name, x, y, W, L, p, m, note):
    out.append(f"""C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
model=res_high_po
spiceprefix=X
mult=1}}""")
    lab(x, y-30, p, 0); lab(x, y+30, m, 0); lab(x-20, y, "VSS", 0)
    if note: text(x+30, y-20, note)

def cap(name, x, y, W, L, top, bottom, note):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    lab(x, y-30, top, 0); lab(x, y+30, bottom, 0)
    if note: text(x+30, y-20, note)

# main path
fet("nfet", "MCAS", 0, 0, 180, 0.15, 36, "load", "VBC", "cg_drain", "VSS",
    "cascode, wide for a low Vgs so MCG keeps its Vds at slow, hot; its gate sits 0.13 V below VDD, as load follows VDD")
fet("nfet", "MCG", 0, 200, 110, 0.15, 22, "cg_drain", "cg_gate", "src", "VSS",
    "gm+gmb of 21 mS at 1.5 mA (gm/Id about 13), so RFIN sees about 50 ohm")
fet("nfet", "MT", 0, 400, 150, 1, 30, "src", "tail_gate", "tail", "VSS",
    "15 x MTREF, 1.5 mA at 0.29 V overdrive, long for low gm")
fet("nfet", "MTSW", 0, 600, 60, 0.15, 12, "tail", "PDB", "VSS", "VSS",
    "PD switch, 23 mV at 1.5 mA (31 mV at slow, 85 C)")
fet("nfet", "MHOLD", 0, 800, 0.42, 0.15, 1, "src", "PD", "KSRC", "VSS",
    "minimum size, holds src at KSRC while PD is high")

# VBT reference
fet("nfet", "MTREF", 900, 200, 10, 1, 2, "ref_drain", "VBT", "ref_tail", "VSS",
    "MT's reference, two of its fingers at 100 uA")
fet("nfet", "MTREFSW", 900, 400, 4, 0.15, 1, "ref_tail", "PDB", "VSS", "VSS",
    "1/15 of MTSW, same drop as MT's switch")
res("RTDROP", 900, 0, 0.35, 4.4, "VBT", "ref_drain",
    "4.9 k drops 0.49 V, so MTREF's Vds is near MT's and the 15:1 ratio holds")
res("RTF", 1200, 0, 0.35, 10, "VBT", "tail_gate",
    "10 k with MT's 1.3 pF gate: a 12 MHz pole cuts the reference noise, 13 ns to wake")

# VBG replica
fet("nfet", "MGREP", 1700, 200, 5, 0.15, 1, "VBG", "VBG", "vbg_source", "VSS",
    "one MCG finger at 25 uA sets MCG's gate")
res("RGSHIFT", 1700, 400, 0.35, 12.4, "vbg_source", "vbg_tail",
    "12.2 k lifts src 0.3 V above the MT replica")
fet("nfet", "MGTAIL", 1700, 600, 3.5, 1, 1, "vbg_tail", "VBT", "vbg_switch", "VSS",
    "MT replica at 1.4 x its current density, in triode, so its Vds follows MT's overdrive")
fet("nfet", "MGSW", 1700, 800, 1, 0.15, 1, "vbg_switch", "PDB", "VSS", "VSS",
    "1/60 of MTSW")
res("RGF", 2000, 0, 0.35, 22, "VBG", "cg_gate",
    "21 k with CGATE filters the replica's noise off MCG's gate")
cap("CGATE", 2000, 200, 28, 28, "cg_gate", "VSS",
    "1.6 pF: AC ground for MCG's gate; held near its on-level in power-down, so the line need not charge it")

# cascode gate
res("RVBC", 2600, 200, 1, 2.8, "vbc_top", "VBC",
    "1 k carries the 25 uA that the bias block sinks, so VBC sits 30 mV below VDD and follows it like load")
fet("pfet", "MVCSW", 2600, 0, 4, 0.25, 1, "VDD", "PD", "vbc_top", "VDD",
    "opens RVBC in power-down; L 0.25 for low leakage when off")
fet("nfet", "MVCK", 2600, 500, 1, 0.15, 1, "VBC", "PD", "VSS", "VSS",
    "turns MCAS off in power-down, so MCG's precharged gate draws nothing from load")
fet("nfet", "MGHOLD", 2000, 500, 0.42, 0.15, 1, "cg_gate", "PD", "KGATE", "VSS",
    "holds MCG's gate near its on-level in power-down, so the 25 uA line need not charge CGATE")
fet("pfet", "MGHOLDP", 2000, 700, 0.42, 0.15, 1, "KGATE", "PDB", "cg_gate", "VDD",
    "pfet half of the hold, since an nfet alone passes only about 1 V at slow, 1.62 V")
cap("CCAS", 2900, 200, 22, 22, "VBC", "VSS",
    "1 pF: AC ground for MCAS's gate against the sink's noise")

# input coupling array
text(-400, 1050, "CIN, 55 units of 30 x 30 um (100 pF) with the bottom plate (c1) on RFIN, 16 MHz with about 100 ohm")
for i in range(55):
    x = -400 + (i % 11) * 120
    y = 1200 + (i // 11) * 140
    cap(f"CIN{i+1}", x, y, 30, 30, "src", "RFIN", None)

(Path(__file__).resolve().parent.parent / "kunara_cg.sch").write_text("\n".join(out) + "\n")
print("wrote xschem/kunara_cg.sch")
