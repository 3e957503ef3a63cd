"""Device table of khn_split; writes xschem/khn_split.sch.

Usage: python3 tools/schgen/khn_split.py [name=value ...]
  Tuning knobs (defaults are the committed schematic):
  wn, ln  NMOS bias unit (0.5 uA)           ns   sink units of 0.5 uA a branch
  wu, lu  mirror unit                       wr, lr  mirror rppd unit
  wk, lk  mirror cascodes                   wvc  width of the VCP diode MVC (length lk)
  lvcr length of the VCP resistor RVC       wcp  side of the VCP decoupling gate MCP
  lvr  length of RVR and RVN (set point)    wvr  side of the set-point capacitor CVR
  lvn  length of the VCN diode MVN          wp, lp  regulation pair
  wc   side of the loop capacitor CL        lz   length of the loop's zero resistor RZ
  wcc  width of the common-gate cascode     lcb  length of the VCB diodes
  vcg, rvr  figures quoted in comments (CG level, RVR)
"""
import sys
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_split.sch'

P = dict(wc='18u', lr='195u', lvr='1720u', wu='16u', lu='1u', wk='8u', lk='0.5u', ns='8',
         lvcr='1925u', lvn='4u', wr='0.5u', wp='4u', lp='2u', wn='32u', ln='4u', wcp='10u', wvc='1u',
         lz='450u', wcc='2u', lcb='10u', wvr='28u', vcg='0.9', rvr='800k')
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
 ("MNB", "n", "IB", "IB", "VSS", "VSS", P['wn'], P['ln'], 4, "IB diode, 2 uA. Every NMOS bias unit is %s/%s at 0.5 uA, W/L 8, deep in weak inversion: Vdsat 109 mV at 27 C against 126 mV for 16u/8u, so the sinks at V(IN) keep 100 mV at every corner" % (P['wn'], P['ln'])),
 ("MNPB", "n", "PB", "IB", "VSS", "VSS", "%gu" % (float(P['wn'][:-1]) / 2), P['ln'], 1, "PB branch, half unit, about 0.25 uA"),
 ("MPPB", "p", "PB", "PB", "VDD", "VDD", "2u", "10u", 1, "PB diode for the PMOS biases"),
]))
T.append(("Input: regulated common gate with a cascode. Isig into IN; MNCG carries (bias - Isig) to the mirror", [
 ("MNS", "n", "IN", "IB", "VSS", "VSS", P['wn'], P['ln'], NS, "input bias sink, 8 units, 4.0 uA: at 3 uA the common gate's swing made -41 dB of THD. It sits at V(IN), so V(IN) is its headroom"),
 ("MNCG", "n", "CG", "LBB", "IN", "VSS", "20u", "1u", 1, "common gate, wide and short: with the loop, Rin 2.6 to 3.6 kohm at 500 kHz"),
 ("MNCC", "n", "PG", "VCB", "CG", "VSS", P['wcc'], "1u", 1, "cascode of the common gate: PG follows VDD, and MNCG's drain conductance and Cgd carried that ripple into IN (32 mV/V at 2 MHz with the set point held still); narrow, because its own Cgd and drain junction on PG reach OUT1 through the mirror"),
 ("MPCB", "p", "VCB", "PB", "VDD", "VDD", "2u", "10u", 1, "VCB bias, about 0.25 uA"),
 ("MNCB1", "n", "VCB", "VCB", "CB", "VSS", "1u", P['lcb'], 1, "VCB diodes: two NMOS levels from VSS put CG near %s V, so that MNCG keeps 0.5 V above V(IN) and MNCC 1 V below PG" % P['vcg']),
 ("MNCB2", "n", "CB", "CB", "VSS", "VSS", "1u", P['lcb'], 1, "VCB lower diode"),
]))
T.append(("Mirror: degenerated PMOS units 16u/1u over 100 kohm rppd (0.2 V at 2 uA), cascoded; the cascode gate VCP follows VDD. The copy a1 sets the gain of every output", [
 ("MP1A", "p", "P1", "PG", "S1A", "VDD", U[0], U[1], 1, "mirror input unit 1, as the copy"),
 ("MP1B", "p", "P1", "PG", "S1B", "VDD", U[0], U[1], 1, "mirror input unit 2"),
 ("RP1A", "r", "VDD", "S1A", R[0], R[1], 1, "source resistor of MP1A, 0.5u by 195u. Its capacitance to the substrate makes the unit's source lag VDD: with 1.2u by 468u units OUT1 carries 0.094 uA/V of VDD ripple at 2 MHz against 0.048. The match of a1 sets only the gain now, not HP's rejection"),
 ("RP1B", "r", "VDD", "S1B", R[0], R[1], 1, "source resistor of MP1B"),
 ("MP1C", "p", "PG", "VCP", "P1", "VDD", K[0], K[1], 1, "wide-swing cascode of the input; the diode is closed from its drain. Its gate on VCP, as MAC's, so that P1 and PA carry the same ripple"),
 ("MD1", "p", "VDD", "VDD", "SD1", "VDD", U[0], U[1], 1, "dummy unit, west end of the row D A A D"),
 ("MA1", "p", "PA", "PG", "SA1", "VDD", U[0], U[1], 1, "a1 unit 1 (A); 2 units a copy, 2 uA each; 16u/1u: Vdsat about 0.13 V"),
 ("MA2", "p", "PA", "PG", "SA2", "VDD", U[0], U[1], 1, "a1 unit 2 (A)"),
 ("MD2", "p", "VDD", "VDD", "SD2", "VDD", U[0], U[1], 1, "dummy unit, east end of the row"),
 ("RD1", "r", "VDD", "SD1", R[0], R[1], 1, "dummy resistor, west end of the resistor row D A A D"),
 ("RA1", "r", "VDD", "SA1", R[0], R[1], 1, "source resistor of MA1 (A)"),
 ("RA2", "r", "VDD", "SA2", R[0], R[1], 1, "source resistor of MA2 (A)"),
 ("RD2", "r", "VDD", "SD2", R[0], R[1], 1, "dummy resistor, east end"),
 ("MAC", "p", "OUT1", "VCP", "PA", "VDD", K[0], K[1], 1, "a1 cascode, as MP1C: Rout above 1 Gohm; narrow and short: its Cgd and its drain junction to the n-well carry VDD ripple onto X1 (about 3 fF)"),
 ("RVC", "r", "VDD", "SVC", "0.5u", P['lvcr'], 1, "VCP branch resistor, 1 Mohm: at 0.5 uA it drops about 0.3 V more than each mirror resistor; that difference is the units' Vds"),
 ("MVC", "p", "VCP", "VCP", "SVC", "VDD", P['wvc'], K[1], 1, "VCP diode, a replica of the cascodes at their current density (1/8 of MAC at 1/8 of its current), so that P1 and PA sit near SVC: each unit keeps V(RVC) - V(RP1A) across it whatever the cascodes' Vsg does over the corners; a long diode in strong inversion gains Vsg from slow to fast while the units lose it"),
 ("MNVC", "n", "NVC", "IB", "VSS", "VSS", P['wn'], P['ln'], 1, "VCP bias, one unit, 0.5 uA"),
 ("MNVCC", "n", "VCP", "VCB", "NVC", "VSS", "1u", "4u", 1, "VCP bias cascode: VCP follows VDD, and MNVC's Cgd and drain conductance carried that ripple onto IB, whose every copy then carried it"),
 ("MCP", "p", "VDD", "VCP", "VDD", "VDD", P['wcp'], P['wcp'], 1, "VCP decoupling to VDD: a PMOS gate, about 0.4 pF, so that VCP, P1 and PA follow VDD above the pole of the VCP branch. With VCP filtered to VSS, PA stood still while PG followed VDD, and the copy units' Cgd carried PG - PA onto OUT1 twice; without MCP OUT1 carries 0.11 uA/V at 2 MHz"),
]))
T.append(("Sink: the copy's DC is removed by a cascoded copy of MNS", [
 ("MO1", "n", "N1", "IB", "VSS", "VSS", P['wn'], P['ln'], NS, "OUT1 sink, as MNS: removes the DC of copy a1"),
 ("MO1C", "n", "OUT1", "VCN", "N1", "VSS", "10u", "2u", 1, "OUT1 sink cascode; VCN puts N1 near V(IN), so MO1 matches MNS"),
 ("MVN", "n", "VCN", "VCN", "SVN", "VSS", "1u", P['lvn'], 1, "VCN diode near the current density of MO1C; its length puts N1 at V(IN)"),
 ("RVN", "r", "SVN", "VSS", "0.5u", P['lvr'], 1, "as RVR at the same current: V(SVN) = the set point = V(IN), so the sinks see the Vds of MNS"),
 ("MPVN", "p", "VCN", "PB", "VDD", "VDD", "2u", "10u", 1, "VCN bias, about 0.25 uA"),
 ("MCN", "n", "VSS", "VCN", "VSS", "VSS", "10u", "10u", 1, "VCN decoupling: an NMOS gate to VSS, about 0.4 pF, against MPVN's drain junction and Cgd"),
]))
T.append(("Regulation amplifier: IN and the set point VR, each level-shifted by a matched PMOS follower in its own n-well, compared by a PMOS pair on an NMOS mirror. V(IN) follows the set point, not the devices' Vgs", [
 ("MPVR", "p", "VR", "PB", "VDD", "VDD", "2u", "10u", 1, "set-point current, about 0.25 uA from PB (tracks the bias current)"),
 ("RVR", "r", "VR", "VSS", "0.5u", P['lvr'], 1, "set-point resistor, %s: VR 0.20, 0.24 and 0.29 V at slow, tt and fast. IB x R rises with temperature as the sinks' Vdsat does, and stays under 0.3 V" % P['rvr']),
 ("CVR", "c", "VR", "VSS", P['wvr'], P['wvr'], 1, "set-point filter, about 1.2 pF, a pole near 150 kHz: the follower's gate and MPVR's drain carried VDD ripple onto VR (0.16 V/V at 2 MHz), and IN follows VR; it also filters RVR's noise"),
 ("MPLSB", "p", "LS", "PB", "VDD", "VDD", "2u", "10u", 1, "IN follower bias, about 0.25 uA"),
 ("MPLS", "p", "VSS", "IN", "LS", "LS", "20u", "1u", 1, "IN follower: LS = V(IN) + Vsg, about 0.8 V. Its n-well on LS: on VDD the body effect put 0.33 V/V of VDD ripple on LS and LSR, and the set-point follower's gate carried it back onto VR"),
 ("MPLRB", "p", "LSR", "PB", "VDD", "VDD", "2u", "10u", 1, "set-point follower bias, as MPLSB"),
 ("MPLR", "p", "VSS", "VR", "LSR", "LSR", "20u", "1u", 1, "set-point follower, matched to MPLS, n-well on LSR"),
 ("MPT", "p", "TL", "PB", "VDD", "VDD", "8u", "10u", 1, "pair tail, 4 PB units, about 1.0 uA; TL near 1.6 V"),
 ("MPR", "p", "DA", "LSR", "TL", "TL", P['wp'], P['lp'], 1, "pair, set-point side (mirror diode side), n-well on TL. A PMOS pair takes LS at 0.8 V and leaves LBA with NMOS loads, whose junctions sit on VSS; the PMOS loads of an NMOS pair carried VDD ripple onto LBA"),
 ("MPI", "p", "LBA", "LS", "TL", "TL", P['wp'], P['lp'], 1, "pair, IN side: IN up -> LBA down (the loop's inversion)"),
 ("MNL1", "n", "DA", "DA", "VSS", "VSS", "1u", "5u", 1, "pair load diode; small, so its mirror pole sits far above the loop's crossover"),
 ("MNL2", "n", "LBA", "DA", "VSS", "VSS", "1u", "5u", 1, "pair load, output LBA"),
 ("RZ", "r", "LBA", "LZ", "0.5u", P['lz'], 1, "zero of the regulation loop with CL, about 230 kohm, near 1.4 MHz: the loop gain flattens near 1 above 1.5 MHz, so that the input stays resistive there. Without it the inductive input peaks against the sensor's 2 pF: a1 at 2 MHz 1.13 times a1 at 5 kHz, HP at 2 MHz 1.97 dB at fast"),
 ("CL", "c", "LZ", "VSS", P['wc'], P['wc'], 1, "dominant pole of the regulation loop, about 0.5 pF, with the pair's gm: crossover near 3 MHz, phase margin above 100 deg, gain margin about 18 dB"),
]))
T.append(("Power-down: PD high, PDB low; every bias gate off, IN and OUT1 pulled to VSS, no DC path", [
 ("MSN1", "n", "IB", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: all NMOS bias gates to VSS"),
 ("MSN2", "n", "LBA", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: common gate off"),
 ("MSN3", "n", "IN", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: IN defined at VSS"),
 ("MSN4", "n", "OUT1", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: OUT1 defined at VSS"),
 ("MSN5", "n", "VCB", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: cascode gate VCB to VSS"),
 ("MSN6", "n", "LS", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: pair gate LS to VSS (a floating follower source left the pair on: 59 nA from DA to LBA)"),
 ("MSN7", "n", "LSR", "PD", "VSS", "VSS", "1u", "1u", 1, "power-down: pair gate LSR to VSS"),
 ("MSP1", "p", "PB", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: PMOS biases off"),
 ("MSP2", "p", "PG", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: mirror off"),
 ("MSP3", "p", "VCP", "PDB", "VDD", "VDD", "1u", "1u", 1, "power-down: cascode bias to VDD"),
]))

notes = ["khn_split: regulated common-gate input current splitter (the khn_biquad architecture, section 2).",
         "Isig into IN; OUT1 delivers -Isig with no DC of its own. The loop runs LBA -> LBB (joined in the parent).",
         "a1: one row D A A D of degenerated PMOS units (%s/%s over a %s x %s rppd), each unit and each resistor its own instance (own mismatch draw)." % (U + R),
         "Supply 11.5 uA at tt: two mirror branches of 4 uA and about 3.5 uA of biases and amplifier.",
         "VDD ripple: every node that reaches IN or OUT1 either follows VDD (PB, PG, VCP, P1, PA) or is held to VSS (VR, VCB, VCN, CG)."]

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
