"""Device table of khn_bias; writes xschem/khn_bias.sch.

Usage: python3 tools/schgen/khn_bias.py [LU]
  LU  length of every core rppd unit (default 6.68u, the committed schematic)
"""
import argparse
from pathlib import Path

from schgen import Schematic

OUT = Path(__file__).resolve().parents[2] / 'xschem' / 'khn_bias.sch'

ap = argparse.ArgumentParser(description='write xschem/khn_bias.sch')
ap.add_argument('LU', nargs='?', default='6.68u', help='rppd unit length (default 6.68u)')
args = ap.parse_args()
LU = args.LU
RVS_L, RVT_L, RVB_L = '655u', '2126u', '2658u'   # VREF branch rppd lengths, 0.5u wide

HDR = {
 'core': 'Cascoded beta multiplier (constant gm): MN1 : MN2 = 1 : 4, R in MN2 source, PMOS cascoded mirror on top. 2.00 uA at tt in each branch; gm(MN1) = 11.5 uS = 0.81/R (simulated; moderate inversion and MN2 body effect), 0.80 to 0.83/R over the corners',
 'res': 'Core resistor R, 24 equal rppd units: R(code) = (17 + 4 (1-b2) + 2 (1-b1) + (1-b0)) units + Ron of the closed switches. Code 100 = R_nom = 20 units + Ron(MSW2). Each code step is -1 unit + Ron(MSW0), -4.9 % of R_nom: higher code, lower R, higher current and gm, higher f0. Table, R (effective, V(rs)/I, simulated at tt) and IB: 000 84.8 k 1.50 uA, 001 81.3 k 1.60 uA, 010 77.9 k 1.72 uA, 011 74.4 k 1.85 uA, 100 71.0 k 2.00 uA, 101 67.5 k 2.17 uA, 110 64.1 k 2.37 uA, 111 60.6 k 2.60 uA',
 'aux': 'Cascode biases, 0.5 uA each, from a PMOS copy (MP5) and an NMOS copy (MN6); the cascode biases take no cascode themselves, so no zero-current lock between NC and PC',
 'vref': 'VREF = 1.8 Vgs(MNV) + I RVS, referred to VSS: a cascoded 1 uA copy into RVS over a Vgs multiplier (MNV, RVT, RVB). 1.529 V at tt, 1.580 at slow, 1.501 at fast, 1.398 to 1.699 V over the crossings (bias_dc). The Vth term falls with temperature and the I R term, 1/(K R), rises; in ss both rise (Vth up, K down), which sets the 0.30 V spread. VREF follows the trim code through I: 1.378 V at 000, 1.687 V at 111 (tt). No DC path while EN = 0 (the copy is off)',
 'out': 'Outputs: four cascoded PMOS copies, 2.0 uA each, sourced into each block IB diode',
 'logic': 'EN (0/VDD) -> PD (VDD while EN = 0) -> PDB (VSS while EN = 0): HV inverters',
 'pd': 'Power-down: while EN = 0 every mirror and copy is off, no current through any resistor; leakage only',
 'start': 'Start-up: ST held at VSS while EN = 0; the PDB rise couples ST up through CS, MS1A/MS1B kick the core and MSV precharges VREF, MS2A/MS2B discharge ST once NG and NC are up. MSU holds ST up while VREF is at VSS, so that the zero-current state is no DC operating point; once up it draws at most 1 nA',
}

sch = Schematic('khn_bias', title='khn_bias')
for kind, net in [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'EN'), ('ipin', 'TRIM2'), ('ipin', 'TRIM1'),
                  ('ipin', 'TRIM0'), ('opin', 'VREF'), ('opin', 'IB_SPLIT'), ('opin', 'IB5'), ('opin', 'IB3'),
                  ('opin', 'IB_HPSUM'), ('opin', 'PD'), ('opin', 'PDB')]:
    sch.port(kind, net)


def n(name, d, g, s, w, l, m=1, c=''):
    sch.nmos(name, d, g, s, w, l, m, comment=c)


def p(name, d, g, s, w, l, m=1, c=''):
    sch.pmos(name, d, g, s, w, l, m, comment=c)


def r(name, a, b, c='', l=None):
    sch.rppd(name, a, b, w='0.5e-6', l=l or LU, comment=c)


sch.section(HDR['core'])
n('MN1', 'n1', 'NG', 'VSS', '2u', '5u', c='MN1: the unit device 2u/5u at 2.0 uA, same as one OTA input device: gm(MN1) tracks 1/R')
n('MN3', 'NG', 'NC', 'n1', '4u', '2u', c='MN3: cascode of MN1, wide and short for a low Vgs; MN1 gate from its drain (wide-swing diode)')
for k in 'ABCD':
    n('MN2' + k, 'n2', 'NG', 'rs', '2u', '5u',
      c=f'MN2{k}: one of four unit devices, K = 4 against MN1; separate instances so that each mismatches')
n('MN4', 'PG', 'NC', 'n2', '4u', '2u', c='MN4: cascode of MN2, as MN3, so that MN1 and MN2 see near drain voltages')
p('MP1', 'p1', 'PG', 'VDD', '2u', '5u', 2, c='MP1: PMOS unit 2u/5u is 1 uA; m=2 for 2 uA; long for mirror accuracy')
p('MP3', 'NG', 'PC', 'p1', '2u', '2u', 2, c='MP3: PMOS cascode of MP1, gate PC')
p('MP2', 'p2', 'PG', 'VDD', '2u', '5u', 2, c='MP2: as MP1; with MP4 the PMOS diode (gate PG from MP4 drain)')
p('MP4', 'PG', 'PC', 'p2', '2u', '2u', 2, c='MP4: PMOS cascode of MP2')

sch.section(HDR['res'])
nodes = ['rs'] + [f'r{k}' for k in range(1, 17)] + ['ra']
for k in range(17):
    r(f'R{k+1}', nodes[k], nodes[k+1], c=f'R{k+1}: base unit' if k else
      'R1..R17: base 17 units; every unit rppd w 0.5u l ' + LU + ' = 3.5 kohm at tt, one layout unit for ratio match')
seg = ['ra', 'q1', 'q2', 'q3', 'rb']
for k in range(4):
    r(f'R{18+k}', seg[k], seg[k+1], c='R18..R21: 4 units (20 %), shorted by MSW2 when TRIM2 = 1' if k == 0 else f'R{18+k}: TRIM2 segment unit')
r('R22', 'rb', 'q4', c='R22..R23: 2 units (10 %), shorted by MSW1 when TRIM1 = 1')
r('R23', 'q4', 'rc', c='R23: TRIM1 segment unit')
r('R24', 'rc', 'VSS', c='R24: 1 unit (5 %), shorted by MSW0 when TRIM0 = 1')
n('MSW2', 'ra', 'TRIM2', 'rb', '4u', '0.45u', c='MSW2: Ron about 4x that of MSW0 (binary Ron weights keep the code steps equal); Ron is in R_nom at code 100')
n('MSW1', 'rb', 'TRIM1', 'rc', '8u', '0.45u', c='MSW1: Ron about 2x that of MSW0')
n('MSW0', 'rc', 'TRIM0', 'VSS', '16u', '0.45u', c='MSW0: source on VSS, gate at VDD: Ron about 80 ohm, small against the 3.5 kohm unit')

sch.section(HDR['aux'])
p('MP5', 'NC', 'PG', 'VDD', '2u', '10u', 1, c='MP5: 0.5 uA copy (twice the unit length) into the NMOS cascode bias diode MN5')
n('MN5', 'NC', 'NC', 'VSS', '1u', '48u', c='MN5: weak diode, NC 1.33 V at tt: MN1 and MN2 at least 130 mV into saturation at tt, slow, fast and ss 85 C 3.0 V (bias_dc)')
n('MN6', 'PC', 'NG', 'VSS', '1u', '10u', c='MN6: quarter copy of MN1, 0.5 uA from the PMOS cascode bias diode MP7')
p('MP7', 'PC', 'PC', 'VDD', '1u', '25u', 1, c='MP7: weak PMOS diode, PC VDD - 1.59 V at tt: MP1, MP2 and the copies at least 130 mV into saturation; longer starves MP4 and MN3 at fast')

sch.section(HDR['vref'])
p('MPV', 'pv', 'PG', 'VDD', '2u', '5u', 1, c='MPV: 1 uA copy of MP2 (one unit) for VREF; no current while EN = 0 (PG at VDD)')
p('MPVC', 'VREF', 'PC', 'pv', '2u', '2u', 1, c='MPVC: cascode; its Rout keeps VDD out of VREF')
sch.rppd('RVS', 'VREF', 'vm', '0.5u', RVS_L, comment='RVS: the I R term, about 0.35 V at 1 uA; one long unit (a chain of short units puts many high-impedance nodes on VREF, and the operating point then fails)')
sch.rppd('RVT', 'vm', 'vg', '0.5u', RVT_L, comment='RVT: upper arm of the Vgs multiplier, 0.8 of RVB: V(vm) = 1.8 Vgs(MNV)')
sch.rppd('RVB', 'vg', 'VSS', '0.5u', RVB_L, comment='RVB: lower arm, takes 0.5 uA at tt (Vgs / RVB)')
n('MNV', 'vm', 'vg', 'VSS', '2u', '2u', c='MNV: multiplier device, 0.51 uA at tt in moderate inversion; 1.8 and 0.33 V (with the lengths above) minimise the spread over the corners and crossings')
sch.cap('CV', 'VREF', 'VSS', '48.2e-6', '48.2e-6', comment='CV: 3.49 pF as drawn (48.2 um square). The copy carries the core noise at about 0.4 V per unit of relative current change into VREF; 3.5 pF keeps BP noise below that of the divider VREF and VDD ripple at VREF under -40 dB to 2 MHz; larger slows VREF after EN')

sch.section(HDR['out'])
for k, o in enumerate(['IB_SPLIT', 'IB5', 'IB3', 'IB_HPSUM']):
    p(f'MO{k+1}', f'po{k+1}', 'PG', 'VDD', '2u', '5u', 2, c=f'MO{k+1}: 2.0 uA copy of MP2 (m=2) for {o}')
    p(f'MOC{k+1}', o, 'PC', f'po{k+1}', '2u', '2u', 2, c=f'MOC{k+1}: cascode, high Rout at {o}; the load diode sits at 0.6-1.2 V')

sch.section(HDR['logic'])
n('MI1N', 'PD', 'EN', 'VSS', '1u', '0.45u', c='MI1N/MI1P: HV inverter EN -> PD; static current none')
p('MI1P', 'PD', 'EN', 'VDD', '2u', '0.45u', 1)
n('MI2N', 'PDB', 'PD', 'VSS', '2u', '0.45u', c='MI2N/MI2P: HV inverter PD -> PDB, twice the width: it drives the other blocks and the start-up kick')
p('MI2P', 'PDB', 'PD', 'VDD', '4u', '0.45u', 1)

sch.section(HDR['pd'])
p('MPD1', 'PG', 'PDB', 'VDD', '1u', '0.45u', 1, c='MPD1: EN = 0 pulls PG to VDD: core, copies and outputs off')
p('MPD2', 'PC', 'PDB', 'VDD', '1u', '0.45u', 1, c='MPD2: EN = 0 pulls PC to VDD: all PMOS cascodes off')
n('MND1', 'NG', 'PD', 'VSS', '1u', '0.45u', c='MND1: EN = 0 pulls NG to VSS')
n('MND2', 'NC', 'PD', 'VSS', '1u', '0.45u', c='MND2: EN = 0 pulls NC to VSS')
n('MND3', 'VREF', 'PD', 'VSS', '1u', '0.45u', c='MND3: EN = 0 holds VREF at VSS (defined)')

sch.section(HDR['start'])
n('MSR', 'ST', 'PD', 'VSS', '1u', '0.45u', c='MSR: EN = 0 holds ST at VSS, so the kick is off and draws nothing')
p('MSE', 'su', 'PD', 'VDD', '1u', '0.45u', 1, c='MSE: switch, opens the pull-up and the precharge while EN = 0 (VREF is then at VSS)')
p('MSDA', 'sa', 'sa', 'su', '0.5u', '10u', 1, c='MSDA/MSDB: two PMOS diodes above MSU, so that with VREF up MSU sits below its threshold (about 1 nA at fast)')
p('MSDB', 'sb', 'sb', 'sa', '0.5u', '10u', 1)
p('MSU', 'ST', 'VREF', 'sb', '0.5u', '10u', 1, c='MSU: static pull-up of ST, gate on VREF: 0.2 to 59 nA while VREF is at VSS (the core off), against pA of leakage, so ST rises and the kick starts the core; once VREF is up MS2A/MS2B hold ST low')
n('MSV', 'su', 'ST', 'VREF', '4u', '0.45u', c='MSV: precharge of VREF while the kick lasts (ST high): CV reaches about ST - Vth within 0.1 us, and the 1 uA copy only finishes; off once ST is low')
sch.cap('CS', 'PDB', 'ST', '14e-6', '14e-6', comment='CS: 0.30 pF; the rise of PDB (EN rise, or VDD ramp with EN high) lifts ST to 2.7 to 2.9 V, enough for MSV to bring VREF near its level')
n('MS1A', 'PG', 'ST', 'NC', '1u', '2u', c='MS1A: kick: pulls PG down and NC up (breaks the PG/NC zero state)')
n('MS1B', 'PC', 'ST', 'NG', '1u', '2u', c='MS1B: kick: pulls PC down and NG up (breaks the PC/NG zero state)')
n('MS2A', 'ST', 'NG', 's2', '1u', '2u', c='MS2A/MS2B: discharge ST once NG and NC are both up; then the kick and the precharge are off and ST sits near VSS')
n('MS2B', 's2', 'NC', 'VSS', '1u', '2u')

sch.write(OUT)
