# khn_biquad — blocks and their interfaces

This page is the contract between the leaf cells. The requirement is the khn_biquad
specification; the budgets quoted here are the architecture's (section 4). Every figure below is a
design target at the typical corner (tt, 3.3 V, 27 °C) unless it says otherwise.

## Conventions

- One supply: VDD 3.0 to 3.6 V, VSS = 0. Only sg13_hv_nmos and sg13_hv_pmos MOS, rppd resistors and
  cap_cmim capacitors. NMOS bodies on VSS, PMOS bodies on VDD. No ideal source, switch, delay or
  amplifier inside any cell.
- Junction areas: the kit's sg13_hv subcircuits compute as/ad/ps/pd from w and ng when they are
  left at zero, so schematics leave them to the kit.
- Devices that must mismatch independently (the unit devices of a common-centroid array) are
  separate instances, never one instance with `m`.
- Signal polarity: the splitter's outputs carry −Isig, so every output of the IP is −Isig·H(s).
  Gains are judged in magnitude; the sign is stated in the README.
- Output sign of an OTA port: "+" means the current *into* the port's node is +gm·(V(INP) − V(INN));
  "−" means −gm·(V(INP) − V(INN)). Every OTA output has zero DC of its own except O_BP and O_LP,
  which also source the DC that their load needs.

## Bias distribution

- khn_bias *sources* each IB_* current out of a cascoded PMOS mirror into the IB pin of its block.
  Each block takes it into a diode-connected sg13_hv_nmos to VSS and makes all its own gate
  voltages from it. Each IB_* is 2.0 µA at tt and must stay ≥ 1.0 µA at slow (ss, 3.0 V, −40 °C,
  rppd wcs).
- The gm-defining device of khn_bias (the unit NMOS of its constant-gm core) is the same geometry
  at the same current density as one device of each OTA's input pair, so that gm tracks 1/R.
  Unit device: sg13_hv_nmos W = 2 µm, L = 5 µm at 2.0 µA (khn_ota3, built on it, reads gm = 11.30 µS at
  tt: bench ota3_ac, `make blocks` on commit 21a00f4; khn_ota5's pair is 0.88 of it in width and current, at the
  same density).
- VREF is referred to VSS: 1.8 times the Vgs of an NMOS multiplier plus 0.33 V across an rppd,
  fed by a cascoded 1 µA copy of the bias current. It drives gates only (no DC load, no signal
  current) and is decoupled to VSS by 3.49 pF. Its figures, from bias_dc on the cells of commit
  b52c16b with khn_bias of commit cc4d728 (`signoff sim signoff/khn_biquad.toml bias_dc --corner
  tt,slow,fast --samples 0` and `signoff sim signoff/crossings.toml bias_dc --samples 0`):

  | Figure | tt | slow | fast | Crossings |
  |---|---|---|---|---|
  | VREF | 1.529 V | 1.580 V | 1.501 V | 1.398 to 1.699 V |
  | VREF at trim code 000 / 111 | 1.378 / 1.687 V | 1.439 / 1.718 V | 1.328 / 1.689 V | 1.244 to 1.903 V |
  | VDD ripple at VREF, worst of 1 kHz to 2 MHz | −41.95 dB | −42.51 dB | −40.84 dB | −40.43 dB or less |
  | 1 % settling of VREF after EN | 2.38 µs | 8.36 µs | 3.51 µs | 8.36 µs or less |

  VREF follows the trim code because the code sets the bias current. At every corner it lies
  inside 1.4 to 1.7 V; over the crossings ff, wcs passives, 85 °C, 3.0 V reads 1.398 V.
- PD = VDD and PDB = VSS while EN = 0; PD = VSS, PDB = VDD while EN = 1. PD and PDB are logic
  levels from HV inverters in khn_bias. In power-down every block turns its currents off (PMOS
  gates pulled to VDD by a PMOS switch on PDB, NMOS gates to VSS by an NMOS switch on PD) and
  leaves no DC path, through a resistor or otherwise.

## Cells

| Cell | Ports, in order | Job and targets |
|---|---|---|
| khn_split | VDD VSS IN OUT1 IB PD PDB LBA LBB | Takes Isig at IN and holds IN at a set point by a regulated common gate with a cascode (Rin ≤ 15 kΩ at 500 kHz). The set point is about 0.24 V at tt and rises with temperature as the input sink's Vdsat does; it stays within 0.19 to 0.3 V at every corner and crossing. OUT1 delivers −Isig with zero DC into X1, near VREF (±80 mV): one cascoded copy a1 of degenerated PMOS units with dummies, its bias removed by a matched cascoded NMOS sink. The regulation loop runs from the amplifier's output LBA to the common gate's gate LBB; the parent joins them with a wire. Phase margin ≥ 60° with the sensor's 2 pF. Supply rejection: at most about 0.06 µA of OUT1 current per volt of VDD ripple from 1 kHz to 2 MHz, a third of the IP's 0.2 µA/V; every node that reaches IN or OUT1 either follows VDD or is held to VSS. Every device in a signal or bias path keeps ≥ 100 mV of Vds − Vdsat at tt, slow, fast and ss/85 °C/3.0 V with that corner's own bias and VREF (split_dc takes both from khn_bias and sweeps OUT1 over VREF ± 80 mV). Budget 14 µA in the architecture. |
| khn_ota5 | VDD VSS INP INN O_INT O_FB O_BP IB PD PDB | Diode-loaded NMOS differential pair, cascoded output mirrors. gm 9.89 µS at tt (ota5_ac, `signoff sim signoff/khn_biquad.toml ota5_ac --corner tt,slow,fast` on commit 5b27252; 9.15 at slow, 10.78 at fast): its tail is 0.88 of khn_ota3's, so f0 sits on the centre of the crossings while gm2/C2 sets BP(5k). O_INT +, gain b12 = 1. O_FB −, gain b11 = 1.55 (15 P and 16 N fingers against 10 and 10), which cancels the loop's excess phase at f0. O_BP +, b13 = 1, plus the DC its load needs (2.0 µA at tt, 1.5 µA at slow). Rout ≥ 400 MΩ at O_INT. VCN is held to VSS by 0.9 pF of NMOS gate. Budget 16 µA (14.9 µA at tt). |
| khn_ota3 | VDD VSS INP INN O_FB O_LP IB PD PDB | As khn_ota5, two outputs. O_FB − (b21 = 1): a P(B) and an N(A) copy, each a multi-finger device beside its diode; one device MX adds 3.5 µA of DC to both diodes, which cancels at O_FB, and its gate VGX is held to VDD by 0.35 pF of PMOS gate. O_LP +, b22 = 0.94 at 5 kHz, plus 4.0 µA of DC sourced for the load (3.0 µA at slow). VCN held to VSS as in khn_ota5. Budget 30 µA (21.6 µA at tt). |
| khn_bias | VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB | Cascoded beta multiplier on rppd (gm ∝ 1/R), start-up, power-down, 3-bit trim of R (code 100 = untrimmed design), VREF referred to VSS (above), HV inverters for EN → PD/PDB. The start-up is static as well as kicked: while VREF is at VSS a pull-up holds the kick on, so the zero-current state is no operating point, and the kick precharges VREF. Outputs within 1 % 0.49, 0.75 and 0.17 µs after EN at tt, slow and fast; every mirror, cascode and copy at least 121 mV into saturation at tt, slow and fast, and 197 mV at ss, 85 °C, 3.0 V (bias_dc, runs above). It takes 5.98 µA of its own beside the four outputs at tt (budget 7 µA). Disabled: no current through any resistor. |
| khn_hpsum | VDD VSS C1B X1 HP VREF IB PD PDB LBA LBB | The sense stage under C1, whose plates are X1 and C1B. A PMOS common gate (own n-well on C1B) holds C1B at VREF, its gate driven by an amplifier (PMOS pair on VREF and C1B) from LBA; the parent joins LBA to LBB, where the stability bench breaks the loop. The current that C1 pushes into C1B flows through the common gate into HP on top of a cascoded DC of four times IB (8 µA at IB 2 µA, 5.6 µA at 1.4 µA): HP sources I_DC + i(C1). VREF drives gates only. X1, C1B and the common gate's gate are held at VSS while PD is high and after it falls, until the cell's own bias (IB and VREF, through its PBIAS branch) has charged its ready node. Budget 15 µA with IB. |

## khn_hpsum on its bench

hpsum_dc feeds the cell from khn_bias at each corner and drives C1 (6.6 pF) from an X1 node with
0.1 pF, with 0.3 pF more on C1B for C1's bottom plate and wiring. The figures below are from
`signoff sim signoff/khn_biquad.toml hpsum_dc --corner tt,slow,fast --samples 0 -j 2` and, for ss
at 85 °C and 3.0 V with typical passives, `signoff sim signoff/crossings.toml hpsum_dc --corner
ss_typical_hot --samples 0`, both on commit 91643a9, from the schematic.

| Figure | tt | slow | fast | ss, 85 °C, 3.0 V |
|---|---|---|---|---|
| IB from khn_bias (µA), VREF (V) | 2.00, 1.549 | 1.53, 1.409 | 2.66, 1.690 | 2.39, 1.408 |
| C1B − VREF (mV) | −0.54 | 0.86 | −1.80 | 0.32 |
| HP DC (µA) | 7.98 | 6.07 | 10.63 | 9.47 |
| \|Zin\| at 500 kHz (Ω), its phase (°) | 457, 97.9 | 551, 93.1 | 338, 106.5 | 485, 96.4 |
| Gain C1B → HP at 5 kHz, −3 dB pole (MHz) | 0.9994, 49.7 | 0.9993, 47.6 | 0.9995, 53.7 | 0.9992, 48.8 |
| Regulation loop: phase margin (°), crossover (MHz) | 71.4, 9.18 | 72.9, 8.14 | 69.2, 10.98 | 71.7, 8.81 |
| C1B at 1 MHz for 2.2 µA peak of C1 current at 500 kHz (mV) | 0.108 | 0.169 | 0.061 | 0.094 |
| Least HP current in a 5 µA peak burst (µA) | 2.97 | 1.05 | 5.64 | 4.47 |
| HP current per volt of VDD ripple at 1 kHz, 500 kHz, 2 MHz (µA/V) | 0.004, 0.010, 0.021 | 0.004, 0.010, 0.021 | 0.006, 0.011, 0.021 | 0.007, 0.011, 0.023 |
| Noise at C1B at 1 MHz, VREF held quiet (nV/√Hz) | 47.0 | 41.7 | 49.4 | 52.9 |
| Least Vds − Vdsat over IB 1.4 to 2.9 µA and VREF 1.4 to 1.7 V (mV) | 249 | 197 | 306 | 164 |
| Supply with IB (µA), disabled (nA) | 13.50, 0.003 | 10.28, 0.0003 | 17.99, 0.22 | 16.04, 0.009 |
| Release after PD falls (µs), C1B within ±1 % after PD falls (µs) | 2.11, 4.38 | 3.20, 4.98 | 1.38, 3.72 | 2.22, 4.42 |

The least margin is always the PBIAS sink (MNP) at IB 2.9 µA with VREF at 1.4 V. The phase of
Zin is inductive with a small negative real part (−63 Ω at tt, −96 Ω at fast): in series with C1
(48 kΩ at 500 kHz) it makes C1 look about 1 % larger and leaves its phase within 0.12°. After the
release the least HP current, once HP has reached 90 % of its level, is 7.18 µA at tt and
5.47 µA at slow, so the common gate does not cut off. In power-down C1B and X1 sit within 1 µV of
VSS.

## Loads and sources that the benches use

- Sensor: Isig from VSS into IN, with 1 MΩ and 2 pF from IN to VSS.
- Each of LP, BP, HP drives a diode-connected sg13_hv_nmos (W 4 µm, L 2 µm) with a mirror twin
  into 1.65 V, through a 0 V source that reads the current.
- EN through 1 kΩ with 10 ns edges; TRIM pins at code 100 through 1 kΩ.
