# khn_biquad datasheet

khn_biquad is a current-mode band-pass and high-pass channel filter for an ultrasonic ranging
chip on IHP SG13G2 (sg13_hv MOS only): a second-order KHN loop of two OTAs and two grounded
capacitors, tuned to 500 kHz with Q = 2. You feed it the sensor's current; it gives you the
band-pass (BP), high-pass (HP) and low-pass (LP) currents at once. It is meant to run only for
each ping: you enable it, wait for it to settle, and disable it again between pings, when it
draws a few nanoamperes.

HP is C1's own current. C1 runs from X1 to its lower plate C1B, which khn_hpsum holds at VREF
with a regulated PMOS common gate; the current that C1 pushes into C1B leaves through that common
gate into the HP pin, on top of the pin's DC. KCL at X1 makes it Iin − I_LP − I_BP exactly,
whatever the mirrors' gains, so HP's rejection at 5 kHz is the ideal (f/f0)² term in every
mismatch sample: a mirror error moves f0, Q or HP's gain, not its rejection. A constant-gm bias on
rppd sets every gm in proportion to 1/R, so f0 follows R·C; C1 is cap_cmim and C2 is half cap_cmim
and half MOS gate capacitance, which narrows BP(5k)'s spread across the corners, and a 3-bit trim
of R sets f0 (Trim, below).

## Pins

| Pin | Direction | What it is |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| EN | input | high enables the filter; low powers every block down (no DC path) |
| TRIM2, TRIM1, TRIM0 | input | f0 trim code, binary; 100 is the untrimmed design |
| IN | input | the sensor's current; held at a low set point by the splitter's regulation loop (doc/blocks.md) |
| LP, BP, HP | output | current outputs, each sourcing its DC bias plus −Isig·H(s) into the next stage |

Every output carries −Isig·H(s): the splitter inverts. Gains are stated in magnitude.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | −40 to 85 °C |
| Source | a current into IN, with 1 MΩ and 2 pF to VSS (the sensor) |
| Signal | up to 1 µA peak at f0 (the THD rows; Results, below) |
| Load | each output into a diode-connected sg13_hv_nmos (W 4 µm, L 2 µm), or a next stage whose input voltage at that output's current is no higher. HP leaves through a common gate whose source sits at VREF, so the HP pin must stay well below VREF |
| Process | tt, ss, ff, sf, fs, with the passives' wcs and bcs corners |

## Enabling and waiting

Raise EN; the bias starts, VREF settles, and the outputs' quiescent currents come within 1 % of
their final values within the wake row's time (Results, below). Wait that long before a ping.
Drop EN between pings. Figure `wake.png` shows the supply and output currents of a first wake
after power-up at tt, its time marked against their means over the last 10 µs of that run. The
wake row that is signed off judges more: the bias outputs, VREF and C1B as well, against the
enabled operating point, and a second wake after EN has been high and low.

![Wake from EN at tt](datasheet/wake.png)

## Trim

The trim code shorts binary-weighted segments of the bias resistor: a higher code gives a smaller
R, a larger gm and a higher f0. Code 100 is the untrimmed design. f0 before trim lies within
±25 % of 500 kHz at every corner, and the trim brings each of the three corners within 2 % of
500 kHz.

| Code | f0 at tt (kHz) | f0 at slow (kHz) | f0 at fast (kHz) |
|---|---|---|---|
| 000 | 419.8 | 362.6 | 491.3 |
| 001 | 437.0 | 377.7 | 511.3 |
| 010 | 455.6 | 394.1 | 533.0 |
| 011 | 476.0 | 412.0 | 556.6 |
| 100 | 498.2 | 431.6 | 582.5 |
| 101 | 522.8 | 453.2 | 611.0 |
| 110 | 549.8 | 477.0 | 642.5 |
| 111 | 579.9 | 503.5 | 677.4 |

From the trim bench of `make datasheet` (transistors, khn_core extracted, every code at each
corner; doc/datasheet/runs.md names its commit). A step raises f0 by 4.1 % at the lowest code
and 5.4 to 5.6 % at the highest. The codes nearest 500 kHz: 100 at tt (−0.4 %), 111 at slow
(+0.7 %), 000 at fast (−1.7 %). Slow and fast need the two ends of the range, so the trim has
no code to spare at those corners.

![f0 against trim code](datasheet/trim.png)

## Results

The figures of every row, limit and status are in the README's Results section: `signoff run
signoff/khn_biquad.toml` on commit 5b27252, the whole circuit with khn_core drawn and extracted,
at the three corners of the specification and over 30 fixed-seed mismatch samples at tt. That run
ends SIGNOFF OPEN: every row is met but the project's own HP supply-rejection row, which stands on
the pending list, signoff/pending. Mind that row if the supply that you give the filter carries
ripple: HP takes up more of it than BP does.

## Curves

BP, HP and LP gain at the three corners:

![Responses at three corners](datasheet/responses.png)

HP at 5 kHz under mismatch, the 30 transistor samples of `make statistics` and the model's 1000
draws (doc/statistics.md):

![HP(5k) histogram](datasheet/hp5k_histogram.png)

The drawn core, khn_core (both OTAs with C1 and C2; its area is in the README's cell table),
plotted by `make datasheet` from the GDS of `make layout` on commit ea86552:

![khn_core layout](khn_core_layout.png)

## Model

model/ solves the KHN loop's nodal equations on its blocks' simulated responses; the README's
Model section says what it takes in and how closely it follows the transistors. Two of its
results explain figures that you will see.

In the model bench at tt of `make statistics` on commit ea86552, the closed forms without the
mirrors' lag give Q = 1.34 at b11 = 1.56. The mirrors' excess phase at 500 kHz there is 5.6° in
OTA5's O_INT, 6.2° in its O_FB and 8.3° in OTA3's O_FB; with it the nodal solution gives
Q = 1.99, which is why b11 sits above 1.

Because HP is C1's own current, no mirror ratio appears in HP(5k): the spread of the block gains
moves f0 a little, and with it HP(5k), but leaves the rejection near the ideal (the
histogram above).

## Views

The README's Views table lists the schematics, SPICE netlists, layout script, model and benches;
doc/datasheet/runs.md names the run behind each plot here.
