# Bias block devices

from pathlib import Path

from bias_writer import fet, res, cap, emit

# sizes in um
S = dict(
    LN=4, WN0=30, NFN0=6, WNP=30, NFNP=6, WNPL=48, NFNPL=10, WNW=3, NFNW=1,
    LNC=0.5, WNC0=10, NFNC0=2, WNCP=10, NFNCP=2, WNCPL=16, NFNCPL=4, WNCW=1, NFNCW=1,
    RN_L=7.7,
    LP=3, WP0=48, NFP0=12, WPT=96, NFPT=24,
    LPC=0.35, WPC0=48, NFPC0=12, WPCT=96, NFPCT=24,
    LPX=1, WPS=13.95, NFPS=3, WPK=27.9, NFPK=6, WPQ=6.63, NFPQ=2, WPF=26.52, NFPF=8,
    WPCS=48, NFPCS=12, WPCK=96, NFPCK=24,
    LPW=0.5, WPW0=10, NFPW0=2, WPWG=52, NFPWG=11, WPWC=52, NFPWC=11,
    CKN=18.5, CKC=8, CKP=24, CKW=5, WB=14.5, NFB=3, WBN=12, NFBN=3, CD=10,
    RU_L=72,
)

def groups(s=S):
    g = []
    g.append(("Power-down buffer", [
        fet("nfet", "MI1N", "PDB", "PDIN", "VSS", "VSS", 2, 0.15, 1, "first inverter, PDB to the leaves"),
        fet("pfet", "MI1P", "PDB", "PDIN", "VDD", "VDD", 10, 0.35, 2, "L 0.35 um, off in power-down, cuts leakage 10x"),
        fet("nfet", "MI2N", "PD", "PDB", "VSS", "VSS", 6, 0.35, 2, "L 0.35 um, off in power-down, cuts leakage 10x"),
        fet("pfet", "MI2P", "PD", "PDB", "VDD", "VDD", 10, 0.15, 2, "rise and fall near 1 ns into 1 pF"),
        fet("nfet", "MI3N", "pdk", "PD", "VSS", "VSS", 1, 0.5, 1, "kick driver, rises after PD falls"),
        fet("pfet", "MI3P", "pdk", "PD", "VDD", "VDD", 4, 0.5, 1, "kick driver, slow so that the precharge switches open first"),
        fet("nfet", "MI4N", "pdk2", "pdk", "VSS", "VSS", 2, 0.5, 1, "kick driver, falls after PD falls"),
        fet("pfet", "MI4P", "pdk2", "pdk", "VDD", "VDD", 4, 0.5, 1, "kick driver"),
        cap("CKN", "ngm", "pdk", s["CKN"], s["CKN"], "kick, lifts the nfet mirror gate near its on-level at wake"),
        cap("CKC", "ncg", "pdk", s["CKC"], s["CKC"], "kick for the cascode gate"),
        cap("CKP", "pgm", "pdk2", s["CKP"], s["CKP"], "kick, pulls the pfet mirror gate near its on-level at wake"),
        cap("CKW", "pw", "pdk2", s["CKW"], s["CKW"], "kick for the low-overdrive gate, lands 0.3 V short of its on-level"),
    ]))
    g.append(("Reference and nfet mirrors", [
        fet("pfet", "MSI", "ncg", "PD", "IREF", "VDD", 4, 0.15, 1, "opens IREF in power-down, 10 mV at 50 uA"),
        res("RN", "ncg", "ngm", 0.35, s["RN_L"], "8 kohm, 0.4 V of cascode bias at 50 uA"),
        fet("nfet", "MN0", "nx0", "ngm", "VSS", "VSS", s["WN0"], s["LN"], s["NFN0"], "reference, 50 uA, 120 um2 for 0.3% sigma per pair"),
        fet("nfet", "MNC0", "ngm", "ncg", "nx0", "VSS", s["WNC0"], s["LNC"], s["NFNC0"], "reference cascode"),
        fet("nfet", "MNPL", "VBPL", "ngm", "VSS", "VSS", s["WNPL"], s["LN"], s["NFNPL"], "VBPL sink, 80 uA, ratio 8:5, uncascoded since VBPL is 0.21 V at ss 1.62 V -40 C"),
        fet("nfet", "MNP", "pgm", "ngm", "VSS", "VSS", s["WNP"], s["LN"], s["NFNP"], "pfet reference sink, 50 uA, no cascode since pgm is 0.3 V at 1.62 V"),
        fet("nfet", "MNW", "pw", "ngm", "VSS", "VSS", s["WNW"], s["LN"], s["NFNW"], "low-overdrive reference sink, 5 uA"),
        fet("nfet", "MNVC", "nxc", "ngm", "VSS", "VSS", 15, s["LN"], 3, "VBC sink, 25 uA, ratio 1:2"),
        fet("nfet", "MNCVC", "VBC", "ncg", "nxc", "VSS", 5, s["LNC"], 1, "VBC cascode, VBC sits near VDD"),
    ]))
    g.append(("pfet mirrors", [
        fet("pfet", "MP0", "px0", "pgm", "VDD", "VDD", s["WP0"], s["LP"], s["NFP0"], "pfet reference, 50 uA, 144 um2 with MPT for 0.36% sigma"),
        fet("pfet", "MPC0", "pgm", "VSS", "px0", "VDD", s["WPC0"], s["LPC"], s["NFPC0"], "cascode, gate on VSS since pfet Vth is near 1 V"),
        fet("pfet", "MPT", "pxt", "pgm", "VDD", "VDD", s["WPT"], s["LP"], s["NFPT"], "VBT source, 100 uA, ratio 2:1, 288 um2"),
        fet("pfet", "MPCT", "VBT", "VSS", "pxt", "VDD", s["WPCT"], s["LPC"], s["NFPCT"], "VBT cascode"),
        fet("pfet", "MPS", "pxs", "pgm", "VDD", "VDD", s["WPS"], s["LPX"], s["NFPS"], "VBS source, 50 uA"),
        fet("pfet", "MPCS", "VBS", "VSS", "pxs", "VDD", s["WPCS"], s["LPC"], s["NFPCS"], "VBS cascode"),
        fet("pfet", "MPK", "pxk", "pgm", "VDD", "VDD", s["WPK"], s["LPX"], s["NFPK"], "VBK source, 100 uA"),
        fet("pfet", "MPCK", "VBK", "VSS", "pxk", "VDD", s["WPCK"], s["LPC"], s["NFPCK"], "VBK cascode"),
        fet("pfet", "MPQ", "VBQ", "pgm", "VDD", "VDD", s["WPQ"], s["LPX"], s["NFPQ"], "VBQ source, 25 uA, uncascoded for 1.1 V"),
        fet("pfet", "MPF", "VBF", "pgm", "VDD", "VDD", s["WPF"], s["LPX"], s["NFPF"], "VBF source, 100 uA, uncascoded for 1.3 V; the follower gate's DC settles through RB against this line's impedance"),
        fet("pfet", "MPW0", "pw", "pw", "VDD", "VDD", s["WPW0"], s["LPW"], s["NFPW0"], "low-overdrive reference, 5 uA"),
        fet("pfet", "MPWG", "xg", "pw", "VDD", "VDD", s["WPWG"], s["LPW"], s["NFPWG"], "VBG source, 25 uA, Vdsat below 0.1 V"),
        fet("pfet", "MSG", "VBG", "rdyb", "xg", "VDD", 4, 0.15, 1, "holds VBG's current back until VBT is up, 5 mV at 25 uA"),
    ]))
    g.append(("Wake boost", [
        res("RD1", "PD", "rcm", 0.35, s["RU_L"], "boost delay, 145 kohm with CD"),
        res("RD2", "rcm", "rc", 0.35, s["RU_L"], "boost delay"),
        cap("CD", "rc", "VSS", s["CD"], s["CD"], "0.2 pF, about 20 ns of boost at typical"),
        fet("nfet", "MI5N", "rcb", "rc", "VSS", "VSS", 1, 0.5, 1, "delay detector"),
        fet("pfet", "MI5P", "rcb", "rc", "VDD", "VDD", 1, 0.5, 1, "delay detector"),
        fet("nfet", "MR1", "bst", "pdk2", "VSS", "VSS", 1, 0.5, 1, "boost NOR"),
        fet("nfet", "MR2", "bst", "rcb", "VSS", "VSS", 1, 0.5, 1, "boost NOR"),
        fet("pfet", "MR3", "nr", "pdk2", "VDD", "VDD", 2, 0.5, 1, "boost NOR"),
        fet("pfet", "MR4", "bst", "rcb", "nr", "VDD", 2, 0.5, 1, "boost NOR"),
        fet("nfet", "MI6N", "bstb", "bst", "VSS", "VSS", 1, 0.5, 1, "boost switch drive"),
        fet("pfet", "MI6P", "bstb", "bst", "VDD", "VDD", 2, 0.5, 1, "boost switch drive"),
        fet("nfet", "MBC", "xbc", "ngm", "VSS", "VSS", 7.5, 1, 2, "boost leg, 50 uA"),
        fet("nfet", "MSC", "VBC", "bst", "xbc", "VSS", 2, 0.15, 1, "boost switch"),
        fet("pfet", "MBQ", "xbq", "pgm", "VDD", "VDD", s["WB"], s["LPX"], s["NFB"], "boost leg, 50 uA"),
        fet("pfet", "MSQ", "VBQ", "bstb", "xbq", "VDD", 4, 0.15, 1, "boost switch"),
        fet("pfet", "MBF", "xbf", "pgm", "VDD", "VDD", s["WB"], s["LPX"], s["NFB"], "boost leg, 50 uA"),
        fet("pfet", "MSF", "VBF", "bstb", "xbf", "VDD", 4, 0.15, 1, "boost switch"),
        fet("pfet", "MBS", "xbs", "pgm", "VDD", "VDD", s["WB"], s["LPX"], s["NFB"], "boost leg, 50 uA"),
        fet("pfet", "MSS", "VBS", "bstb", "xbs", "VDD", 4, 0.15, 1, "boost switch"),
    ]))
    g.append(("VBT ready detector", [
        fet("pfet", "MRU", "rdyb", "pgm", "VDD", "VDD", 1, 3, 1, "1 uA pull-up, 1/48 of MP0"),
        fet("nfet", "MRD", "rdyb", "VBT", "VSS", "VSS", 0.5, 1, 1, "about 5 uA at the final VBT, trips near a fifth of it"),
        fet("pfet", "MRR", "rdyb", "PDB", "VDD", "VDD", 1, 0.15, 1, "holds MSG open in power-down"),
    ]))
    g.append(("Power-down clamps", [
        fet("nfet", "MKN1", "ncg", "PD", "vnpre", "VSS", 1, 0.15, 1, "precharge 0.11 VDD, below threshold"),
        fet("nfet", "MKN2", "ngm", "PD", "vnpre", "VSS", 1, 0.15, 1, "precharge 0.11 VDD, below threshold"),
        fet("pfet", "MKP1", "pgm", "PDB", "KGATE", "VDD", 1, 0.15, 1, "precharge from the KGATE tap, 0.72 VDD, 0.5 V under VDD"),
        fet("pfet", "MKP2", "pw", "PDB", "VDD", "VDD", 1, 0.15, 1, "to VDD, since the wide short mirror leaks from 0.69 VDD"),
        fet("pfet", "MKPL", "VBPL", "PDB", "VDD", "VDD", 1, 0.15, 1, "VBPL to VDD"),
        fet("nfet", "MKT", "VBT", "PD", "VSS", "VSS", 1, 0.15, 1, "line to VSS"),
        fet("nfet", "MKS", "VBS", "PD", "VSS", "VSS", 1, 0.15, 1, "line to VSS"),
        fet("nfet", "MHQN", "VBQ", "PD", "vbqh", "VSS", 1, 0.15, 1, "VBQ hold switch, keeps the 9.8 pF AC ground charged"),
        fet("pfet", "MHQP", "VBQ", "PDB", "vbqh", "VDD", 1, 0.15, 1, "VBQ hold switch"),
        fet("nfet", "MKK", "VBK", "PD", "VSS", "VSS", 1, 0.15, 1, "line to VSS"),
        fet("nfet", "MHN", "VBF", "PD", "vbfh", "VSS", 1, 0.15, 1, "VBF hold switch"),
        fet("pfet", "MHP", "VBF", "PDB", "vbfh", "VDD", 1, 0.15, 1, "VBF hold switch"),
    ]))
    # keep-alive divider in unit segments, counted up from VSS
    taps = {4: "vnpre", 8: "KSRCF", 20: "vbqh", 22: "vbfh", 25: "KLOAD", 26: "KGATE", 36: "VDD"}
    devs = []
    node = "VSS"
    for k in range(1, 37):
        top = taps.get(k, f"kd{k}")
        if k == 9:
            devs.append(res("RKS", "KSRC", "KSRCF", 0.35, 2, "separates KSRC from KSRCF"))
            node = "KSRC"
        devs.append(res(f"RK{k}", top, node, 0.35, s["RU_L"], "unit of 72 kohm, 2.6 Mohm in all"))
        node = top
    g.append(("Keep-alive divider", devs))
    return g


if __name__ == "__main__":
    emit(groups(), Path(__file__).resolve().parent.parent / "kunara_bias.sch")
    print("wrote xschem/kunara_bias.sch")
