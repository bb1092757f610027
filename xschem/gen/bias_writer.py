# Bias block schematic writer

PORTS = [("ipin", "IREF"), ("ipin", "PDIN"), ("opin", "PD"), ("opin", "PDB"),
         ("opin", "VBT"), ("opin", "VBG"), ("opin", "VBC"), ("opin", "VBPL"),
         ("opin", "VBS"), ("opin", "VBQ"), ("opin", "VBF"), ("opin", "VBK"),
         ("opin", "KSRC"), ("opin", "KGATE"), ("opin", "KLOAD"), ("opin", "KSRCF"),
         ("iopin", "VDD"), ("iopin", "VSS")]

FET_TAIL = '''mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X'''

def fet(kind, name, d, g, s, b, W, L, nf, note):
    return dict(kind=kind, name=name, pins=dict(d=d, g=g, s=s, b=b), W=W, L=L, nf=nf, note=note)

def res(name, p, m, W, L, note, b="VSS"):
    return dict(kind="res", name=name, pins=dict(p=p, m=m, b=b), W=W, L=L, note=note)

def cap(name, c0, c1, W, L, note):
    return dict(kind="cap", name=name, pins=dict(c0=c0, c1=c1), W=W, L=L, note=note)

def emit(groups, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Written by xschem/gen/kunara_bias.py: change the generator, not this file} -400 -200 0 0 0.3 0.3 {}"]
    # ports, in subckt order
    for i, (sym, lab) in enumerate(PORTS):
        out.append(f"C {{{sym}.sym}} {-400} {i*40} 0 0 {{name=p{i+1} lab={lab}}}")
    lab_id = [0]
    def lab(x, y, net, flip):
        lab_id[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab_id[0]} lab={net}}}")
    col_w, row_h = 520, 200
    for gi, (title, devs) in enumerate(groups):
        gx = 0
        gy = gi * 4 * row_h + 0
        out.append(f"T {{{title}}} {gx} {gy - 120} 0 0 0.5 0.5 {{}}")
        for di, dv in enumerate(devs):
            x = gx + (di % 8) * col_w
            y = gy + (di // 8) * row_h
            k = dv["kind"]
            if k in ("nfet", "pfet"):
                sym = f"sky130_fd_pr/{k}_01v8.sym"
                out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={dv['name']}\nL={dv['L']}\nW={dv['W']}\nnf={dv['nf']}\n{FET_TAIL}\nmodel={k}_01v8\n}}")
                p = dv["pins"]
                dy, sy = (-30, 30) if k == "nfet" else (30, -30)
                lab(x + 20, y + dy, p["d"], 1)
                lab(x - 20, y, p["g"], 0)
                lab(x + 20, y + sy, p["s"], 1)
                lab(x + 20, y, p["b"], 1)
            elif k == "res":
                out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={dv['name']}\nW={dv['W']}\nL={dv['L']}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
                p = dv["pins"]
                lab(x, y - 30, p["p"], 0)
                lab(x, y + 30, p["m"], 0)
                lab(x - 20, y, p["b"], 0)
            elif k == "cap":
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={dv['name']} model=cap_mim_m3_1 W={dv['W']} L={dv['L']} MF=1 spiceprefix=X}}")
                p = dv["pins"]
                lab(x, y - 30, p["c0"], 0)
                lab(x, y + 30, p["c1"], 0)
            out.append(f"T {{{dv['note']}}} {x + 60} {y - 40} 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
