# khn_biquad

A current-mode OTA-C KHN biquad for IHP SG13G2 (sg13_hv MOS only, one supply of 3.0 to 3.6 V,
−40 to 85 °C): a duty-cycled 500 kHz, Q = 2 band-pass and high-pass channel filter for an
ultrasonic ranging chip, enabled only for each ping. A regulated common-gate splitter takes the
sensor's current; a three-output and a two-output OTA with two grounded capacitors make the KHN
loop, with cascoded output mirrors. The high-pass output is C1's own current: C1 runs from X1 to
its lower plate C1B, which khn_hpsum holds at VREF with a regulated common gate and passes on to
HP. KCL on X1 makes that current Iin − I_LP − I_BP exactly, whatever the mirrors' gains, so the
main figure, the HP rejection at 5 kHz under mirror mismatch, is the ideal (f/f0)² term in every
sample; a mirror error moves f0, Q or HP's gain, not its rejection. C1 is cap_cmim; C2 is half
cap_cmim and half sg13_hv NMOS gate capacitance, so that BP(5k), which gm2/C2 alone sets, spreads
less across the corners. A constant-gm bias on rppd sets gm ∝ 1/R, with start-up, power-down, a
3-bit f0 trim and a VREF referred to VSS. Every output carries −Isig·H(s) (the splitter
inverts); gains are stated in magnitude. The requirement is the khn_biquad specification; the
design follows its architecture. doc/datasheet.md is the user guide: pins, operating conditions,
enabling, trim, curves and the model.

## Block diagram

```
 Isig || 1 MΩ || 2 pF (sensor)
   │
   IN ─► khn_split ─OUT1 (−Iin)─► X1 ─┬─► khn_ota5 ─O_INT (+)─► X2 ─┬─► khn_ota3 ─O_LP (+)─► LP
                                      │     ├─O_FB (−)─► X1       C2 ┴     └─O_FB (−)─► X1
                                   C1 ┴     └─O_BP (+)─► BP
                                      C1B ─► khn_hpsum (C1B held at VREF) ─► HP = i(C1) = Iin − I_LP − I_BP   (all × −1)
 EN, TRIM2..0 ─► khn_bias ─► IB_SPLIT, IB5, IB3, IB_HPSUM (2 µA each), VREF, PD/PDB ─► every block
 khn_core = khn_ota5 + khn_ota3 + C1 (8 MIM units) + C2 (1 MIM and 1 MOS unit), drawn in layout/khn_core.tcl
```

| Cell | Source | What it is |
|---|---|---|
| khn_biquad | spice/khn_biquad.spice | top level: VDD VSS EN TRIM2 TRIM1 TRIM0 IN LP BP HP |
| khn_core | spice/khn_core.spice, layout/khn_core.tcl | both OTAs with C1 and C2; drawn by a Magic Tcl script (`make layout`) on the kit's device generators: 59 863 µm² (the area row of signoff/khn_core.toml, run on commit 5b27252) |
| khn_split, khn_ota5, khn_ota3, khn_bias | xschem/CELL.sch | leaf cells; each is typed out by tools/schgen/CELL.py from its device table, which carries the reason for every size |
| khn_hpsum | xschem/khn_hpsum.sch | leaf cell drawn in xschem with its topology in wires and the reason for each size beside its device |

`make netlists` renders the schematics and prints each cell's device count: 319 instances in all,
khn_ota5 43 MOS (192 fingers), khn_ota3 42 MOS (116 fingers).

Interfaces, bias convention and polarity: doc/blocks.md. Design failures met: doc/design-notes.md.
Design-review findings and how each is shown: doc/design_review.rst. The crossings of process,
passives, supply and temperature: doc/crossings.md.

## Views

| View | Where |
|---|---|
| Schematics | xschem/*.sch: khn_hpsum drawn, the others typed out by tools/schgen/CELL.py from each cell's device table |
| SPICE | build/netlists/ (`make netlists`, from the schematics); spice/khn_core.spice and spice/khn_biquad.spice, hand-written |
| Layout script | layout/khn_core.tcl (`make layout`), the drawn core; layout/rules.py, the project's own LU.b and wide-line check |
| Model | model/: the KHN loop's nodal equations on its blocks' responses, with the paper's error terms; the model bench and the HP rejection statistics |
| Datasheet | doc/datasheet.md, with its plots in doc/datasheet/ (`make datasheet`) |
| Benches | benches/ (whole circuit), benches/blocks/ (each leaf cell), benches/model/ (the model's block runs), benches/datasheet/ (the plots' runs) |

## Results

From `signoff run signoff/khn_biquad.toml` on commit 5b27252 (2026-12-25), verdict **SIGNOFF
OPEN**: every row is met but the project's own HP supply-rejection row, which stands on the
pending list with its three attempts; both planted faults are caught. Later commits change
documents and the tools that print them, and the layout script only for a port that nothing
reaches (the GDS is unchanged). The run simulates the whole circuit with khn_core drawn and
extracted (its layout's devices and wiring capacitance) and khn_split, khn_bias and khn_hpsum on
transistors from their schematics, at the three corners of the specification (tt: 3.3 V, 27 °C;
slow: ss, 3.0 V, −40 °C, wcs passives; fast: ff, 3.6 V, 85 °C, bcs passives), with 30 fixed-seed
mismatch samples at tt for the mismatch rows. "transistors" in the last column is that circuit
(signoff's own wording calls it "on the schematic", because three of the four blocks have no
layout); "model against transistors" is the model bench, whose model and transistor runs share
the corner. The block benches' figures quoted in doc/ are on the schematics. The table is printed
by `python3 tools/results_table.py build/signoff/khn_biquad/report.json signoff/khn_biquad.toml`;
rows after the model's f0 row are the project's own. signoff/khn_core.toml (DRC, LVS, extraction,
the core alone at each corner's bias, the area row and a planted layout slip) ends SIGNOFF PASS
on the same commit.

| Row | Limit | Range | Worst, where | Status | From |
|---|---|---|---|---|---|
| BP centre frequency, within 25% of 500 kHz | at least 375, at most 625 kHz | 431.59 to 582.5 (3 runs) | 582.497 at fast | met | transistors |
| BP quality factor | at least 1.8, at most 2.2 | 1.9631 to 2.0009 (3 runs) | 1.96314 at slow | met | transistors |
| HP gain at 5 kHz | at most -55 dB | -82.254 to -77.18 (3 runs) | -77.1796 at slow | met | transistors |
| HP gain at 5 kHz, worst of 30 fixed-seed mismatch runs | at most -40 dB | -80.29 to -78.816 (30 runs) | -78.816 at tt sample 9 | met | transistors |
| BP gain at 5 kHz | at least -48, at most -44 dB | -47.112 to -45.033 (3 runs) | -47.1117 at fast | met | transistors |
| From EN, zero input: bias and quiescent output currents within 1% of final | at most 20 us | 7.53 to 11.61 (3 runs) | 11.61 at slow | met | transistors |
| Supply current, enabled | at most 100 uA | 73.6777 | 73.6777 at tt | met | transistors |
| Supply current, disabled | at most 100 nA | 1.24014 | 1.24014 at fast | met | transistors |
| Integrated BP output noise, 100 kHz to 2 MHz, from .noise | at most 6 nA | 3.59885 | 3.59885 at tt | met | transistors |
| BP THD, 1 uA peak input at f0 | at most -40 dB | -40.5106 | -40.5106 at tt | met (stretch) | transistors |
| HP gain at 5 kHz under mismatch, stretch | at most -50 dB | -80.29 to -78.816 (30 runs) | -78.816 at tt sample 9 | met (stretch) | transistors |
| Main function: BP gain at 500 kHz of a tone burst after waking from EN, transient, typical | at least -1, at most 1 dB | -0.219846 | -0.219846 at tt | met | transistors |
| Main function at every corner: BP gain at 500 kHz of the same burst (bounds follow from the f0 and Q rows) | at least -5, at most 1 dB | -2.0153 to -0.21985 (3 runs) | -0.219846 at tt | met | transistors |
| Filter loop stability: BP ring-down 10 us after the burst, relative to its level during the burst | at most -40 dB | -86.968 to -66.638 (3 runs) | -66.6384 at slow | met | transistors |
| Stability of the splitter's input regulation loop: phase margin, loop broken at its loop-break ports | at least 60 deg | 107.04 to 109.24 (3 runs) | 107.042 at fast | met | transistors |
| Start-up of the self-biased generator: least output current of the bias block at the end of each start-up case | at least 0.5 uA | 1.5337 to 2.6596 (3 runs) | 1.53368 at slow | met | transistors |
| Model against transistors: f0 error | at most 3 % | 0.12319 to 0.12633 (3 runs) | 0.126326 at tt | met | model against transistors |
| HP gain at 2 MHz (passband; ideal HP there is +0.48 dB) | at least -2, at most 2 dB | 0.9532 to 1.3751 (3 runs) | 1.37509 at fast | met | transistors |
| LP gain at 5 kHz (passband; ideal 0 dB) | at least -2, at most 2 dB | 0.052605 to 0.058501 (3 runs) | 0.0585014 at fast | met | transistors |
| Model against transistors: Q error | at most 2 % | 0.0021807 to 0.066743 (3 runs) | 0.0667434 at fast | met | model against transistors |
| Model against transistors: BP gain at 5 kHz, difference | at most 0.26 dB | 0.020422 to 0.021065 (3 runs) | 0.0210649 at fast | met | model against transistors |
| Model against transistors: HP gain at 5 kHz, difference | at most 1 dB | 0.0050403 to 0.029594 (3 runs) | 0.0295939 at fast | met | model against transistors |
| Model against transistors: integrated BP noise, difference | at most 15 % | 2.047 to 2.3406 (3 runs) | 2.3406 at slow | met | model against transistors |
| X2 offset against VREF (architecture, section 4: at most 20 mV at every corner) | at least -20, at most 20 mV | 2.7654 to 6.209 (3 runs) | 6.20904 at slow | met | transistors |
| BP quality factor, every one of 30 fixed-seed mismatch runs | at least 1.8, at most 2.2 | 1.9197 to 2.0671 (30 runs) | 1.91969 at tt sample 21 | met | transistors |
| BP gain at 5 kHz, every one of 30 fixed-seed mismatch runs | at least -48, at most -44 dB | -46.415 to -45.672 (30 runs) | -46.4149 at tt sample 22 | met | transistors |
| X2 offset against VREF, every one of 30 fixed-seed mismatch runs (OTA3's input range) | at least -60, at most 60 mV | -18.57 to 25.969 (30 runs) | 25.9686 at tt sample 10 | met | transistors |
| Supply current enabled, nominal, typical (design target) | at most 90 uA | 73.6777 | 73.6777 at tt | met | transistors |
| Supply current enabled, every one of 30 fixed-seed mismatch runs | at most 100 uA | 69.005 to 79.201 (30 runs) | 79.2006 at tt sample 22 | met | transistors |
| BP ring-down, held near the decay that the f0 and Q rows allow | at most -60 dB | -86.968 to -66.638 (3 runs) | -66.6384 at slow | met | transistors |
| Supply current enabled, every corner (the binding row is typical) | at most 100 uA | 55.956 to 98.324 (3 runs) | 98.324 at fast | met (stretch) | transistors |
| Supply current disabled, every corner (the binding row is fast, 85 C) | at most 100 nA | 0.02535 to 1.2401 (3 runs) | 1.24014 at fast | met (stretch) | transistors |
| Integrated BP noise, every corner (the binding row is typical) | at most 6 nA | 2.9456 to 4.3374 (3 runs) | 4.33739 at fast | met (stretch) | transistors |
| BP THD at f0, every corner (the stretch row is typical) | at most -40 dB | -43.079 to -38.069 (3 runs) | -38.0689 at slow | missed (stretch) | transistors |
| Start-up: least bias output at the end of each case, over its enabled operating point | at least 0.8 | 1 to 1 (3 runs) | 0.999997 at slow | met | transistors |
| Start-up: VREF at the end of each case, worst error against its enabled operating point | at most 1 % | 0.00023909 to 0.063197 (3 runs) | 0.0631966 at slow | met | transistors |
| Stability of khn_hpsum's sense regulation loop: phase margin, loop broken at its loop-break ports | at least 60 deg | 76.16 to 79.565 (3 runs) | 76.1602 at fast | met | transistors |
| BP current per volt of VDD ripple, worst from 1 kHz to 2 MHz | at most 0.2 uA/V | 0.13522 to 0.19362 (3 runs) | 0.193617 at fast | met | transistors |
| HP current per volt of VDD ripple, worst from 1 kHz to 2 MHz | at most 0.2 uA/V | 0.33497 to 0.38758 (3 runs) | 0.387576 at fast | missed (pending) | transistors |
| Least Vds - Vdsat of the MOS devices in signal and bias paths, enabled operating point | at least 100 mV | 107.8 to 111.4 (3 runs) | 107.8 at fast | met | transistors |

The rows that are missed stand in signoff/pending with their reasons, with two findings of the
crossings (doc/crossings.md).

## Model

model/ solves the KHN loop's nodal equations on the frequency responses of its blocks (the
splitter, the extracted core with C1's lower plate C1B as a node of its own, and khn_hpsum's
input admittance and gain, each simulated with khn_bias at the same corner by the model bench),
so the mirror gains, the output resistances at X1 and X2, the mirrors' excess phase and the sense
stage's input enter as simulated; it prints the closed forms of the paper "Universal Current-Mode
OTA-C KHN Biquad" (section IV, A and B) beside them, and the BP noise from each block's noise
density. Its agreement with the transistors is in the rows above; at the 14 crossings
(doc/crossings.md) it stays within 0.13 % in f0, 0.08 % in Q, 0.021 dB in BP(5k), 0.035 dB in
HP(5k) and 2.5 % in noise. `make statistics` draws HP(5k) 1000 times from the spread of the
block gains that still move it (khn_hpsum's gain, gm1 and OTA3's feedback gm) and sets it beside
30 transistor samples (doc/statistics.md).

## Commands

Tools the project needs: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Netgen,
KLayout with its Python module, Python 3 with pytest, numpy and scipy (matplotlib for
`make datasheet`), and `signoff`, the project's
sign-off command. signoff's last line is its verdict; only **SIGNOFF PASS** is signed off (SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending, which the test
command prints).

The main job, the ac bench at typical (prints bp_f0_khz, bp_q, bp_5k_db, hp_5k_db and more):

    make main

The tests (the schematics rendered to netlists, khn_core drawn, the project's own LU.b and
wide-line spacing check on it, the tests of the benches' and tools' own measurements, then
`signoff run` on every configuration in signoff/):

    make check

| Target | What it does |
|---|---|
| `make netlists` | renders the schematics to build/netlists/ and prints the device count |
| `make layout` | draws khn_core into build/gds/khn_core.gds |
| `make rules` | LU.b and the wide-line spacing rules on the core layout (layout/rules.py) |
| `make blocks` | the block benches at tt, slow and fast (schematics) |
| `make crossings` | each block's shortest bench and the ac, stb, psrr, margins and model benches at the crossings of signoff/crossings.toml, and 30 mismatch samples of the ac bench at two of them, written to doc/crossings.md with the commit (outside CI, recorded, not gated) |
| `make datasheet` | the datasheet's plots (responses, wake, f0 against trim code, and the HP(5k) histogram when build/statistics/ holds its inputs) in doc/datasheet/ from the benches of signoff/datasheet.toml, with each plot's command and commit in doc/datasheet/runs.md, and the layout plot doc/khn_core_layout.png (outside CI, recorded, not gated) |
| `make statistics` | 30 mismatch samples of the block benches and the ac bench at tt, the model bench, and 1000 model draws of HP(5k), written to doc/statistics.md (outside CI, recorded) |
| `make schematics netlists` | after editing a device table in tools/schgen/ |

While designing, one bench at one corner: `signoff sim signoff/khn_biquad.toml BENCH --corner tt`.
