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

Interfaces, bias convention and polarity: docs/blocks.md. Design failures met: docs/design-notes.md.
Design-review findings and how each is shown: docs/review.md.

## Results

RESULTS_TABLE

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
After editing a device table: `make schematics netlists`.
