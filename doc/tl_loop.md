# Translinear loop cell

`tl_loop` is one four-transistor translinear loop of the squarer, and the same topology serves both kits. The nmos pair M1 and M2 shares the gate A, and the pmos pair M3 and M4 has its drains on VSS and its gates on port G, so that node S sits one source-gate voltage of M3 above G and X one of M4. G is VSS in the loop benches and on SKY130; on SG13G2 a level servo in the squarer lifts it at the fast corner (doc/results_schematic.md). The loop product does not depend on G, because M3 and M4 share it. IB enters A and flows through M1 and M3. The input enters X, where M2 supplies I2 and M4 returns I4 = Iin + I2 to VSS. With equal pairs the loop holds I2 I4 = IB squared, which gives eq. 8 for I2 and eq. 14's form for I4. In the converter the outward loop is the same cell with the input drawn out of its X, so its sensed current I5 is this cell's I2 at -Iin, and the squarer output is I2(Iin) + I2(-Iin) - 2 IB.

The diode connection of M1 is closed round a self-cascode M1C, and M2 carries an equal self-cascode M2C, both with their gates on A. The two lower devices then sit at equal drain voltage whatever their currents, and M2's composite needs only a few hundred millivolts above X. The pmos pair shares one nwell tied to S, the source of the diode device M3, so X carries no well capacitance.

The kits differ in the devices, not in the topology:

| Device | SKY130 | SG13G2 |
|---|---|---|
| M1, M2 | nfet_01v8 8.06/2.36 um, 2 fingers | sg13_hv_nmos (thick oxide) 90.6/4.51 um, 10 fingers |
| M1C, M2C | nfet_01v8 152.16/0.5 um, 16 fingers | sg13_lv_nmos (thin oxide) 0.34/4 um, 2 fingers |
| M3, M4 | pfet_01v8 65.34/1.01 um, 6 fingers | sg13_lv_pmos 25.12/2.5 um, 4 fingers |
| Squarer bench sense diode | pfet_01v8_lvt 25/20 um | sg13_lv_pmos 15/10 um, 2 fingers |

These are the sizes that `parquad size specs/<kit>.toml` writes. The converter runs at a divider ratio m = 0.5, so IB is half the output and a loop product reaches the output with gain m^2 = 0.25. The SKY130 gate areas give each loop device 2 % of current mismatch from the kit's probed figure (8.70 % um for nfet_01v8, 16.2 for pfet_01v8), a quarter of the area that the loop study below chose at m = 1, so that the loop puts 0.094 pF on X at ff instead of 0.33 pF (doc/sizing.md). The SG13G2 devices keep 1 % (20.2 % um for sg13_hv_nmos, 7.53 for sg13_lv_pmos). The aspect ratios come from a current density per square at the largest device current, I2 at an input of -100 nA with IB = 35 nA (111 nA), and the cascodes from a width ratio to the lower device (exp(4.5) - 1 on SKY130, 0.004 on SG13G2). The SKY130 pmos pair sits at 1.72 nA per square, half the density that a plain quarter of the area would give, because the wider pair lowers X by about 50 mV at ss and leaves the IB copy its headroom. The loop study below and its tables were run on the m = 1 cell, and the loop's accuracy at m = 0.5 comes from the ratio study (doc/ratio_study.md).

On SG13G2 the pair is thick-oxide because a thin-oxide nmos diode at 14 nA sits within a few millivolts of Vgs = 0 at ff and 85 C, while an sg13_hv_nmos diode sits well above it (0.225 V at 14 nA for a 193/4.8 um pair in the design review's probe). The cascodes are thin-oxide and narrow: their lower threshold puts the lower devices about 0.2 V above their sources at ss and 0 C, and their small width keeps down the gate current that tunnels from the sense node into A (38 pA at ff for a 16.1 um cascode in the design review's probe, against 0.21 nA for a 50 um one in a one-off ngspice probe outside the repository).

## Ports

| Port | Function |
|---|---|
| A | IB input, the common gate of the nmos pair |
| X | input current node |
| D2 | drain of M2C, carrying I2 to the sense diode |
| D3 | drain of M3, returned to VSS here and through a replica in the squarer |
| D4 | drain of M4, carrying I4 |
| G | gates of M3 and M4 |
| VSS | ground and the nmos substrate |

## Squarer bench

The `squarer` bench sweeps Iin from -2 IB to +2 IB in 161 points at three loop currents, 14.14, 35.36 and 70.71 nA, the rms of 20, 50 and 100 nA peak sines. A diode from the supply holds D2 where the squarer will hold it: the squarer's summed sense diode carries I2 + I5, so the bench's diode is the sense device at half its W/L on I2 alone (doc/sense_path.md). D3 and D4 return to VSS. For each IB the post script prints the mean of the squarer output over a sine of rms IB (crest factor sqrt 2) and over a triangle (crest factor sqrt 3) against the exact loop solutions, and each follower's zero-input error. `isq_dev_pct`, the figure of `squarer_agreement`, keeps its meaning: the largest deviation of I2 + I4 - 2 IB from the exact solutions up to |Iin| = 2 IB, referred to its value at 2 IB, now the worst of the three sweeps.

Two things in the deck matter for what it reads. The deck lowers gmin to 1e-15 S: ngspice puts gmin across every junction of every instance, and with a cell of 40 or more fingers that adds up to a fraction of a nA, which reads as a loop error of several percent at 14 nA. And the SKY130 netlist writes every finger as its own instance with the junction area and perimeter that Magic extracts (0.29 um of diffusion on each side), so that the schematic carries the junction leakage of the layout. Without it an earlier candidate with 1,768 um cascodes read a zero-input error of +0.08 % at ff on the schematic and -0.66 % on its extracted layout.

## Loop accuracy

`make loop-table` runs the bench with `signoff sim` at tt, ss and ff, on the schematic of both kits and on the extracted SKY130 cell, and writes doc/tl_loop_table.md, which gives each corner and IB with its command. The summary of that run:

| Kit | Netlist | Mean-Isq deviation over corners and IB | Spread | Centre for the trim | Worst I2 at Iin = 0 |
|---|---|---|---|---|---|
| SKY130 | schematic | -7.58 to -3.41 % | 4.18 % | -5.50 % | -0.202 % (ff, 14 nA) |
| SKY130 | extracted | -7.58 to -3.41 % | 4.18 % | -5.50 % | -0.202 % (ff, 14 nA) |
| SG13G2 | schematic | -3.90 to -0.51 % | 3.39 % | -2.20 % | -0.082 % |

The output reads about half the mean-Isq deviation, so a trim centred on each kit's spread (-5.50 % on SKY130, -2.20 % on SG13G2) leaves about plus or minus 1.0 % of output on SKY130 and plus or minus 0.8 % on SG13G2 as the loop's share of the 5 % error budget. The deviation grows with IB on both kits (SKY130 at ss: -5.3 % at 14 nA, -7.6 % at 70.7 nA), which is why the bench sweeps three loop currents. The loop bench's `isq_dev_pct` reads 7.16 % at tt on the extracted SKY130 cell and 3.30 % on the SG13G2 schematic (both in the same `make loop-table` run). On SKY130 the `squarer_agreement` row now runs on the squarer cell with its summed sense path and reads 4.82 % on its schematic (doc/sense_path.md). On the extracted SKY130 cell at ff and 14 nA the zero-input error of I4 reaches -0.87 %: the junction leakage of M4's drain into the well is counted in I4, while I2, which the converter senses, holds -0.20 %.

## The topology study

`make study` (`python -m parquad.study.loop`) sizes each candidate through the loop sizing with some choices changed, runs the product's bench on the schematic at tt, ss and ff and at three crossings (ss and tt at 85 C, ff at 0 C), and writes doc/tl_loop_study.md with the spread, `isq_dev_pct` at tt, the zero-input errors, the headroom at ss, 0 C and low supply, the capacitance at X at ff from an AC probe of M2 and M4, and the voltage of X at ff and 14 nA. The candidates below are from the run before the sense-path change. doc/tl_loop_study.md holds the rerun with the summed sense path's bench diode and SG13G2's narrower cascodes, where the SKY130 cell spreads over 4.18 % and the SG13G2 cell over 3.39 %, while SG13G2's candidate with a pmos W/L of 5 now spreads over 3.04 % (its `isq_dev_pct` at tt is 6.70 %, against 3.30 %).

| Candidate | Spread | isq_dev_pct at tt | Worst I2 at Iin = 0 (crossings) | Why not chosen |
|---|---|---|---|---|
| SKY130 first cell (cascodes for 4 V_T, 0.66 % devices) | 5.45 % | 8.81 % | -0.44 % (-0.54 %) | zero-input error |
| SKY130 first cell, cascodes x10 | 3.74 % | 9.01 % | -0.66 % (-0.69 %) | cascode junction leakage at ff |
| SKY130 cascodes for 6.25 V_T | 6.81 % | 7.16 % | -0.27 % (-0.31 %) | spread |
| SKY130 nmos density 200 nA per square | 3.53 % | 10.90 % | -0.29 % (-0.31 %) | squarer_agreement |
| SKY130 chosen, pmos density halved | 4.20 % | 9.50 % | -0.32 % (-0.38 %) | zero-input error |
| SKY130 chosen | 4.04 % | 7.12 % | -0.19 % (-0.25 %) | |
| SKY130 chosen, level-shifted diode | 4.26 % | 7.33 % | -0.29 % (-0.36 %) | IB source 471 mV short at ss |
| SG13G2 thin-oxide nmos | over 6000 % | 88.9 % | +769 % | diode at Vgs of a few mV at ff |
| SG13G2 thin-oxide nmos, level-shifted diode | over 5000 % | 15.0 % | +648 % | cascode gate current at ff |
| SG13G2 thick-oxide nmos and cascodes | 3.13 % | 3.24 % | +0.05 % (+0.04 %) | spread |
| SG13G2 chosen | 2.29 % | 3.33 % | +0.06 % (-0.17 %) | |
| SG13G2 chosen, pmos W/L 5 | 3.09 % | 6.73 % | -0.02 % (-0.20 %) | spread |
| SG13G2 chosen, pmos W/L 2.5 | 4.69 % | 12.52 % | +0.05 % (-0.11 %) | squarer_agreement |

The plan's levers came out as follows.

- **Level-shifted diode.** A follower from the composite's drain to A, biased by a sink from a bias branch, does not fit SKY130: with A at about 1.4 V at ss and 0 C the follower's body effect puts its Vgs near 0.7 V, and the IB source would need 471 mV more than the supply gives. On SG13G2 the thin-oxide follower brings the diode into saturation, but the wide thin-oxide cascode M2C then passes gate current from the sense node into A, and the zero-input error stays above +600 %. The thick-oxide pair removes the need for the shift, so M1 stays a plain self-cascoded diode on both kits.
- **Cascode width.** Wider cascodes put the lower devices at more V_T (5.7 V_T for cascodes sized for 6.25 V_T on SKY130), but their drain junctions leak at ff and 85 C, and the spread grows from 4.04 to 6.81 %. The chosen SKY130 cell sits at 3.8 V_T at ss and 0 C, matched within 4 mV, which departs from the plan's 5 V_T (see the design review table). On SG13G2 the thin-oxide cascodes give 13.7 V_T without width.
- **pmos density against the capacitance at X.** Halving the SKY130 pmos density (a wider pair) raises the spread by 0.16 %, `isq_dev_pct` by 2.4 %, the zero-input error to -0.32 % and the capacitance at X from 0.35 to 0.38 pF at ff. On SG13G2 a pmos W/L of 10 gives the least spread, while W/L 2.5 raises X at ff from 88 to 137 mV but fails `squarer_agreement`.
- **nmos density.** 200 nA per square shrinks the lower devices and their cascodes and gives the least spread of all, 3.53 %, but moves the device at 171 nA into moderate inversion, and `isq_dev_pct` reaches 10.9 %.
- **Loop current above Iout (m above 1).** Not run as a candidate, because the bench's loop currents are set by m = 1 and the Monte Carlo cost belongs to the converter sizing.

Two limits of the study stay open. The capacitance at X is from the schematic, and the SKY130 figure of 0.35 pF includes the junction area of the netlist but no routing. And on SG13G2 node X sits only 88 mV above VSS at ff, 85 C and 14 nA, less than a sink copy of the input conveyor needs there. Both wait for the converter and are listed in signoff/pending.

## Headroom at ss, 0 C and low supply

`parquad size specs/<kit>.toml` reads these from an ngspice operating point of the loop with IB from the supply and the bench's sense diode on D2, at Iin = -100, 0 and +100 nA and IB = 70.7 nA. The limit is 4 V_T + 50 mV = 144 mV. The lower devices of the self-cascodes are held to each other within V_T instead.

| Device | SKY130 (1.71 V) | SG13G2 (1.14 V) |
|---|---|---|
| IB source (supply to A) | 238 mV | 197 mV |
| M1C | 566 mV | 392 mV |
| M2C | 199 mV | 202 mV |
| M1 with M1C | 659 mV | 615 mV |
| M2 with M2C | 292 mV | 419 mV |
| M3 | 813 mV | 328 mV |
| M4 | 792 mV | 312 mV |
| M1, M2 | 94 mV, 89 mV (3.98 and 3.78 V_T) | 223 mV, 204 mV |

The bench's diode on I2 alone is more pessimistic than the squarer's summed diode, which leaves M2C 196 mV (SKY130) and 172 mV (SG13G2) at the same point (doc/sense_path.md).

## Layout

The SKY130 layout is drawn by `parquad/layout` with our own primitives. Each pair sits in two rows in cross-coupled order with a dummy finger at both ends of every row and a closed tap ring: p+ to VSS round the nmos pairs, n+ in the pmos pair's own nwell to S. A channel router wires the cell on met1 and met2 and labels the ports on met1. With the sizes above and the port G the cell is 2,208 um2 (figure `tl_loop.area_um2` of `signoff run signoff/rms_sky130.toml`), and it passes drc, lvs and pex in that run. The SG13G2 cell has no layout yet.
