# Translinear loop cell on SKY130

`tl_loop` is one four-transistor translinear loop of the squarer. The nmos pair M1 and M2 shares the gate A, and the pmos pair M3 and M4 has its gates and drains on VSS, so that node S sits one source-gate voltage of M3 above VSS and X one of M4. IB enters A and flows through M1 and M3. The input enters X, where M2 supplies I2 and M4 returns I4 = Iin + I2 to VSS. With equal pairs the loop holds I2 I4 = IB squared, which gives eq. 8 for I2 and eq. 14's form for I4, and the cell's squarer output is I2 + I4 - 2 IB.

The diode connection of M1 is closed round a cascode M1C, and M2 carries an equal cascode M2C, both with their gates on A. The lower devices then sit at the same drain voltage (about 70 mV at ss and 0 C), and M2's composite needs only about 300 mV above X. With M1 as a plain diode, M2's drain would have to sit at M1's drain. A one-off ngspice operating point outside the repository put that drain at 1.43 V at ss, which leaves no room for a sense diode under 1.71 V. The pmos pair shares one nwell tied to S, the source of the diode device M3, so X carries no well capacitance.

## Ports

| Port | Function |
|---|---|
| A | IB input, the common gate of the nmos pair |
| X | input current node |
| D2 | drain of M2C, carrying I2 to the sense diode |
| D3 | drain of M3, returned to VSS here and through a replica in the squarer |
| D4 | drain of M4, carrying I4 |
| VSS | ground and the nmos substrate |

## Sizes

The sizes below are what `parquad size specs/sky130.toml` writes. IB is the rms of the largest sine, 70.7 nA, and the devices carry up to (1 + sqrt 2) IB = 171 nA at the edge of eq. 11.

| Device | Model | W (um) | L (um) | Fingers | Sized by |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8 | 24.28 | 7.1 | 4 | area from matching, 50 nA per square at 171 nA |
| M1C, M2C | nfet_01v8 | 91.7 | 0.5 | 10 | 53.6 times the W/L of M1, for a lower drain at 4 V_T in the ideal model |
| M3, M4 | pfet_01v8 | 393.38 | 1.52 | 26 | area from matching, 0.66 nA per square at 171 nA |

The gate areas follow from the Monte Carlo row. At least 36 of 40 runs must fall within 8 %, which with 98 % confidence and a mean of 1 % allows sigma(err) = 3.76 %. Eight current errors of equal size add up in the squarer and double at the output, so each device may have 0.66 %. The mismatch probe (`python -m parquad.probes.mismatch sky130`, 100 instances per model, seed 7, tt_mm at 27 C) measured 8.70 % um for nfet_01v8 and 16.2 % um for pfet_01v8, which gives 172 um2 and 596 um2.

The pmos current density is low because the pfet's source slope falls with current in the kit's models well before the nfet's does. In a one-off ngspice probe outside the repository (tt, 27 C) the slope of ln(Id) against the source voltage, in units of 1/V_T with the bulk held, was 0.93 at 14 nA and 0.78 at 170 nA for a pfet_01v8 of W/L = 256, against 0.91 and 0.88 for an nfet. A loop only follows I1 I3 = I2 I4 where the two slopes agree.

## Headroom at ss, 0 C and 1.71 V

The sizing reads these from an ngspice operating point of the loop with IB from the supply and the squarer bench's sense diode on D2, at Iin = -100, 0 and +100 nA. The limit is 4 V_T + 50 mV = 144 mV. The lower devices of the self-cascodes are held to equal drain voltage instead, within V_T.

| Device | Least V_DS | Margin |
|---|---|---|
| IB source (supply to A) | 277 mV | 133 mV |
| M1C | 573 mV | 428 mV |
| M2C | 230 mV | 86 mV |
| M1 with M1C | 644 mV | 500 mV |
| M2 with M2C | 301 mV | 157 mV |
| M3 | 789 mV | 645 mV |
| M4 | 769 mV | 625 mV |
| M1, M2 | 72 mV, 67 mV | 4 mV apart |

## Squarer bench

The `squarer` bench sweeps Iin from -2 IB to +2 IB in 41 points with IB = 70.7 nA. A pfet_01v8_lvt diode (8/8) from the supply holds D2 where the squarer's sense diode will, and D3 and D4 return to VSS. The post script compares I2 with eq. 8, I4 with Iin + eq. 8, and I2 + I4 - 2 IB with the tool's prediction, referred to (2 sqrt 2 - 2) IB, the prediction at |Iin| = 2 IB. These figures are from `signoff sim signoff/rms_sky130.toml squarer --corner C` on the extracted netlist.

| Corner | isq_dev_pct | i2_dev_pct | i4_dev_pct | i2_zero_pct | i4_zero_pct |
|---|---|---|---|---|---|
| tt | 6.66 | 2.07 | 6.67 | -0.014 | -0.026 |
| ss | 8.60 | 8.58 | 2.56 | -0.246 | -0.254 |
| ff | 11.74 | 6.00 | 11.63 | 0.007 | 0.003 |

The specification holds `squarer_agreement` at tt only, where it is met with 3.3 % to spare. At ff the loop deviates by 11.7 %, past the 10 % that the row allows at tt. The deviation has one sign (the loop's square is low at both ends of the sweep) and comes from the unequal source slopes of the two pairs, so the converter's output gain trim can take up part of it. The relative error row will show how much remains.

## Layout

The layout is drawn by `parquad/layout` with our own SKY130 primitives. Each pair sits in two rows in cross-coupled order with a dummy finger at both ends of every row and a closed tap ring: p+ to VSS round the nmos pairs, n+ in the pmos pair's own nwell to S. A channel router wires the cell on met1 and met2 and labels the ports on met1. With the sizes above the cell is 4,979 um2 (`signoff run signoff/rms_sky130.toml`), and it passes drc, lvs and pex there.
