# khn_biquad

A current-mode OTA-C KHN biquad for IHP SG13G2 (sg13_hv MOS only, one supply of 3.0 to 3.6 V,
−40 to 85 °C): a duty-cycled 500 kHz, Q = 2 band-pass and high-pass channel filter for an
ultrasonic ranging chip, enabled only for each ping. A regulated common-gate splitter takes the
sensor's current; a five-output and a three-output OTA with two grounded cap_cmim capacitors
make the KHN loop; the high-pass output is the sum HP = Iin − I_LP − I_BP, taken on a summing node
held at VREF. Its main figure is the HP rejection at 5 kHz under mirror mismatch, won with
cascoded output mirrors whose matched pairs (the splitter's two copies, the three-output OTA's
feedback and HP outputs) are interleaved common-centroid unit devices with dummies. A constant-gm
bias on rppd sets gm ∝ 1/R, with start-up, power-down and a 3-bit f0 trim. Every output carries
−Isig·H(s) (the splitter inverts); gains are stated in magnitude. The requirement is the khn_biquad
specification; the design follows its architecture.

## Block diagram

```
 Isig || 1 MΩ || 2 pF (sensor)
   │
   IN ─► khn_split ─OUT1 (−Iin)─► X1 ─┬─► khn_ota5 ─O_INT (+)─► X2 ─┬─► khn_ota3 ─O_LP (+)─► LP
             │                     C1 ┴     ├─O_FB (−)─► X1       C2 ┴     ├─O_FB (−)─► X1
             │                              ├─O_BP (+)─► BP                └─O_HP (−)─► XHP
             │                              ├─O_HP (−)─► XHP
             │                              └─O_AP (−)─► XAP (parked)
             └─OUT2 (−Iin)─► XHP ─► khn_hpsum ─► HP = Iin − I_LP − I_BP   (all × −1)
 EN, TRIM2..0 ─► khn_bias ─► IB_SPLIT, IB5, IB3, IB_HPSUM (2 µA each), VREF, PD/PDB ─► every block
 khn_core = khn_ota5 + khn_ota3 + C1 (8 units) + C2 (2 units)
```

| Cell | Source | What it is |
|---|---|---|
| khn_biquad | spice/khn_biquad.spice | top level: VDD VSS EN TRIM2 TRIM1 TRIM0 IN LP BP HP |
| khn_core | spice/khn_core.spice | both OTAs with C1 and C2 (to be drawn) |
| khn_split, khn_ota5, khn_ota3, khn_bias, khn_hpsum | xschem/CELL.sch | leaf cells; each is generated from its device table in tools/schgen/CELL.py, which carries the reason for every size |

Interfaces, bias convention and polarity: doc/blocks.md. Design failures met: doc/design-notes.md.
Design-review findings and how each is shown: doc/design_review.rst.

## Results

From `signoff run signoff/khn_biquad.toml` on commit ea363c7 (2026-12-24), the whole circuit on
transistors from the leaf cells' schematics (no layout yet), at the three corners of the
specification (tt: 3.3 V, 27 °C; slow: ss, 3.0 V, −40 °C, wcs passives; fast: ff, 3.6 V, 85 °C,
bcs passives), with 30 fixed-seed mismatch runs at tt for the mismatch rows. Verdict of that run:
SIGNOFF FAIL on one item, model_f0, whose bench is not built; it is on the pending list, so with
that list the verdict is SIGNOFF OPEN. The project's own rows follow the specification's.

| Row | Limit | Range over corners | Worst | Status |
|---|---|---|---|---|
| BP centre frequency, within 25% of 500 kHz | at least 375, at most 625 kHz | 418.95 to 603.83 | 603.83 at fast | met on the schematic |
| BP quality factor | at least 1.8, at most 2.2  | 1.8893 to 2.115 | 2.115 at fast | met on the schematic |
| HP gain at 5 kHz | at most -55 dB | -82.517 to -76.623 | -76.623 at slow | met on the schematic |
| HP gain at 5 kHz, worst of 30 fixed-seed mismatch runs | at most -40 dB | -72.776 to -45.598 | -45.598 at tt sample 24 | met on the schematic |
| BP gain at 5 kHz | at least -48, at most -44 dB | -47.554 to -44.332 | -44.332 at slow | met on the schematic |
| From EN, zero input: bias and quiescent output currents within 1% of final | at most 20 us | 10.17 to 15.07 | 15.07 at slow | met on the schematic |
| Supply current, enabled | at most 100 uA | 97.926 to 97.926 | 97.926 at tt | met on the schematic |
| Supply current, disabled | at most 100 nA | 3.1313 to 3.1313 | 3.1313 at fast | met on the schematic |
| Integrated BP output noise, 100 kHz to 2 MHz, from .noise | at most 6 nA | 4.5781 to 4.5781 | 4.5781 at tt | met on the schematic |
| BP THD, 1 uA peak input at f0 | at most -40 dB | -43.399 to -43.399 | -43.399 at tt | met on the schematic (stretch) |
| HP gain at 5 kHz under mismatch, stretch | at most -50 dB | -72.776 to -45.598 | -45.598 at tt sample 24 | missed on the schematic (stretch) |
| Main function: BP gain at 500 kHz of a tone burst after waking from EN, transient, typical | at least -1, at most 1 dB | 0.25415 to 0.25415 | 0.25415 at tt | met on the schematic |
| Main function at every corner: BP gain at 500 kHz of the same burst (bounds follow from the f0 and Q rows) | at least -5, at most 1 dB | -1.938 to 0.25415 | 0.25415 at tt | met on the schematic |
| Filter loop stability: BP ring-down 10 us after the burst, relative to its level during the burst | at most -40 dB | -86.16 to -68.168 | -68.168 at slow | met on the schematic |
| Stability of the splitter's input regulation loop: phase margin, loop broken at its loop-break ports | at least 60 deg | 70.653 to 73.019 | 70.653 at fast | met on the schematic |
| Start-up of the self-biased generator: least output current of the bias block at the end of each start-up case | at least 0.5 uA | 1.5339 to 2.661 | 1.5339 at slow | met on the schematic |
| Model against transistors: f0 error | at most 3 % | — | — | not measured |
| HP gain at 2 MHz (passband; ideal HP there is +0.3 dB) | at least -2, at most 2 dB | -0.22284 to 0.98747 | 0.98747 at fast | met on the schematic |
| LP gain at 5 kHz (passband; ideal 0 dB) | at least -2, at most 2 dB | 0.050081 to 0.058234 | 0.058234 at slow | met on the schematic |
| X2 offset against VREF (architecture, section 4: at most 20 mV at every corner) | at least -20, at most 20 mV | 13.391 to 14.969 | 14.969 at fast | met on the schematic |
| Supply current enabled, every corner (the binding row is typical) | at most 100 uA | 74.053 to 130.83 | 130.83 at fast | missed on the schematic (stretch) |
| Supply current disabled, every corner (the binding row is fast, 85 C) | at most 100 nA | 0.018807 to 3.1313 | 3.1313 at fast | met on the schematic (stretch) |
| Integrated BP noise, every corner (the binding row is typical) | at most 6 nA | 3.6927 to 5.6995 | 5.6995 at fast | met on the schematic (stretch) |
| BP THD at f0, every corner (the stretch row is typical) | at most -40 dB | -47.934 to -43.399 | -43.399 at tt | met on the schematic (stretch) |

## Commands

Tools the project needs: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with
pytest and numpy, and `signoff`, the project's sign-off command. signoff's last line is its
verdict; only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which the test command prints).

The main job, the ac bench at typical (prints bp_f0_khz, bp_q, bp_5k_db, hp_5k_db and more):

    make main

The tests (the schematics rendered to netlists, the tests of the benches' own measurements, then
`signoff run` on every configuration in signoff/):

    make check

While designing, one bench at one corner: `signoff sim signoff/khn_biquad.toml BENCH --corner tt`.
Outside CI, `make crossings` runs each block's shortest bench and the ac bench at the crossings of
signoff/crossings.toml and writes them to doc/crossings.md.
After editing a device table: `make schematics netlists`.
