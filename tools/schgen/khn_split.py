"""Device table of khn_split; writes xschem/khn_split.sch.

Usage: python3 tools/schgen/khn_split.py [name=value ...]
  Tuning knobs (defaults are the committed schematic):
  lvc  length of the VCP diode MVC          wc   side of the loop capacitor CL
  lr   length of each mirror rppd unit      lvr  length of the set-point resistor RVR
  wu, lu  mirror unit                       wk, lk  mirror cascodes
  ns   sink units of 0.5 uA a branch        lvcr length of the VCP resistor RVC (0.5u wide)
  lvn  length of the VCN diode MVN         wr   width of each mirror rppd unit
  wp, lp  regulation pair                 wn   width of the NMOS bias unit (L 8u)
  lf   length of the VCP filter rppd RVF    wf   finger width of the filter capacitor MCF
"""
import sys
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_split.sch'

P = dict(lvc='7.5u', wc='11u', lr='936u', lvr='1540u', wu='16u', lu='1u', wk='24u', lk='1u', ns='8',
         lvcr='1400u', lvn='4u', wr='1.2u', wp='1u', lp='8u', wn='16u', lf='1000u', wf='10u')
for a in sys.argv[1:]:
    k, v = a.split('=')
    assert k in P, 'unknown knob ' + k
    P[k] = v

ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT1"),
         ("ipin", "IB"), ("ipin", "PD"), ("ipin", "PDB"), ("opin", "LBA"), ("ipin", "LBB")]

U = (P['wu'], P['lu'])    # PMOS unit of the mirror (input and both copies)
K = (P['wk'], P['lk'])    # cascodes of the mirror
NS = int(P['ns'])         # sink units a branch
R = (P['wr'], P['lr'])    # rppd source resistor of every unit, about 200 kohm

# (section header, [rows]); a row: name, type (n/p/r/c), nets..., size, m, reason
# n/p rows: name, type, D, G, S, B, w, l, m, reason;  r rows: name, 'r', P, M, w, l, m, reason
T = []
T.append(("Bias: IB diode (2.0 uA from khn_bias) and the PB branch for the PMOS biases", [
 ("MNB", "n", "IB", "IB", "VSS", "VSS", P['wn'], "8u", 4, "IB diode, 2 uA; 16u/8u unit at 0.5 uA, gm/ID near its weak-inversion limit, so the sinks saturate near 0.12 V at 85 C and keep 100 mV of margin at V(IN)"),
 ("MNPB", "n", "PB", "IB", "VSS", "VSS", "%gu" % (float(P['wn'][:-1]) / 2), "8u", 1, "PB branch, half unit, about 0.25 uA"),
 ("MPPB", "p", "PB", "PB", "VDD", "VDD", "2u", "10u", 1, "PB diode for the follower, set-point and VCN biases"),
]))
T.append(("Input: regulated common gate. Isig into IN; MNCG carries (bias - Isig) to the mirror", [
 ("MNS", "n", "IN", "IB", "VSS", "VSS", P['wn'], "8u", NS, "input bias sink, 8 units, 4.0 uA: 0.4 V across each mirror resistor leaves the copy stacks their headroom at 1.45x the bias current; at 3 uA the common gate's swing made -41 dB of THD"),
 ("MNCG", "n", "PG", "LBB", "IN", "VSS", "20u", "1u", 1, "common gate, wide and short: with the loop, Rin 5 to 8 kohm at 500 kHz"),
]))
T.append(("Mirror: degenerated PMOS units 16u/1u over 200 kohm rppd (0.4 V at 2 uA). The resistors set the copy ratio and the mirror pole (about 1/(R C) at the gate PG); the copy a1 sets the gain of every output", [
 ("MP1A", "p", "P1", "PG", "S1A", "VDD", U[0], U[1], 1, "mirror input unit 1, as the copy"),
 ("MP1B", "p", "P1", "PG", "S1B", "VDD", U[0], U[1], 1, "mirror input unit 2"),
 ("RP1A", "r", "VDD", "S1A", R[0], R[1], 1, "source resistor of MP1A, 1.2u wide: rppd mismatch sets sigma (1u: 0.066 %); wider adds its own capacitance at 2 MHz (2u: a1 0.91 there)"),
 ("RP1B", "r", "VDD", "S1B", R[0], R[1], 1, "source resistor of MP1B"),
 ("MP1C", "p", "PG", "VCPF", "P1", "VDD", K[0], K[1], 1, "wide-swing cascode of the input, wide and short for a low Vdsat; the diode is closed from its drain"),
 ("MD1", "p", "VDD", "VDD", "SD1", "VDD", U[0], U[1], 1, "dummy unit, west end of the row D A A D"),
 ("MA1", "p", "PA", "PG", "SA1", "VDD", U[0], U[1], 1, "a1 unit 1 (A); 2 units a copy, 2 uA each; 16u/1u: Vdsat about 0.15 V at 1.45x"),
 ("MA2", "p", "PA", "PG", "SA2", "VDD", U[0], U[1], 1, "a1 unit 2 (A)"),
 ("MD2", "p", "VDD", "VDD", "SD2", "VDD", U[0], U[1], 1, "dummy unit, east end of the row"),
 ("RD1", "r", "VDD", "SD1", R[0], R[1], 1, "dummy resistor, west end of the resistor row D A A D"),
 ("RA1", "r", "VDD", "SA1", R[0], R[1], 1, "source resistor of MA1 (A)"),
 ("RA2", "r", "VDD", "SA2", R[0], R[1], 1, "source resistor of MA2 (A)"),
 ("RD2", "r", "VDD", "SD2", R[0], R[1], 1, "dummy resistor, east end"),
 ("MAC", "p", "OUT1", "VCPF", "PA", "VDD", K[0], K[1], 1, "a1 cascode, as MP1C: Rout above 1 Gohm; its gate on the filtered VCPF, because its Cgd on X1 would carry VDD ripple into the loop"),
 ("RVC", "r", "VDD", "SVC", "0.5u", P['lvcr'], 1, "VCP branch: 720 kohm at 0.5 uA, the drop of each mirror resistor at every bias current"),
 ("MVC", "p", "VCP", "VCP", "SVC", "VDD", "1u", P['lvc'], 1, "VCP diode: holds each mirror unit and cascode at least 110 mV into saturation over the bias and output levels of the split_dc sweep"),
 ("MNVC", "n", "VCP", "IB", "VSS", "VSS", P['wn'], "8u", 1, "VCP bias, one unit, about 0.5 uA"),
 ("RVF", "r", "VCP", "VCPF", "0.5u", P['lf'], 1, "VCP filter, about 500 kohm: VCP follows VDD through its diode; with MCF a pole near 300 kHz keeps the ripple off the cascode gates while settling within about 2 us of EN"),
 ("MCF", "n", "VSS", "VCPF", "VSS", "VSS", "%gu" % (2 * float(P['wf'][:-1])), "10u", 1, "VCP filter capacitor: an NMOS gate to VSS, about 0.9 pF, inverted at VCP"),
]))
T.append(("Sinks: each copy's DC is removed by a cascoded copy of MNS", [
 ("MO1", "n", "N1", "IB", "VSS", "VSS", P['wn'], "8u", NS, "OUT1 sink, as MNS: removes the DC of copy a1"),
 ("MO1C", "n", "OUT1", "VCN", "N1", "VSS", "10u", "2u", 1, "OUT1 sink cascode; VCN puts N1 near V(IN), so MO1 matches MNS"),
 ("MVN", "n", "VCN", "VCN", "SVN", "VSS", "1u", P['lvn'], 1, "VCN diode near the current density of MO1C/MO2C; its length puts N1 and N2 at V(IN): DC residue within 8 nA over the crossings"),
 ("RVN", "r", "SVN", "VSS", "0.5u", P['lvr'], 1, "as RVR at the same current: V(SVN) = the set point = V(IN), so the sinks see the Vds of MNS (they work near the saturation edge)"),
 ("MPVN", "p", "VCN", "PB", "VDD", "VDD", "2u", "10u", 1, "VCN bias, about 0.25 uA"),
]))
T.append(("Regulation amplifier: IN and a 0.2 V set point, each level-shifted by a matched PMOS follower, compared by an NMOS pair at about 1.45 V. V(IN) follows the set point, not the devices' Vgs", [
 ("MPVR", "p", "VR", "PB", "VDD", "VDD", "2u", "10u", 1, "set-point current, about 0.25 uA from PB (tracks the bias current)"),
 ("RVR", "r", "VR", "VSS", "0.5u", P['lvr'], 1, "set-point resistor, about 800 kohm: VR = 0.2 V; IB x R tracks the bias (gm = const), so the sinks stay saturated"),
 ("MPLSB", "p", "LS", "PB", "VDD", "VDD", "2u", "10u", 1, "IN follower bias, about 0.25 uA"),
 ("MPLS", "p", "VSS", "IN", "LS", "VDD", "20u", "1u", 1, "IN follower: LS = V(IN) + Vsg (about 1.25 V)"),
 ("MPLRB", "p", "LSR", "PB", "VDD", "VDD", "2u", "10u", 1, "set-point follower bias, as MPLSB"),
 ("MPLR", "p", "VSS", "VR", "LSR", "VDD", "20u", "1u", 1, "set-point follower, matched to MPLS: LSR = VR + Vsg"),
 ("MNT", "n", "TL", "IB", "VSS", "VSS", P['wn'], "8u", 2, "pair tail, 2 units, about 1.0 uA"),
 ("MN1", "n", "DA", "LSR", "TL", "VSS", P['wp'], P['lp'], 1, "pair, set-point side (mirror diode side); 1u/8u: at 0.5u/16u its Vgs left the tail in triode at ss, 85 C; a small gate (8 um2) keeps the LS poles near 20 MHz"),
 ("MN2", "n", "LBA", "LS", "TL", "VSS", P['wp'], P['lp'], 1, "pair, IN side: IN up -> LBA down (the loop's inversion)"),
 ("MPL1", "p", "DA", "DA", "VDD", "VDD", "1u", "5u", 1, "pair load diode; small, so its mirror pole sits far above the loop's crossover"),
 ("MPL2", "p", "LBA", "DA", "VDD", "VDD", "1u", "5u", 1, "pair load, output LBA"),
 ("CL", "c", "LBA", "VSS", P['wc'], P['wc'], 1, "dominant pole of the regulation loop (with the gate of MNCG); sized with the pair's gm for 68 to 71 deg"),
]))
T.append(("Power-down: PD high, PDB low; every bias gate off, IN and both outputs pulled to VSS, no DC path", [
 ("MSN1", "n", "IB", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: all NMOS bias gates to VSS"),
 ("MSN2", "n", "LBA", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: common gate off"),
 ("MSN3", "n", "IN", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: IN defined at VSS"),
 ("MSN4", "n", "OUT1", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: OUT1 defined at VSS"),
 ("MSN6", "n", "LS", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: pair gate LS to VSS (a floating follower source left the pair on: 59 nA from DA to LBA)"),
 ("MSN7", "n", "LSR", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: pair gate LSR to VSS"),
 ("MSP1", "p", "PB", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: PMOS biases off"),
 ("MSP2", "p", "PG", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: mirror off"),
 ("MSP3", "p", "VCP", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: cascode bias to VDD"),
 ("MSP4", "p", "DA", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: pair load off"),
]))

notes = ["khn_split: regulated common-gate input current splitter (the khn_biquad architecture, section 2).",
         "Isig into IN; OUT1 delivers -Isig with no DC of its own. The loop runs LBA -> LBB (joined in the parent).",
         "a1: one row D A A D of degenerated PMOS units (%s/%s over a %s x %s rppd), each unit and each resistor its own instance (own mismatch draw)." % (U + R),
         "Supply about 11 uA at tt: two mirror branches of 4 uA and about 3 uA of biases and amplifier."]

sch = Schematic('khn_split', title='khn_split', notes=notes, dx=1100, dy=200, rows=12)
for kind, net in ports:
    sch.port(kind, net)
for header, rows in T:
    sch.section(header)
    for row in rows:
        name, typ = row[0], row[1]
        if typ in ('n', 'p'):
            _, _, D, G, S, B, w, l, m, why = row
            add = sch.nmos if typ == 'n' else sch.pmos
            add(name, D, G, S, w, l, m, b=B, comment='%s: %s' % (name, why))
        elif typ == 'r':
            _, _, p, mm, w, l, m, why = row
            sch.rppd(name, p, mm, w, l, m, body='VSS', comment='%s: %s' % (name, why))
        else:
            _, _, c0, c1, w, l, m, why = row
            sch.cap(name, c0, c1, w, l, m, comment='%s: %s' % (name, why))
sch.write(OUT)
