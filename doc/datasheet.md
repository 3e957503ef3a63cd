# khn_biquad datasheet

khn_biquad is a current-mode band-pass and high-pass channel filter for an ultrasonic ranging
chip on IHP SG13G2 (sg13_hv MOS only): a second-order KHN loop of two OTAs and two grounded
capacitors, tuned to 500 kHz with Q = 2. You feed it the sensor's current; it gives you the
band-pass (BP), high-pass (HP) and low-pass (LP) currents at once. It is meant to run only for
each ping: you enable it, wait for it to settle, and disable it again between pings, when it
draws a few nanoamperes.

The HP output is the difference HP = Iin − I_LP − I_BP, so its rejection at low frequency rests
on how well two mirror copies match. The matched pairs (the splitter's two copies of the input,
the three-output OTA's feedback and HP outputs) are cascoded, interleaved common-centroid unit
devices with dummies; that is what holds HP at 5 kHz below −40 dB in the worst of 30 mismatch
samples. A constant-gm bias on rppd sets every gm in proportion to 1/R, so f0 follows R·C; C1 and
C2 are half MIM and half MOS gate capacitance, which narrows f0's spread across the corners, and
a 3-bit trim of R sets f0 in steps of about 4.5 %.

## Pins

| Pin | Direction | What it is |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| EN | input | high enables the filter; low powers every block down (no DC path) |
| TRIM2, TRIM1, TRIM0 | input | f0 trim code, binary; 100 is the untrimmed design |
| IN | input | the sensor's current; held near 0.2 V by the splitter's regulation loop |
| LP, BP, HP | output | current outputs, each sourcing its DC bias plus −Isig·H(s) into the next stage |

Every output carries −Isig·H(s): the splitter inverts. The gains below are magnitudes.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | −40 to 85 °C |
| Source | a current into IN, with 1 MΩ and 2 pF to VSS (the sensor) |
| Signal | up to 1 µA peak at f0 (THD row below) |
| Load | each output into a diode-connected sg13_hv_nmos (W 4 µm, L 2 µm) or an input like it |
| Process | tt, ss, ff, sf, fs, with the passives' wcs and bcs corners |

## Enabling and waiting

Raise EN; the bias starts, VREF settles, and the outputs' quiescent currents come within 1 % of
their final values within the wake time of the results table. Wait that long before a ping.
Drop EN between pings. Figure `wake.png` shows a wake at tt.

![Wake from EN at tt](datasheet/wake.png)

## Trim

The trim code shorts binary-weighted segments of the bias resistor: a higher code gives a smaller
R, a larger gm and a higher f0. Code 100 is the untrimmed design. f0 before trim lies within
±25 % of 500 kHz at every corner; with the trim, each of the three corners can be brought within
about 2.5 % of 500 kHz.

TRIM_TABLE

![f0 against trim code](datasheet/trim.png)

## Results

RESULTS_TEXT

RESULTS_TABLE

## Curves

BP, HP and LP gain at the three corners:

![Responses at three corners](datasheet/responses.png)

HP at 5 kHz under mismatch, the 30 transistor samples and the model's 1000 draws:

![HP(5k) histogram](datasheet/hp5k_histogram.png)

The drawn core, khn_core (both OTAs with C1 and C2; 55 631 µm²):

![khn_core layout](khn_core_layout.png)

## Model

model/ holds a Python model of the KHN loop: the nodal equations of the loop with the mirror
gains a1, a2, b11 to b23, the finite output resistances at X1 and X2, khn_hpsum's gain from XHP,
and the mirrors' excess phase, each taken as a frequency response from block simulations at the
same corner (benches/model/: the splitter, the extracted core and khn_hpsum, each with khn_bias).
The closed forms of the paper "Universal Current-Mode OTA-C KHN Biquad" (section IV, A and B)
are printed beside them. Its noise uses each block's noise density: the splitter's output
current, each OTA's input-referred noise and VREF's. The model bench (`model` in
signoff/khn_biquad.toml) runs the block simulations and the whole circuit's ac and noise in one
run, and its rows hold the model to the transistors: f0 within 3 %, Q within 2 %, BP(5k) within
0.26 dB, HP(5k) within 1 dB, BP noise within 15 %.

MODEL_TEXT

## Views

| View | Where |
|---|---|
| Schematics | xschem/*.sch, typed out from the device tables in tools/schgen/ |
| SPICE | build/netlists/ (`make netlists`), spice/khn_core.spice, spice/khn_biquad.spice |
| Layout script | layout/khn_core.tcl (`make layout`) |
| Model | model/ |
| Benches | benches/ (whole circuit), benches/blocks/, benches/model/, benches/datasheet/ |
| Plots | doc/datasheet/, made by `make datasheet`; doc/datasheet/runs.md names each plot's run |
