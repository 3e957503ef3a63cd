"""Device table of khn_hpsum; writes xschem/khn_hpsum.sch.

Usage: python3 tools/schgen/khn_hpsum.py [name=value ...]
  ws   width of the DC source MPS1          wcg  width of the common gate MPCG1
"""
import sys
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_hpsum.sch'

P = dict(ws='28.4u', wcg='108.8u')
for a in sys.argv[1:]:
    k, v = a.split('=')
    assert k in P, 'unknown knob ' + k
    P[k] = v

ports = [("iopin","VDD"),("iopin","VSS"),("iopin","XHP"),("opin","HP"),
         ("ipin","VREF"),("ipin","IB"),("ipin","PD"),("ipin","PDB")]
# name, type (n/p), D, G, S, B, w, l, m, reason
devs = [
 ("MNB","n","IB","IB","VSS","VSS","8u","8u",4,"IB diode, 2 uA; same 8u/8u unit as the splitter"),
 ("MNPB","n","PB","IB","VSS","VSS","4u","8u",1,"PB branch, half unit, 0.25 uA"),
 ("MPPB","p","PB","PB","VDD","VDD","2u","5u",1,"PB diode, 0.25 uA"),
 ("MPS1","p","XHP","PB","VDD","VDD",P["ws"],"5u",1,"DC source into XHP: 3.4 uA at tt, 2.4 uA at the lowest bias (0.72x) against the 2.07 uA HP peak of a 1 uA input; XHP is low-ohmic, so no cascode is needed"),
 ("MPA","p","A","PB","VDD","VDD","4u","5u",1,"replica feed, 0.5 uA into node A"),
 ("MPF","p","VSS","VREF","A","VDD","4u","2u",1,"follower on VREF: A = VREF + Vsg; VREF sees a gate only"),
 ("MPR1","p","B","B","A","VDD","4u","2u",1,"as MPF at the same current: B = VREF"),
 ("MPR2","p","VG","VG","B","VDD","8u","1u",1,"replica of MPCG1 at 1/13.6 of its W and current, in weak inversion, so that a current error moves VG little: VG = VREF - Vsg(MPCG1)"),
 ("MPD","p","ND","PB","VDD","VDD","2u","5u",1,"feed of the replica sink's diode, 0.25 uA from PB, as MPS1: the replica ratio holds over the bias"),
 ("MND","n","ND","ND","VSS","VSS","32u","2u",1,"diode of the replica sink at a low density (W/L 16)"),
 ("MNR","n","VG","ND","VSS","VSS","32u","2u",1,"replica sink, 0.25 uA in weak inversion: saturated at VG = 0.1 V (ss, 85 C, 3.0 V: VREF - Vsg with the body on VDD); an IB copy left triode there and XHP rose"),
 ("MPCG1","p","HP","VG","XHP","VDD",P["wcg"],"1u",1,"common gate: holds XHP at VREF; weak inversion, gm about 90 uS; passes DC + signal to HP"),
 ("MCL","n","VDD","B","XHP","VSS","1u","2u",1,"clamp: off while XHP sits at VREF; sources current when XHP falls a threshold below VREF"),
 ("MSN1","n","XHP","PD","VSS","VSS","1u","1u",1,"power-down: XHP to VSS"),
 ("MSN3","n","IB","PD","VSS","VSS","1u","1u",1,"power-down: NMOS bias gates to VSS"),
 ("MSN4","n","A","PD","VSS","VSS","1u","1u",1,"power-down: replica node A to VSS"),
 ("MSN5","n","B","PD","VSS","VSS","1u","1u",1,"power-down: clamp gate B to VSS, so the clamp cannot feed the XHP switch"),
 ("MSN6","n","ND","PD","VSS","VSS","1u","1u",1,"power-down: replica sink gate to VSS"),
 ("MSP1","p","PB","PDB","VDD","VDD","1u","1u",1,"power-down: DC sources off"),
]
notes = ["khn_hpsum: HP summing node XHP held at VREF by a PMOS common gate; HP = DC + the signal currents into XHP.",
 "VREF drives gates only.",
 "Power-down: PD high, PDB low; XHP pulled to VSS, every current off, no DC path."]

sch = Schematic('khn_hpsum', title='khn_hpsum', notes=notes, dx=900, dy=200, rows=10)
for kind, net in ports:
    sch.port(kind, net)
for name, typ, D, G, S, B, w, l, m, why in devs:
    add = sch.nmos if typ == 'n' else sch.pmos
    add(name, D, G, S, w, l, m, b=B, comment='%s: %s' % (name, why))
sch.write(OUT)
