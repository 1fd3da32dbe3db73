"""Writes spice/core_leads.spice: the drawn series resistance of the core's leads, from the lengths,
widths and via arrays that layout/core.tcl records in build/layout/core_geom.txt.

Magic extracts capacitance only here, so the resistance that the drawn core puts in series with
the tank (design review R2.3) is computed from the drawing: one resistor for each of P and N
(TopMetal2 from the edge to the capacitors, the plates' connections lumped in) and one for each
of the 28 switch leads (TopMetal2 lead, the bus stack, the comb of Metal2 strips into the
switch's fingers).

    python3 layout/leads.py build/layout/core_geom.txt > spice/core_leads.spice
"""
import math
import sys

# Sheet (ohm/sq) and per-cut resistances of the kit, typical: the kit's Magic extraction rules
# (ihp-sg13g2 libs.tech/magic, extraction style, its "resist" and "contact" lines).
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
VIA_NAME = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}
# Cut arrays as Magic writes them to GDS (the kit's Magic GDS output rules): border, size, space;
# Via1..Via4 take the wider space in arrays of 1.43 um and more both ways.
ARRAY = {5: (0.1, 0.42, 0.42), 6: (0.5, 0.9, 1.06)}
PITCH = 0.51  # switch finger pitch (l = 0.13 plus the contacts' 0.38)
BUS = 5.0     # width of each switch bus (Metal3 to TopMetal2, the comb's Metal2 bar under it)


def cuts(k, a, b):
    """Number of cuts of via level k that Magic puts in an a x b um region."""
    if k in ARRAY:
        border, size, space = ARRAY[k]
    else:
        border, size = 0.005, 0.19
        space = 0.29 if min(a, b) >= 1.43 else 0.22
    n = lambda L: max(0, math.floor((L - 2 * border + space) / (size + space) + 1e-9))
    return n(a) * n(b)


def via(k, a, b):
    n = cuts(k, a, b)
    return CUT[k] / n, n


def parallel(*r):
    return 1.0 / sum(1.0 / x for x in r)


def switch_lead(side, w, nf, hb, hl, xa, wc):
    """Resistance of one switch lead (side 'a' west or 'b' east) and its description."""
    parts = []
    length = xa - 6.5 if side == "a" else wc - xa - 6.5   # edge to the bus's centre line
    r_tm2 = SHEET["TM2"] * length / hl
    parts.append(f"TopMetal2 {length:.1f} um x {hl:.1f} um")
    # the bus carries the current along the switch beyond the lead's width (every metal of the
    # stack in parallel, load spread evenly: a third of the run, on the share it carries)
    r_bus = 0.0
    if hb > hl:
        r_sq = parallel(SHEET["TM2"], SHEET["TM1"], SHEET["M5"], SHEET["M4"], SHEET["M3"])
        run = (hb - hl) / 2.0
        r_bus = r_sq * run / BUS / 3.0 * (hb - hl) / hb
        parts.append(f"bus Metal3-TopMetal2 {BUS:.0f} um wide, {run:.1f} um past the lead each way")
    r_vias = 0.0
    vtxt = []
    for k in (6, 5, 4, 3):
        r, n = via(k, BUS, hb)
        r_vias += r
        vtxt.append(f"{n} {VIA_NAME[k]}")
    r, n = via(2, BUS - 0.2, nf * PITCH)
    r_vias += r
    vtxt.append(f"{n} Via2")
    # the comb: Metal2 strips 0.2 um wide from the bus over the third of each finger next to it,
    # a column of Via1 there, then the contact's Metal1 (0.3 um) along the finger with the current
    # taken off evenly (a third of its run)
    strips = nf // 2 + 1 if side == "a" else (nf + 1) // 2
    run = (4.0 - w / 2.0) + w / 6.0
    r1, n1 = via(1, 0.2, (w - 0.16) / 3.0)
    r_strip = SHEET["M2"] * run / 0.2 + r1 + SHEET["M1"] * w / 0.3 / 3.0
    r_comb = r_strip / strips
    parts.append(f"{strips} Metal2 strips 0.2 um x {run:.2f} um with {n1} Via1 each, Metal1 0.3 um x {w:.2f} um")
    total = r_tm2 + r_bus + r_vias + r_comb
    text = f"{'; '.join(parts)}; vias {', '.join(vtxt)}"
    return total, text


def tank_lead(rec):
    """P (or N, drawn as its mirror): TopMetal2 from the edge to the capacitors, and the two
    capacitors' plate connections lumped in (each capacitor's top-plate TopVia2 array and its
    bottom plate's strip of Metal5 + TopMetal1 to its TopVia2 array; the two capacitors are in
    parallel across P-N, so each lead takes a quarter of one capacitor's plate resistance)."""
    L, W = rec["tm2run"]
    r_run = SHEET["TM2"] * L / W
    (a1, b1), (a2, b2) = rec["via"]
    r_top, n_top = via(6, a1, b1)
    sl, sw, ca, cb = rec["strip"]
    r_sheet = parallel(SHEET["M5"], SHEET["TM1"]) * sl / sw
    r_tv1, n_tv1 = via(5, ca, cb)
    r_bot_v, n_bot = via(6, a2, b2)
    r_bottom = r_sheet + r_tv1 + r_bot_v
    r_cap = r_top + r_bottom
    total = r_run + r_cap / 4.0
    text = (f"TopMetal2 {L:.1f} um x {W:.1f} um (edge to the capacitors' centre line), "
            f"plates lumped: top {n_top} TopVia2, bottom Metal5+TopMetal1 {sl:.2f} um x {sw:.1f} um "
            f"with {n_tv1} TopVia1 and {n_bot} TopVia2 ({r_cap*1e3:.1f} mohm a capacitor, a quarter here)")
    pl, pw = rec["pair"]
    pair = SHEET["TM2"] * pl / pw
    return total, text, pair, (pl, pw)


def main(path):
    rec = {"via": []}
    switches = {}
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if f[0] == "switch":
            b = int(f[1])
            switches[b] = [float(x) for x in f[2:]]
        elif f[0] == "via":
            rec["via"].append((float(f[3]), float(f[4])))
        elif f[0] in ("tm2run", "pair"):
            rec[f[0]] = (float(f[2]), float(f[3]))
        elif f[0] == "strip":
            rec["strip"] = tuple(float(x) for x in f[2:6])
    bits = sorted(switches, reverse=True)
    if bits != list(range(13, -1, -1)):
        raise SystemExit(f"core_geom: switches {bits}, want 13..0")
    ports = ["P", "N"] + [f"a{b}" for b in bits] + [f"b{b}" for b in bits]
    out = []
    out.append("* core_leads: the drawn series resistance of the core's leads (design review R2.3).")
    out.append("* Generated by layout/leads.py from the lengths, widths and via arrays that layout/core.tcl")
    out.append("* records (build/layout/core_geom.txt); do not edit: `make layout` writes it again.")
    out.append("* Ports: the core's P, N, a13..a0, b13..b0, then the stripe inductor's (prefix L for P and N,")
    out.append("* l for the switch terminals).  The extraction of the core is capacitance only; these")
    out.append("* resistors carry its drawn resistance between the core and the inductor.  Sheet and cut")
    out.append("* resistances, typical: the kit's Magic extraction rules (ihp-sg13g2 libs.tech/magic,")
    out.append("* extraction style, resist and contact lines): Metal2-5 88, TopMetal1 18, TopMetal2 11")
    out.append("* mohm/sq; Via1-4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut.  Cut arrays as Magic writes them.")
    total, text, pair, (pl, pw) = tank_lead(rec)
    out.append(f"* The capacitors' plates are lumped into P and N: the tank's circulating current flows")
    out.append(f"* through both.  Not in these leads: the pair's own TopMetal2 run to the capacitors,")
    out.append(f"* {pl:.1f} um x {pw:.1f} um, {pair*1e3:.1f} mohm, in series with the pair alone.")
    inner = " ".join(ports)
    outer = " ".join(["LP", "LN"] + [f"l{p}" for p in ports[2:]])
    out.append(f".subckt core_leads {inner} {outer}")
    for n in ("P", "N"):
        out.append(f"* R{n}: {text}")
        out.append(f"R{n} {n} L{n} {total:.4f}")
    for side in ("a", "b"):
        for b in bits:
            w, nf, hb, hl, xa, wc = switches[b]
            r, text = switch_lead(side, w, int(nf), hb, hl, xa, wc)
            out.append(f"* R{side}{b}: {text}")
            out.append(f"R{side}{b} {side}{b} l{side}{b} {r:.4f}")
    out.append(".ends core_leads")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core_geom.txt")
