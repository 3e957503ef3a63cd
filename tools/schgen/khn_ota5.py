"""Device table of khn_ota5; writes xschem/khn_ota5.sch.

Usage: python3 tools/schgen/khn_ota5.py [K]
  K  O_FB / O_HP units, 20 = gain 1 (default 26, the committed schematic)
"""
import argparse
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_ota5.sch'

ap = argparse.ArgumentParser(description='write xschem/khn_ota5.sch')
ap.add_argument('K', nargs='?', type=int, default=26, help='O_FB / O_HP units, 20 = gain 1 (default 26)')
K = ap.parse_args().K   # O_FB / O_HP units (20 = gain 1)

UP = ('0.5u', '1u'); UN = ('0.5u', '1u'); CASI = ('1.5u', '3u')            # unit devices of the mirrors, 0.1 uA each
notes = ['khn_ota5: OTA of the BP integrator. Diode-loaded NMOS pair, every output a cascoded mirror pair.',
         'Units: mirror unit = 0.5u/1u at 0.1 uA; a PMOS or NMOS diode of 20 units carries 2 uA = gain 1.',
         'O_INT + = P(A)20 + N(B)20. O_FB - = O_HP - = P(B)K + N(A)K with K = %d: b11 = b14 = %.2f.' % (K, K/20.),
         'O_BP + = P(A)32 - N(B)8: signal 1.6i + 0.4i = 2i, DC 3.2 - 0.8 = 2.4 uA sourced for its load.',
         'PD high: all gates to their rail, O_INT to VSS.',
         'NMOS diodes NA, NB: 20 units fed 1:1 (2 uA), not 5 units at 0.5 uA copied x4: their noise and the feeds\' reaches the outputs at half (BP noise at tt 8.3 -> 4.8 nA with the bias VREF cap).']
sch = Schematic('khn_ota5', title='khn_ota5', notes=notes, dx=700, dy=200, rows=20)
for kind, net in [('iopin','VDD'),('iopin','VSS'),('ipin','INP'),('ipin','INN'),('opin','O_INT'),('opin','O_FB'),
                  ('opin','O_BP'),('opin','O_HP'),('ipin','IB'),('ipin','PD'),('ipin','PDB')]:
    sch.port(kind, net)


n = sch.n
p = sch.p


n('MB', 'IB', 'IB', 'VSS', '2u', '5u', 1, 'IB diode, the unit device 2u/5u at 2 uA')
n('MT', 'TAIL', 'IB', 'VSS', '2u', '5u', 2, 'tail 4 uA = 2 x IB')
n('M1', 'DA', 'INP', 'TAIL', '2u', '5u', 1, 'pair, unit device at 2 uA: gm 11.5 uS, same density as the bias core')
n('M2', 'DB', 'INN', 'TAIL', '2u', '5u', 1, 'pair, INN side')
# PMOS diode loads, wide-swing cascoded (diode gate on the cascode drain)
p('MPA', 'SA', 'DA', 'VDD', *UP, 20, 'A-side diode, 20 units at 2 uA, gm 26 uS: pole near 30 MHz')
p('MPAC', 'DA', 'VCP', 'SA', *UP, 20, 'diode cascode: diode sees the same Vsd as its copies')
p('MPB', 'SB', 'DB', 'VDD', *UP, 20, 'B-side diode')
p('MPBC', 'DB', 'VCP', 'SB', *UP, 20, '')
def pout(tag, gate, out, m, c='', cas=UP, cc=''):
    p('MP' + tag, 'S' + tag, gate, 'VDD', *UP, m, c); p('MP' + tag + 'C', out, 'VCP', 'S' + tag, *cas, m, cc)
def nout(tag, gate, out, m, c='', cas=UN, cc=''):
    n('MN' + tag, 'T' + tag, gate, 'VSS', *UN, m, c); n('MN' + tag + 'C', out, 'VCN', 'T' + tag, *cas, m, cc)
# feeds of the NMOS diodes: 20 units = 2 uA each, gain 1 (a 5-unit feed copied x4 made the N paths the largest BP noise)
pout('FDA', 'DA', 'NA', 20, 'feed of NMOS diode NA, 1 x I(A): the x4 of a 0.25 feed doubled its noise at the outputs')
pout('FDB', 'DB', 'NB', 20, 'feed of NMOS diode NB, 1 x I(B)')
n('MNA', 'TNA', 'NA', 'VSS', *UN, 20, 'NMOS diode A, 20 units at 2 uA; copies of 20 units = gain 1; pole 4x higher than 5 units, so less excess phase (K 28 -> 26)')
n('MNAC', 'NA', 'VCN', 'TNA', *UN, 20, 'diode cascode')
n('MNB', 'TNB', 'NB', 'VSS', *UN, 20, 'NMOS diode B, 20 units at 2 uA: its noise reaches O_INT and O_BP at gain 1, not 4')
n('MNBC', 'NB', 'VCN', 'TNB', *UN, 20, '')
pout('INT', 'DA', 'O_INT', 20, 'O_INT +: P(A) x1', CASI, 'long cascode: Rout at X2')
nout('INT', 'NB', 'O_INT', 20, 'O_INT +: N(B) x1', CASI, 'long cascode: Rout at X2')
pout('FB', 'DB', 'O_FB', K, 'O_FB -: P(B) x K/20, K steps of 0.05; K = 26 gives Q 1.98 at tt (phase of the 1:1 N paths)')
nout('FB', 'NA', 'O_FB', K, 'O_FB -: N(A) x K/20')
pout('HP', 'DB', 'O_HP', K, 'O_HP -: same units as O_FB')
nout('HP', 'NA', 'O_HP', K, 'O_HP -: N(A) x K/20')
pout('BP', 'DA', 'O_BP', 32, 'O_BP +: P(A) x1.6')
nout('BP', 'NB', 'O_BP', 8, 'O_BP +: N(B) x0.4; net DC 2.4 uA sourced')
# cascode gate bias
p('MVN1', 'VCN', 'DA', 'VDD', *UP, 2, 'VCN source: 2 units of A + 2 of B, 0.4 uA, signal cancels')
p('MVN2', 'VCN', 'DB', 'VDD', *UP, 2, '')
n('MVN', 'VCN', 'VCN', 'VSS', '0.5u', '10u', 1, 'VCN diode: about 1.0 V, leaves 0.3 V on the NMOS mirrors')
n('MVP', 'VCP', 'IB', 'VSS', '0.5u', '5u', 1, 'VCP sink: 0.5 uA from IB')
p('MVP1', 'VCP', 'VCP', 'VDD', '0.5u', '4u', 1, 'VCP diode: VDD - 1.05 V, leaves 0.3 V on the PMOS mirrors')
# power-down switches
for net in ['IB', 'NA', 'NB', 'VCN', 'O_INT']:
    n('MSW' + net.replace('_', ''), net, 'PD', 'VSS', '1u', '1u', 1, 'PD: pulls %s to VSS' % net)
for net in ['DA', 'DB', 'VCP']:
    p('MSP' + net, net, 'PDB', 'VDD', '1u', '1u', 1, 'PDB: pulls %s to VDD' % net)

sch.write(OUT)
