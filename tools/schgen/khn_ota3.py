"""Device table of khn_ota3; writes xschem/khn_ota3.sch.

Usage: python3 tools/schgen/khn_ota3.py [name=value ...]
  Knobs (defaults are the committed schematic):
  pf       PMOS finger of the A-side mirrors, w/l in um
  pu, nu   finger of the B-side P diode and O_FB copy, and of the N(A) diode and copy, w/l in um
  lvpb     length of the VCPB diode MVPB1, um
  kb       width of the IB diode, its tail and its sinks, over 2u/5u at 2 uA
  wire     estimated wire load of each mirror gate net, fF; 0 leaves every load out (the drawn core)
"""
import sys
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_ota3.sch'

K = dict(pf='0.5/2.5', pu='3/5', nu='2/16', wire='0', kb='4', lvpb='12')
for a in sys.argv[1:]:
    k, v = a.split('=')
    assert k in K, 'unknown knob ' + k
    K[k] = v
PF = tuple(x + 'u' for x in K['pf'].split('/'))
MP = tuple(x + 'u' for x in K['pu'].split('/'))
MN = tuple(x + 'u' for x in K['nu'].split('/'))
UNIT = ('1u', '5u')
KB = float(K['kb'])

notes = ['khn_ota3: OTA of the LP integrator. Diode-loaded NMOS pair, cascoded mirror outputs.',
         'O_FB - = P(B) + N(A), gain b21 = 1. Its diodes DB (PMOS) and NA (NMOS) carry',
         '5.5 uA: 2 uA of the pair plus 3.5 uA of added DC that one device MX carries from DB into NA, so O_FB keeps zero DC.',
         'B side: the DB diode and the O_FB copy are multi-finger devices of 4 fingers %s/%s (PMOS) and %s/%s (NMOS).' % (MP + MN),
         'A side: multi-finger devices of %s/%s fingers, 10 fingers at 2 uA. O_LP + = P(A) x2: 4 uA DC sourced for its load.' % PF,
         'Pair: four unit devices 1u/5u at 1 uA in the order A B B A. PD high: gates to rails, O_FB to VSS.']
sch = Schematic('khn_ota3', title='khn_ota3', notes=notes, dx=700, dy=200, rows=20)
for kind, net in [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'O_FB'),
                  ('opin', 'O_LP'), ('ipin', 'IB'), ('ipin', 'PD'), ('ipin', 'PDB')]:
    sch.port(kind, net)

n, p, f = sch.n, sch.p, sch.fingers

# input pair and tail
sch.pair_and_tail(UNIT, '%gu' % (4 * KB), 'tail 4 uA = 2 x IB, two fingers of the IB diode',
                  '1u/5u at 1 uA as the bias core\'s unit, so gm tracks 1/R', ib_w='%gu' % (2 * KB))

# A side: fast multi-finger mirrors
sch.section('A side')
f('p', 'MPA', 'SA', 'DA', 'VDD', PF, 10, 'A-side diode, 10 fingers at 2 uA')
f('p', 'MPAC', 'DA', 'VCPA', 'SA', ('1u', '1u'), 4, 'diode cascode, on its own bias VCPA')
f('p', 'MPFD', 'SFD', 'DA', 'VDD', PF, 10, 'feed of NA: P(A) x1')
f('p', 'MPFDC', 'NA', 'VCPA', 'SFD', ('1u', '1u'), 4, '')
f('p', 'MPLP', 'SLP', 'DA', 'VDD', PF, 20, 'O_LP +: P(A) x2 = 2i signal, 4 uA DC for its load (3.1 uA at slow)')
f('p', 'MPLPC', 'O_LP', 'VCPA', 'SLP', ('1u', '1u'), 8, '')

# B side: matched PMOS array, diode DB at 5.5 uA
sch.section('B side')
p('MX', 'NA', 'VGX', 'DB', '12u', '4u', 1, 'added DC: 3.5 uA out of DB into NA; one device, so the DC and its noise enter both diodes alike and cancel at O_FB; strong inversion, so its gm takes a third of the DB signal at most, and its Vsg leaves the replica stack room at 3.0 V')
n('MXS', 'VGX', 'IB', 'VSS', '%gu' % KB, '10u', 1, 'replica sink 0.5 uA from IB')
p('MXR1', 'SXR', 'SXR', 'VDD', '1u', '5u', 1, 'replica of a DB finger at its density (0.5 uA in 1u against 1.4 uA in 3u): SXR sits where the MX source sits')
p('MXR2', 'VGX', 'VGX', 'SXR', '1.5u', '4u', 1, 'replica of MX at 1/8: MX carries about 3.5 uA')
f('p', 'MCX', 'VDD', 'VGX', 'VDD', ('4u', '10u'), 2, 'VGX held to VDD, about 0.35 pF of PMOS gate: MX\'s Vsg must not move with VDD ripple, whose DC path through DB and NA cancels at O_FB only at low frequency (0.79 against 0.53 uA/V into X1 at 2 MHz on the extracted core)')
f('p', 'MPB', 'SB', 'DB', 'VDD', MP, 4, 'B-side diode, 4 fingers at 1.4 uA')
f('p', 'MPBC', 'DB', 'VCPB', 'SB', ('2u', '1u'), 4, 'cascode of the DB diode, 5.5 uA, on its own bias VCPB')
f('p', 'MPFB', 'SPFB', 'DB', 'VDD', MP, 4, 'O_FB P copy: P(B) x1')
f('p', 'MPFBC', 'O_FB', 'VCPB', 'SPFB', ('2u', '1u'), 4, 'O_FB P cascode')
f('n', 'MNA', 'TA', 'NA', 'VSS', MN, 4, 'N(A) diode, 4 fingers at 1.4 uA: long for a low gm/ID')
f('n', 'MNAC', 'NA', 'VCN', 'TA', ('2u', '1u'), 2, 'cascode of the NA diode, 5.5 uA')
f('n', 'MNFB', 'TNFB', 'NA', 'VSS', MN, 4, 'O_FB N copy: N(A) x1')
f('n', 'MNFBC', 'O_FB', 'VCN', 'TNFB', ('2u', '1u'), 2, 'O_FB N cascode')

# cascode biases
sch.section('Cascode biases')
f('n', 'MCN', 'VSS', 'VCN', 'VSS', ('6.7u', '10u'), 3, 'VCN held to VSS, about 0.9 pF of NMOS gate: its wiring runs beside the PMOS cascode biases, which follow VDD, and VCN must not (0.17 V/V of VDD ripple at 2 MHz on the extracted core without it; HP ripple 0.36 against 0.33 uA/V at tt)')
p('MVN1', 'VCN', 'VCPA', 'VDD', '0.5u', '8u', 1, 'VCN source: a copy of the VCPA diode, 0.5 uA')
n('MVN2', 'VCN', 'VCN', 'VCX', '4u', '1u', 1, 'VCN stack top: about a cascode Vgs')
n('MVN3', 'VCX', 'VCX', 'VSS', *MN, 1, 'VCN stack bottom: an N(A) finger, so VCN tracks its Vgs')
n('MVPA', 'VCPA', 'IB', 'VSS', '%gu' % (0.5 * KB), '5u', 1, 'VCPA sink: 0.5 uA from IB')
p('MVPA1', 'VCPA', 'VCPA', 'VDD', '0.5u', '8u', 1, 'VCPA diode: about VDD - 1.3 V, 0.4 V across the A-side mirrors')
n('MVPB', 'VCPB', 'IB', 'VSS', '%gu' % (0.5 * KB), '5u', 1, 'VCPB sink: 0.5 uA from IB')
p('MVPB1', 'VCPB', 'VCPB', 'VDD', '0.5u', K['lvpb'] + 'u', 1, 'VCPB diode: about VDD - 1.6 V, for the B-side P mirror')

# power-down switches
sch.section('Power-down')
for net in ['IB', 'NA', 'VCN', 'O_FB']:
    n('MSW' + net.replace('_', ''), net, 'PD', 'VSS', '1u', '1u', 1, 'PD: pulls %s to VSS' % net)
for net in ['DA', 'DB', 'VCPA', 'VCPB', 'VGX']:
    p('MSP' + net, net, 'PDB', 'VDD', '1u', '1u', 1, 'PDB: pulls %s to VDD' % net)

# wire loads until the core is extracted
wire = K['wire']
if float(wire) > 0:
    sch.spice(['xwda DA VSS cparasitic C=%sf' % wire, 'xwdb DB VSS cparasitic C=%sf' % wire,
               'xwna NA VSS cparasitic C=%sf' % wire, 'xwvcpa VCPA VSS cparasitic C=10f',
               'xwvcpb VCPB VSS cparasitic C=10f', 'xwvcn VCN VSS cparasitic C=10f', 'xwtail TAIL VSS cparasitic C=5f'],
              'Estimated wire loads of the gate nets that span the mirror rows, until the core is extracted')

sch.write(OUT)
