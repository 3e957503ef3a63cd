"""Device table of khn_ota3; writes xschem/khn_ota3.sch.

Usage: python3 tools/schgen/khn_ota3.py
"""
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_ota3.sch'

UP = ('0.5u', '1u')                 # small mirror unit (A side, O_LP), 0.1 uA
MP = ('2u', '5u'); MN = ('1u', '16u')   # matched units, 1.5 uA each
notes = ['khn_ota3: OTA of the LP integrator. Diode-loaded NMOS pair, cascoded mirror outputs.',
         'O_FB - and O_HP - = P(B) + N(A): the matched pair b21, b23. Their diodes DB (PMOS) and NA (NMOS) carry',
         '5.5 uA: 2 uA of the pair plus 3.5 uA of added DC that one device MX carries from DB into NA, so the outputs keep zero DC.',
         'P array, one row, each unit its own instance: DUM D F H H F D D F H H F D DUM (D diode, F O_FB, H O_HP).',
         'N array, same order: DUM D F H H F D D F H H F D DUM.',
         'O_LP + = P(A) x2 + 0.5 uA DC from VBP: 4.5 uA DC sourced for its load. PD high: gates to rails, O_FB to VSS.']
sch = Schematic('khn_ota3', title='khn_ota3', notes=notes, dx=700, dy=200, rows=20)
for kind, net in [('iopin','VDD'),('iopin','VSS'),('ipin','INP'),('ipin','INN'),('opin','O_FB'),('opin','O_LP'),
                  ('opin','O_HP'),('ipin','IB'),('ipin','PD'),('ipin','PDB')]:
    sch.port(kind, net)


n = sch.n
p = sch.p


n('MB', 'IB', 'IB', 'VSS', '2u', '5u', 1, 'IB diode, the unit device 2u/5u at 2 uA')
n('MT', 'TAIL', 'IB', 'VSS', '2u', '5u', 2, 'tail 4 uA = 2 x IB')
n('M1', 'DA', 'INP', 'TAIL', '2u', '5u', 1, 'pair, unit device at 2 uA: gm 11.5 uS')
n('M2', 'DB', 'INN', 'TAIL', '2u', '5u', 1, 'pair, INN side')
# A side: small and fast
p('MPA', 'SA', 'DA', 'VDD', *UP, 20, 'A-side diode, 20 units at 2 uA')
p('MPAC', 'DA', 'VCP', 'SA', *UP, 20, 'diode cascode')
p('MPFD', 'SFD', 'DA', 'VDD', *UP, 20, 'feed of NA: P(A) x1')
p('MPFDC', 'NA', 'VCP', 'SFD', *UP, 20, '')
p('MPLP', 'SLP', 'DA', 'VDD', *UP, 40, 'O_LP +: P(A) x2 = 2i signal, 4 uA DC')
p('MPLPC', 'O_LP', 'VCP', 'SLP', *UP, 40, '')
# B side: matched PMOS array, diode DB at 6 uA
p('MX', 'NA', 'VGX', 'DB', '4u', '4u', 1, 'added DC: 3.5 uA out of DB into NA; one device, so the DC and its noise enter both diodes alike and cancel at O_FB, O_HP; low gm/ID: its gm takes little of the DB signal')
n('MXS', 'VGX', 'IB', 'VSS', '1u', '5u', 1, 'replica sink 1 uA from IB')
p('MXR1', 'SXR', 'SXR', 'VDD', '1.4u', '5u', 1, 'replica of a DB unit at its density: SXR sits where the MX source sits')
p('MXR2', 'VGX', 'VGX', 'SXR', '1u', '4u', 1, 'replica of MX at 1/4: MX carries about 3.5 uA')
p('MPBC', 'DB', 'VCP', 'SB', '8u', '1u', 1, 'cascode of the DB diode, 6 uA')
p('MPFBC', 'O_FB', 'VCP', 'SPFB', '8u', '1u', 1, 'O_FB P cascode')
p('MPHPC', 'O_HP', 'VCP', 'SPHP', '8u', '1u', 1, 'O_HP P cascode')
order = 'DFHHFDDFHHFD'
sch.unit_array('p', 'MP', order, {'D': 'SB', 'F': 'SPFB', 'H': 'SPHP'}, 'DB', MP,
               {'D': 'DB diode unit', 'F': 'O_FB P unit', 'H': 'O_HP P unit'}, ', 2u/5u at 1.4 uA', 'VDD')
# N side: NA fed by P(A) x1 and 4 uA from VBP
n('MNAC', 'NA', 'VCN', 'TA', '4u', '1u', 1, 'cascode of the NA diode, 6 uA')
n('MNFBC', 'O_FB', 'VCN', 'TNFB', '4u', '1u', 1, 'O_FB N cascode')
n('MNHPC', 'O_HP', 'VCN', 'TNHP', '4u', '1u', 1, 'O_HP N cascode')
sch.unit_array('n', 'MN', order, {'D': 'TA', 'F': 'TNFB', 'H': 'TNHP'}, 'NA', MN,
               {'D': 'NA diode unit', 'F': 'O_FB N unit', 'H': 'O_HP N unit'}, ', 1u/16u at 1.4 uA, gm/ID 2.9', 'VSS')
# bias
n('MVB', 'VBP', 'IB', 'VSS', '1u', '5u', 1, 'VBP sink: 1 uA from IB')
p('MVBD', 'VBP', 'VBP', 'VDD', '1u', '5u', 2, 'VBP diode, 1 uA')
p('MPLPX', 'O_LP', 'VBP', 'VDD', '1u', '5u', 1, 'O_LP: 0.5 uA more DC for its load')
p('MVN1', 'VCN', 'VBP', 'VDD', '1u', '5u', 1, 'VCN source 0.5 uA')
n('MVN2', 'VCN', 'VCN', 'VCX', '4u', '1u', 1, 'VCN stack top: about a cascode Vgs')
n('MVN3', 'VCX', 'VCX', 'VSS', *MN, 1, 'VCN stack bottom: a matched unit, VCN tracks its Vgs')
n('MVP', 'VCP', 'IB', 'VSS', '0.5u', '5u', 1, 'VCP sink: 0.5 uA from IB')
p('MVP1', 'VCP', 'VCP', 'VDD', '0.5u', '16u', 1, 'VCP diode: VDD - 1.4 V')
for net in ['IB', 'NA', 'VCN', 'O_FB']:
    n('MSW' + net.replace('_', ''), net, 'PD', 'VSS', '1u', '1u', 1, 'PD: pulls %s to VSS' % net)
for net in ['DA', 'DB', 'VCP', 'VBP', 'VGX']:
    p('MSP' + net, net, 'PDB', 'VDD', '1u', '1u', 1, 'PDB: pulls %s to VDD' % net)

sch.write(OUT)
