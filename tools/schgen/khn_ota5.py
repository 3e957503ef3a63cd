"""Device table of khn_ota5; writes xschem/khn_ota5.sch.

Usage: python3 tools/schgen/khn_ota5.py [name=value ...]
  Knobs (defaults are the committed schematic):
  kp, kn   O_FB fingers on the P(B) and N(A) side, 10 = gain 1
  pf       PMOS mirror finger, w/l in um
  nfa, nfb NMOS mirror finger of the N(A) and N(B) diodes and their copies, w/l in um
  wire     estimated wire load of each mirror gate net, fF; 0 leaves every load out (the drawn core)
  gm       gm1 over gm2: the tail current and the pair's unit width, over those of khn_ota3
  kb       width of the IB diode, its tail and its sinks, over 2u/5u at 2 uA
  lvn      length of the VCN diode MVN, um          lvp  length of the VCP diode MVP1, um
  cb       fingers of the N(B) cascodes MNBC and MNINTC;  ca  of the N(A) diode cascode MNAC
"""
import sys
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_ota5.sch'

K = dict(kp='15', kn='16', pf='0.5/2.5', nfa='0.5/8', nfb='0.5/3', wire='0', gm='0.88', kb='4', lvn='16', lvp='7', cb='1', ca='3')
for a in sys.argv[1:]:
    k, v = a.split('=')
    assert k in K, 'unknown knob ' + k
    K[k] = v
KP, KN = int(K['kp']), int(K['kn'])
PF = tuple(x + 'u' for x in K['pf'].split('/'))
NFA = tuple(x + 'u' for x in K['nfa'].split('/'))
NFB = tuple(x + 'u' for x in K['nfb'].split('/'))
GM = float(K['gm'])
UNIT = ('%gu' % GM, '5u')
KB = float(K['kb'])
TAIL = '%gu' % (4 * GM * KB)
ITAIL = 4 * GM

notes = ['khn_ota5: OTA of the BP integrator. Diode-loaded NMOS pair, every output a cascoded mirror pair.',
         'Mirrors: each device is a multi-finger device of identical fingers: %s/%s PMOS, %s/%s for N(A), %s/%s for N(B);'
         % (PF + NFA + NFB),
         'a diode is 10 fingers at half the tail current, so a copy of k fingers has gain k/10.',
         'O_INT + = P(A)10 + N(B)10. O_FB - = P(B)%d + N(A)%d: b11 = %.2f.' % (KP, KN, (KP + KN) / 20),
         'O_BP + = P(A)16 - N(B)4: signal 0.8i + 0.2i = i, DC 1.2 x a diode\'s current (%.1f uA) sourced for its load.' % (0.6 * ITAIL),
         'Pair: four unit devices in the order A B B A at the bias core\'s current density.',
         'PD high: all gates to their rail, O_INT to VSS.']
sch = Schematic('khn_ota5', title='khn_ota5', notes=notes, dx=700, dy=200, rows=20)
for kind, net in [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'O_INT'),
                  ('opin', 'O_FB'), ('opin', 'O_BP'), ('ipin', 'IB'), ('ipin', 'PD'),
                  ('ipin', 'PDB')]:
    sch.port(kind, net)

n, p, f = sch.n, sch.p, sch.fingers

# input pair and tail
sch.pair_and_tail(UNIT, TAIL, 'tail %.2f uA, %.2f x IB: gm1 = %.2f gm2 puts f0 on the centre of the crossings while gm2/C2 sets BP(5k)' % (ITAIL, ITAIL / 2, GM),
                  '%s/%s at %.2f uA, the bias core\'s current density, so gm tracks 1/R' % (UNIT + (ITAIL / 4,)), ib_w='%gu' % (2 * KB))

# PMOS diode loads, wide-swing cascoded
sch.section('PMOS mirrors')
f('p', 'MPA', 'SA', 'DA', 'VDD', PF, 10, 'A-side diode, 10 fingers at %.2f uA: moderate inversion, about 1 %% a path and a 13 MHz node pole' % (ITAIL / 2))
f('p', 'MPAC', 'DA', 'VCP', 'SA', ('1u', '1u'), 4, 'diode cascode: the diode sees the Vsd of its copies')
f('p', 'MPB', 'SB', 'DB', 'VDD', PF, 10, 'B-side diode')
f('p', 'MPBC', 'DB', 'VCP', 'SB', ('1u', '1u'), 4, '')


def pout(tag, gate, out, k, c='', cas=('1u', '1u'), cf=4):
    f('p', 'MP' + tag, 'S' + tag, gate, 'VDD', PF, k, c)
    f('p', 'MP' + tag + 'C', out, 'VCP', 'S' + tag, cas, cf, '')


def nout(tag, gate, out, k, c='', cas=('1u', '1u'), cf=2):
    f('n', 'MN' + tag, 'T' + tag, gate, 'VSS', NFA if gate == 'NA' else NFB, k, c)
    f('n', 'MN' + tag + 'C', out, 'VCN', 'T' + tag, cas, cf, '')


pout('FDA', 'DA', 'NA', 10, 'feed of NMOS diode NA, 1 x I(A)')
pout('FDB', 'DB', 'NB', 10, 'feed of NMOS diode NB, 1 x I(B)')
pout('INT', 'DA', 'O_INT', 10, 'O_INT +: P(A) x1; its cascode is long for Rout at X2, at the W/L of the others', ('3u', '3u'), 4)
pout('FB', 'DB', 'O_FB', KP, 'O_FB -: P(B) x kp/10; kp and kn set b11 in steps of 0.05')
pout('BP', 'DA', 'O_BP', 16, 'O_BP +: P(A) x1.6')

# NMOS diodes and their copies
sch.section('NMOS mirrors')
f('n', 'MNA', 'TNA', 'NA', 'VSS', NFA, 10, 'NMOS diode A, 10 fingers at %.2f uA; N(A) feeds only O_FB, outside the integrator loop, so its fingers are long for matching (b11)' % (ITAIL / 2))
f('n', 'MNAC', 'NA', 'VCN', 'TNA', ('1u', '1u'), int(K['ca']), 'diode cascode')
f('n', 'MNB', 'TNB', 'NB', 'VSS', NFB, 10, 'NMOS diode B: N(B) carries O_INT inside the loop, so its fingers are short for a high pole')
f('n', 'MNBC', 'NB', 'VCN', 'TNB', ('1u', '1u'), int(K['cb']), '')
nout('INT', 'NB', 'O_INT', 10, 'O_INT +: N(B) x1', ('3u', '3u'), int(K['cb']))
nout('FB', 'NA', 'O_FB', KN, 'O_FB -: N(A) x kn/10; its cascode scaled with it', cf=round(int(K['ca']) * KN / 10))
f('n', 'MNBP', 'O_BP', 'NB', 'VSS', NFB, 4, 'O_BP +: N(B) x0.4, no cascode: the BP load diode holds O_BP near 0.8 V, below a cascode\'s headroom, and its 50 kohm makes Rout moot')

# cascode gate bias
sch.section('Cascode biases')
f('n', 'MCN', 'VSS', 'VCN', 'VSS', ('6.7u', '10u'), 3, 'VCN held to VSS, about 0.9 pF of NMOS gate: its wiring runs beside the PMOS cascode biases, which follow VDD, and VCN must not (0.17 V/V of VDD ripple at 2 MHz on the extracted core without it; HP ripple 0.36 against 0.33 uA/V at tt)')
f('p', 'MVN1', 'VCN', 'DA', 'VDD', PF, 1, 'VCN source: a finger of A and one of B, %.2f uA, signal cancels' % (ITAIL / 10))
f('p', 'MVN2', 'VCN', 'DB', 'VDD', PF, 1, '')
n('MVN', 'VCN', 'VCN', 'VSS', '0.5u', K['lvn'] + 'u', 1, 'VCN diode: about 1.2 V, 0.4 V across the NMOS mirrors')
n('MVP', 'VCP', 'IB', 'VSS', '%gu' % (0.5 * KB), '5u', 1, 'VCP sink: 0.5 uA from IB')
p('MVP1', 'VCP', 'VCP', 'VDD', '0.5u', K['lvp'] + 'u', 1, 'VCP diode: about VDD - 1.3 V, 0.4 V across the PMOS mirrors')

# power-down switches
sch.section('Power-down')
for net in ['IB', 'NA', 'NB', 'VCN', 'O_INT']:
    n('MSW' + net.replace('_', ''), net, 'PD', 'VSS', '1u', '1u', 1, 'PD: pulls %s to VSS' % net)
for net in ['DA', 'DB', 'VCP']:
    p('MSP' + net, net, 'PDB', 'VDD', '1u', '1u', 1, 'PDB: pulls %s to VDD' % net)

# wire loads until the core is extracted
wire = K['wire']
if float(wire) > 0:
    sch.spice(['xwda DA VSS cparasitic C=%sf' % wire, 'xwdb DB VSS cparasitic C=%sf' % wire,
               'xwna NA VSS cparasitic C=%sf' % wire, 'xwnb NB VSS cparasitic C=%sf' % wire,
               'xwvcp VCP VSS cparasitic C=10f', 'xwvcn VCN VSS cparasitic C=10f', 'xwtail TAIL VSS cparasitic C=5f'],
              'Estimated wire loads of the gate nets that span the mirror rows, until the core is extracted')

sch.write(OUT)
