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
| khn_split | VDD VSS IN OUT1 OUT2 IB PD PDB LBA LBB | Takes Isig at IN and holds IN ≤ 0.3 V by a PMOS-sensing regulated common-gate (Rin ≤ 15 kΩ at 500 kHz). OUT1 and OUT2 each deliver −Isig with zero DC into a node held near VREF (±100 mV): two cascoded PMOS copies, common-centroid unit devices with dummies (a1, a2), each copy's bias removed by a matched cascoded NMOS sink. The regulation loop runs from the amplifier's output LBA to the common-gate's gate LBB; the parent joins them with a wire. Phase margin ≥ 60° with the sensor's 2 pF. σ(a2 − a1) ≤ 0.15 %. Every copy stack stays ≥ 100 mV in saturation for IB 1.4 to 2.9 µA and outputs at 1.3 to 1.85 V (split_dc sweeps both). Budget 14 µA in the architecture; it takes 15 µA (three mirror branches of 4 µA). |
| khn_ota5 | VDD VSS INP INN O_INT O_FB O_BP O_HP IB PD PDB | Diode-loaded NMOS differential pair, cascoded output mirrors. gm 9.88 µS at tt (ota5_ac, `make blocks` on commit 21a00f4): its tail is 0.88 of khn_ota3's, so f0 sits on the centre of the crossings while gm2/C2 sets BP(5k). O_INT +, gain b12 = 1. O_FB −, O_HP −, gain b11 = b14 = 1 + Q·φ (φ the loop's excess phase at f0; the two outputs equal). O_BP +, b13 = 1, plus 1.2 times a diode's current, ≈ 2.1 µA at tt, sourced for the load (≥ 1.3 µA at slow). Rout ≥ 400 MΩ at O_INT. Budget 16 µA. |
| khn_ota3 | VDD VSS INP INN O_FB O_LP O_HP IB PD PDB | As khn_ota5, three outputs. O_FB − (b21), O_HP − (b23): the matched pair, interleaved common-centroid unit devices with dummies on the P and N sides, σ(b23 − b21) ≤ 0.19 %. O_LP +, b22 = 1, plus ≈ 4.4 µA DC sourced for the load (≥ 2.4 µA at slow). Budget 30 µA. |
| khn_bias | VDD VSS EN TRIM2 TRIM1 TRIM0 VREF IB_SPLIT IB5 IB3 IB_HPSUM PD PDB | Cascoded beta multiplier on rppd (gm ∝ 1/R), start-up, power-down, 3-bit trim of R (code 100 = untrimmed design), VREF referred to VSS (above), HV inverters for EN → PD/PDB. The start-up is static as well as kicked: while VREF is at VSS a pull-up holds the kick on, so the zero-current state is no operating point, and the kick precharges VREF. Outputs within 1 % 0.49, 0.75 and 0.17 µs after EN at tt, slow and fast; every mirror, cascode and copy at least 121 mV into saturation at tt, slow and fast, and 197 mV at ss, 85 °C, 3.0 V (bias_dc, runs above). It takes 5.98 µA of its own beside the four outputs at tt (budget 7 µA). Disabled: no current through any resistor. |
| khn_hpsum | VDD VSS XHP HP VREF IB PD PDB | PMOS DC source into XHP (3.4 µA at tt, ≥ 2.4 µA at the lowest bias, against a peak signal of 2.07 µA) and a PMOS common gate that holds XHP within ±30 mV of VREF through a replica, passing DC + signal to HP; a clamp keeps XHP from collapsing. Budget 4.5 µA. |

## Loads and sources that the benches use

- Sensor: Isig from VSS into IN, with 1 MΩ and 2 pF from IN to VSS.
- Each of LP, BP, HP drives a diode-connected sg13_hv_nmos (W 4 µm, L 2 µm) with a mirror twin
  into 1.65 V, through a 0 V source that reads the current.
- EN through 1 kΩ with 10 ns edges; TRIM pins at code 100 through 1 kΩ.
