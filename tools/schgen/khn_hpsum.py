"""Device table of khn_hpsum; writes xschem/khn_hpsum.sch.

Usage: python3 tools/schgen/khn_hpsum.py
"""
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_hpsum.sch'

ports = [("iopin","VDD"),("iopin","VSS"),("iopin","XHP"),("opin","HP"),
         ("ipin","VREF"),("ipin","IB"),("ipin","PD"),("ipin","PDB")]
# name, type (n/p), D, G, S, B, w, l, m, reason
devs = [
 ("MNB","n","IB","IB","VSS","VSS","8u","8u",4,"IB diode, 2 uA; same 8u/8u unit as the splitter"),
 ("MNPB","n","PB","IB","VSS","VSS","8u","8u",1,"PB branch, 0.5 uA"),
 ("MPPB","p","PB","PB","VDD","VDD","2u","20u",1,"PB diode, 0.5 uA; long: the DC sources are quiet and follow it"),
 ("MPS1","p","XHP","PB","VDD","VDD","17.6u","20u",1,"DC source into XHP: 8.8 x PB = 4.4 uA (2.4 uA at slow); XHP is low-ohmic, so no cascode is needed"),
 ("MPA","p","A","PB","VDD","VDD","2u","20u",1,"replica feed, 0.5 uA into node A"),
 ("MPF","p","VSS","VREF","A","VDD","4u","2u",1,"follower on VREF: A = VREF + Vsg; VREF sees a gate only"),
 ("MPR1","p","B","B","A","VDD","4u","2u",1,"as MPF at the same current: B = VREF"),
 ("MPR2","p","VG","VG","B","VDD","2u","1u",1,"replica of MPCG1 at 1/17.6 of its W and current: VG = VREF - Vsg(MPCG1)"),
 ("MNR","n","VG","IB","VSS","VSS","4u","8u",1,"replica chain sink, 0.25 uA (half unit; saturated at VG = 0.3 V)"),
 ("MPCG1","p","HP","VG","XHP","VDD","35.2u","1u",1,"common gate: holds XHP at VREF; gm about 60 uS (Rin about 16 kohm); passes DC + signal to HP"),
 ("MCL","n","VDD","B","XHP","VSS","1u","2u",1,"clamp: off while XHP sits at VREF; sources current when XHP falls a threshold below VREF"),
 ("MSN1","n","XHP","PD","VSS","VSS","1u","1u",1,"power-down: XHP to VSS"),
 ("MSN3","n","IB","PD","VSS","VSS","1u","1u",1,"power-down: NMOS bias gates to VSS"),
 ("MSN4","n","A","PD","VSS","VSS","1u","1u",1,"power-down: replica node A to VSS"),
 ("MSN5","n","B","PD","VSS","VSS","1u","1u",1,"power-down: clamp gate B to VSS, so the clamp cannot feed the XHP switch"),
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
