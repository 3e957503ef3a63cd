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
a 3-bit trim of R sets f0 in steps of 4 to 5.4 %.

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
±25 % of 500 kHz at every corner, and the trim brings each of the three corners within 2 % of
500 kHz.

| Code | f0 at tt (kHz) | f0 at slow (kHz) | f0 at fast (kHz) |
|---|---|---|---|
| 000 | 419.9 | 375.4 | 471.9 |
| 001 | 436.8 | 390.8 | 490.6 |
| 010 | 455.1 | 407.5 | 511.0 |
| 011 | 475.1 | 425.7 | 533.1 |
| 100 | 496.9 | 445.7 | 557.4 |
| 101 | 521.0 | 467.7 | 584.0 |
| 110 | 547.6 | 492.1 | 613.5 |
| 111 | 577.2 | 519.1 | 646.1 |

From the trim bench of `make datasheet` (transistors, khn_core extracted, every code at each
corner; doc/datasheet/runs.md names its commit). A step raises f0 by 4.0 % at the lowest code
and 5.4 % at the highest. The codes nearest 500 kHz: 100 at tt (−0.6 %), 110 at slow (−1.6 %),
001 at fast (−1.9 %).

![f0 against trim code](datasheet/trim.png)

## Results

From `signoff run signoff/khn_biquad.toml` on commit 77b44c7, verdict SIGNOFF PASS: every row
at the three corners of the specification (tt: tt, 3.3 V, 27 °C; slow: ss, 3.0 V, −40 °C, wcs
passives; fast: ff, 3.6 V, 85 °C, bcs passives), mismatch rows over 30 fixed-seed samples at tt.
"transistors" is the whole circuit with khn_core drawn and extracted and the other blocks from
their schematics; "model against transistors" is the model bench (below). Stretch rows gate
nothing; the missed ones are listed, with their reasons, in signoff/pending.

| Row | Limit | Range | Worst, where | Status | From |
|---|---|---|---|---|---|
| BP centre frequency, within 25% of 500 kHz | at least 375, at most 625 kHz | 445.71 to 557.37 (3 runs) | 557.365 at fast | met | transistors |
| BP quality factor | at least 1.8, at most 2.2 | 1.9332 to 2.144 (3 runs) | 2.144 at fast | met | transistors |
| HP gain at 5 kHz | at most -55 dB | -80.414 to -76.657 (3 runs) | -76.6567 at slow | met | transistors |
| HP gain at 5 kHz, worst of 30 fixed-seed mismatch runs | at most -40 dB | -93.58 to -46.539 (30 runs) | -46.5388 at tt sample 5 | met | transistors |
| BP gain at 5 kHz | at least -48, at most -44 dB | -47.136 to -45.052 (3 runs) | -47.1362 at fast | met | transistors |
| From EN, zero input: bias and quiescent output currents within 1% of final | at most 20 us | 8.44 to 11.47 (3 runs) | 11.47 at slow | met | transistors |
| Supply current, enabled | at most 100 uA | 77.767 | 77.767 at tt | met | transistors |
| Supply current, disabled | at most 100 nA | 2.04074 | 2.04074 at fast | met | transistors |
| Integrated BP output noise, 100 kHz to 2 MHz, from .noise | at most 6 nA | 3.73959 | 3.73959 at tt | met | transistors |
| BP THD, 1 uA peak input at f0 | at most -40 dB | -41.6046 | -41.6046 at tt | met (stretch) | transistors |
| HP gain at 5 kHz under mismatch, stretch | at most -50 dB | -93.58 to -46.539 (30 runs) | -46.5388 at tt sample 5 | missed (stretch) | transistors |
| Main function: BP gain at 500 kHz of a tone burst after waking from EN, transient, typical | at least -1, at most 1 dB | 0.139059 | 0.139059 at tt | met | transistors |
| Main function at every corner: BP gain at 500 kHz of the same burst (bounds follow from the f0 and Q rows) | at least -5, at most 1 dB | -1.2066 to 0.13906 (3 runs) | 0.139059 at tt | met | transistors |
| Filter loop stability: BP ring-down 10 us after the burst, relative to its level during the burst | at most -40 dB | -79.091 to -68.544 (3 runs) | -68.5438 at slow | met | transistors |
| Stability of the splitter's input regulation loop: phase margin, loop broken at its loop-break ports | at least 60 deg | 70.373 to 73.062 (3 runs) | 70.3729 at fast | met | transistors |
| Start-up of the self-biased generator: least output current of the bias block at the end of each start-up case | at least 0.5 uA | 1.5339 to 2.6612 (3 runs) | 1.53387 at slow | met | transistors |
| Model against transistors: f0 error | at most 3 % | 0.057212 to 0.061839 (3 runs) | 0.0618386 at tt | met | model against transistors |
| HP gain at 2 MHz (passband; ideal HP there is +0.48 dB) | at least -2, at most 2 dB | 0.39625 to 1.5051 (3 runs) | 1.50509 at fast | met | transistors |
| LP gain at 5 kHz (passband; ideal 0 dB) | at least -2, at most 2 dB | 0.033134 to 0.071195 (3 runs) | 0.0711949 at slow | met | transistors |
| Model against transistors: Q error | at most 2 % | 0.039501 to 0.15514 (3 runs) | 0.155143 at slow | met | model against transistors |
| Model against transistors: BP gain at 5 kHz, difference | at most 0.26 dB | 0.015147 to 0.015967 (3 runs) | 0.0159674 at slow | met | model against transistors |
| Model against transistors: HP gain at 5 kHz, difference | at most 1 dB | 0.015227 to 0.13869 (3 runs) | 0.138688 at fast | met | model against transistors |
| Model against transistors: integrated BP noise, difference | at most 15 % | 4.6476 to 5.0096 (3 runs) | 5.00961 at tt | met | model against transistors |
| X2 offset against VREF (architecture, section 4: at most 20 mV at every corner) | at least -20, at most 20 mV | 1.0122 to 3.7297 (3 runs) | 3.72973 at slow | met | transistors |
| BP quality factor, every one of 30 fixed-seed mismatch runs | at least 1.8, at most 2.2 | 1.9376 to 2.145 (30 runs) | 2.14502 at tt sample 7 | met | transistors |
| BP gain at 5 kHz, every one of 30 fixed-seed mismatch runs | at least -48, at most -44 dB | -46.432 to -45.611 (30 runs) | -46.432 at tt sample 22 | met | transistors |
| X2 offset against VREF, every one of 30 fixed-seed mismatch runs (OTA3's input range) | at least -60, at most 60 mV | -14.073 to 29.526 (30 runs) | 29.5257 at tt sample 4 | met | transistors |
| Supply current enabled, nominal, typical (design target) | at most 90 uA | 77.767 | 77.767 at tt | met | transistors |
| Supply current enabled, every one of 30 fixed-seed mismatch runs | at most 100 uA | 74.362 to 84.151 (30 runs) | 84.1511 at tt sample 22 | met | transistors |
| BP ring-down, held near the decay that the f0 and Q rows allow | at most -60 dB | -79.091 to -68.544 (3 runs) | -68.5438 at slow | met | transistors |
| Supply current enabled, every corner (the binding row is typical) | at most 100 uA | 58.734 to 104.1 (3 runs) | 104.101 at fast | missed (stretch) | transistors |
| Supply current disabled, every corner (the binding row is fast, 85 C) | at most 100 nA | 0.02747 to 2.0407 (3 runs) | 2.04074 at fast | met (stretch) | transistors |
| Integrated BP noise, every corner (the binding row is typical) | at most 6 nA | 3.0681 to 4.4767 (3 runs) | 4.47667 at fast | met (stretch) | transistors |
| BP THD at f0, every corner (the stretch row is typical) | at most -40 dB | -42.96 to -39.898 (3 runs) | -39.8983 at slow | missed (stretch) | transistors |

## Curves

BP, HP and LP gain at the three corners:

![Responses at three corners](datasheet/responses.png)

HP at 5 kHz under mismatch, the 30 transistor samples and the model's 1000 draws:

![HP(5k) histogram](datasheet/hp5k_histogram.png)

The drawn core, khn_core (both OTAs with C1 and C2; 55 631 µm², the area row of
`signoff run signoff/khn_core.toml` in CI on commit 4a5461e):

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
0.26 dB, HP(5k) within 1 dB, BP noise within 15 %. At the 13 crossings of process, passives,
supply and temperature (doc/crossings.md, commit c2ba460) it stays within 0.094 % in f0, 0.18 %
in Q, 0.056 dB in BP(5k), 0.083 dB in HP(5k) and 4.9 % in noise.

HP at 5 kHz under mismatch, from `make statistics` (doc/statistics.md, commit c2ba460): the
sigma of a2/a1 (0.054 %), b23/b21 (0.197 %) and b14/b11 (0.435 %) over 30 block mismatch samples,
drawn 1000 times on the model at tt, beside the ac bench on 30 transistor samples:

| HP(5k) | Model, 1000 draws | Transistors, 30 samples |
|---|---|---|
| worst | −43.39 dB | −46.54 dB |
| 99th percentile | −45.67 dB | −46.64 dB |
| share above −40 dB | 0 % | 0 % |
| share above −50 dB | 12.1 % | 6.7 % |
| rms HP leakage | 0.00202 | 0.00212 |

The model draws each ratio's error as normal about zero with the block runs' sigma; 30 transistor
samples show the tail beyond their worst few only coarsely. The closed forms without the mirrors' lag give Q = 1.29 at b11 = 1.65 (the model bench at tt in the full run on
77b44c7); the lag of about 17° in the loop at 500 kHz raises it to the 2.03 that the
nodal solution and the transistors show, which is why b11 sits above 1.

## Views

| View | Where |
|---|---|
| Schematics | xschem/*.sch, typed out from the device tables in tools/schgen/ |
| SPICE | build/netlists/ (`make netlists`), spice/khn_core.spice, spice/khn_biquad.spice |
| Layout script | layout/khn_core.tcl (`make layout`) |
| Model | model/ |
| Benches | benches/ (whole circuit), benches/blocks/, benches/model/, benches/datasheet/ |
| Plots | doc/datasheet/, made by `make datasheet`; doc/datasheet/runs.md names each plot's run |
