# Converter sizing

The converter squares its input in two translinear loops, divides by a copy of its own output (IB = m Iout with m = 0.5) and averages in a log-domain filter on the capacitor node F. We merge the 2 IB subtraction into F: the squarer's sum I2 + I5 reaches F through an nmos mirror (diode Ns, copy Nf) at k = 4 m / N, and the pmos diode array on F holds Mf1 and the subtraction units, all of one unit size, next to the IB copies and the trimmed output. An input conveyor holds the IIN pin against the mux's capacitance and hands the current to x and, through two flipping mirrors, to y. `parquad size specs/<kit>.toml` sizes all of it from the equations and the loop cell's measured accuracy, and writes every figure below to `build/<kit>/sizing.json` and `sizing.md`.

All figures in this note come from `parquad size specs/sky130.toml` and `parquad size specs/sg13g2.toml` run on the commit that adds this note. The loop figures that they read come from the ratio study (`make ratio-study`, schematic, doc/ratio_study.md), which sweeps the loop cell to +-4 IB at the loop currents of m = 0.5, and on SKY130 from the schematic residual (`make converter-residual`).

## How the sizing works

The closed-loop model (`parquad/sizing/model.py`) takes the untrimmed output I_u as its state. The capacitor node sees k (I2 + I5), passed through the sense node and the summing node as two log-domain poles (doc/sense_path.md), against the diode array's I_u / N (1 + 2 k m N) and the trickle's compensation, with I2 and I5 from eq. 8 and eq. 14, corrected by the loop's measured deviation of mean Isq at the loop current (interpolated in ln IB between the three measured currents). Its period-mean fixed point gives the systematic error of eq. 28, and its periodic orbit gives the ripple. Every mirror carries a named relative error, and the sizing finds each device's gain into the output by perturbing the model at 50 nA peak.

The pole model (`parquad/sizing/poles.py`) integrates every log-domain node ahead of the squaring: the conveyor's input node with the mux's 1.5 pF, its two mirror nodes, the two flipping mirrors into y, and x and y. The capacitances are AC probes of the sized devices at ff and 85 C. A sense node after the squarer returns its charge each period and cannot move the mean, so it does not enter the loss. The AC probe's capacitance at x agrees within 0.1 % with a second simulation that ramps x slowly and reads C from the current (tests/test_x_capacitance.py, both kits at ff). The SG13G2 mismatch figures agree within 9 % with an estimate from the kit's own threshold and current-factor sigmas and the probed slope factor (tests/test_mismatch_avt.py).

Block area is counted from drawn layout. For each device group, `parquad/layout/units.py` draws one common-centroid array of the group's units at their chosen size, with a dummy at both ends of every row, a channel per row and a guard ring round the array and between the rows, as the cells will be drawn (our own primitives on SKY130, the kit's PCells on SG13G2). The group's layout factor is the array's box over the gate area of its units, and the loop's factor comes from arrays of its three pairs. The area limit over 15 % of routing is then shared as drawn area, so that a group of small units pays for its rings and channels.

The steps are:

1. m = 0.5, which the loop's design sets (its devices carry gain m^2 into the output), and N from the plan (20 on SKY130, 30 on SG13G2), with Mf1 as a = 10 or 7 units so that the output trim steps by 0.5 % or less.
2. Slope factors from ngspice DC sweeps of M2 and M4 at the loop current of a 20 nA peak triangle at each corner, of one F-array unit at its current, and the capacitance at x from an AC probe at ff.
3. The conveyor study below: its bias Iq and its pmos and nmos unit areas, the largest that keep the pole loss within the hold.
4. The other mirrors share what is left of the drawn area in a least-variance allocation, with each group's mismatch figure from the kit's mismatch probe and its drawn layout factor. The factors are drawn twice at a first budget's units before the study and twice more at the chosen point.
5. The output trim 1 + g at the centre of the untrimmed errors with pole loss over the three corners, both waveforms and 20, 50 and 100 nA peak, each reading corrected by the schematic's ratio to the model where the kit has one (`make converter-residual`, SKY130 only).
6. C from eq. 17 as printed, C = C_eq17 / (5 r_pp) / N x rho x 1.25, where rho is the closed loop's capacitance for exactly 1 % at tt, with the sense and summing nodes, over the fc / f rule's. The MIM area is C less the gates on F, and none is drawn where the gates alone give more.
7. Predictions and checks at tt, ss and ff: relative error, pole loss, loop zero-input error, the input's span against the loop's measured sweep, Monte Carlo yield, ripple, the capacitance for exactly 1 %, tau, settling, start-up, every diode at ff and 85 C, the drain voltages of the summed sense path at ss and the copy's drain at every corner, the Nf cascode's headroom at ss, supply current and area.
8. Bench start points: the capacitor-node voltage of the DC operating point with a DC input at the waveform's rms, and a run length that settles to 0.1 % and then holds two windows of at least tau / 2.

## The design study

The Monte Carlo row asks for 36 of 40 runs within 8 % at 50 nA peak, which needs an output sigma of about 3.8 %. At m = 1 the sizing predicted 8.3 % on SKY130 and 6.9 % on SG13G2. The conveyor's copies carry Iq at zero input, so each copy's mismatch becomes an offset in x or y, and the mirror-node poles cap the copies' area. The model also showed that the conveyor is not the only problem: with no conveyor error at all, the loop devices, the sense copies and the subtraction gave 4.2 % (SKY130) and 4.6 % (SG13G2) at m = 1. Their gains fall with m: a loop product reaches the output with gain m^2, the sense copies with about 4.9 at m = 1 and 1.9 at m = 0.5, and a conveyor copy's relative error with 1.7 to 2.2 at m = 1 and 0.75 to 1.25 at m = 0.5 (the sizing takes every gain by perturbing its closed-loop model). Both kits therefore run at m = 0.5.

On SKY130, m = 0.5 at first left no pole margin: the loop's capacitance at x (0.33 pF at ff) took 0.90 % of the 1 % hold at IB = 4.9 nA. At m = 0.5 each loop device can carry twice the current sigma for half the output error, so the SKY130 loop now has a quarter of its former gate area per device (nfet_01v8 8.06/2.36 um, pfet_01v8 65.34/1.01 um) and puts 0.094 pF on x. The ratio study measured the smaller loop at m = 0.5: its zero-input error at ff and 7 nA went from -0.52 % to -0.09 %, and its spread of mean-Isq deviation over the corners and loop currents stays near 3.4 %. The pmos pair sits at a W/L of 65 rather than 32, because the higher W/L lowers x at ss: at 32 the sizing's sense-path check left M2C 126 mV at ss, 0 C and 1.71 V against 144 mV, and at 65 it keeps 168 mV (design review, finding 51).

### Conveyor candidates

The sizing's study gives each candidate at its best bias, with the pole loss of a 20 nA peak triangle at ff and 85 C with the mux's 1.5 pF, the sigma and its conveyor part at 50 nA peak, the supply current at 100 nA peak and the gate area. The P(36 of 40) figures here use the first trim, before the schematic residual moves the mean.

| Kit | Candidate | Iq | pmos : nmos | nmos / pmos unit | Pole loss | Sigma | Conveyor part | P(36 of 40) | Supply | Gate area | Largest terms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | class-AB copies, equal units | 45 nA | 1 | 107 / 107 um2 | 0.98 % | 4.54 % | 3.98 % | 0.76 | 0.67 uA | 23,900 um2 | Pfp, Pyp, Pxn 1.95 % each |
| SKY130 | class-AB copies, split units (chosen) | 45 nA | 2.74 | 59 / 161 um2 | 0.98 % | 4.26 % | 3.65 % | 0.88 | 0.67 uA | 23,900 um2 | Pfp, Pyp, Pxn 1.59 % each |
| SKY130 | input node held by local feedback, ideal | 30 nA | 2.74 | 48 / 130 um2 | 0.98 % | 3.80 % | 3.08 % | 0.98 | 0.59 uA | 22,600 um2 | Pfp, Pyp, Pxn 1.37 % each |
| SKY130 | buffered mirror nodes, 100 nA each, estimate | 45 nA | 2.74 | 131 / 358 um2 | 0.98 % | 3.80 % | 2.45 % | 0.98 | 1.07 uA | 13,300 um2 | Msub 1.48 %, Nf 1.11 % |
| SG13G2 | class-AB copies, equal units | 45 nA | 1 | 225 / 225 um2 | 0.98 % | 3.76 % | 3.12 % | 0.81 | 0.67 uA | 32,400 um2 | Nyp 1.72 %, Nf 1.15 % |
| SG13G2 | class-AB copies, split units (chosen) | 45 nA | 0.61 | 288 / 174 um2 | 0.98 % | 3.68 % | 3.03 % | 0.84 | 0.67 uA | 32,400 um2 | Nyp 1.52 %, Nf 1.15 % |
| SG13G2 | input node held by local feedback, ideal | 20 nA | 0.61 | 148 / 90 um2 | 0.98 % | 3.27 % | 2.54 % | 0.96 | 0.55 uA | 32,900 um2 | Nyp 1.35 %, Nf 1.12 % |
| SG13G2 | buffered mirror nodes, 100 nA each, estimate | 45 nA | 0.61 | 640 / 388 um2 | 0.98 % | 3.09 % | 2.03 % | 0.98 | 1.07 uA | 27,500 um2 | Nf 1.36 %, Nyp 1.02 % |

Where a candidate can reach the target sigma (3.80 % on SKY130, 3.09 % on SG13G2 at their means), the allocation stops there with the least gate area, so those rows show the target and a P(36 of 40) of 0.98 with less gate area. The same holds for the larger units in the unit-area table below.

Split units spend the pole hold where it buys the most: each group's unit area goes as the root of its variance weight (the sum of gain times mismatch figure squared over its devices) over its node's capacitance per um2. pfet_01v8 matches at 16.2 % um against 8.7 % um for nfet_01v8, so the SKY130 pmos units are 2.74 times the nmos units. On SG13G2 the thick-oxide pmos matches better than the nmos, and the ratio falls to 0.61.

Two candidates are bounds, not circuits, and neither is drawn:

- **Input node held by local feedback.** The study removes the input pole altogether, which lets Iq fall to 20 or 30 nA. A real amplifier only helps if the input node stays the loop's dominant pole, so its own pole must sit above twice its gain times the input pole. At nA currents in weak inversion that asks for an amplifier current of several times Iq per unit of gain, and the loop then has to hold at every corner with the mux's capacitance and the signal's swing of the input pole. We have not designed it. At m = 0.5 the chosen point met the row on the SKY130 schematic without it.
- **Buffered mirror nodes.** The estimate takes each buffered node's pole as I_b / (xi V_T C) and grows the units by I_b / Iq. A weak-inversion buffer turns each node into a two-pole loop that needs compensation, which costs about half of that pole, so the estimate is optimistic. Four buffers take 0.4 uA.

The chosen conveyor adds no local loop, so there is no loop phase margin to hold. The design review's transient found no ringing at x, A or the class-AB input with 1.5 pF (finding list in doc/design_review.rst).

Copies into x and y that share one device, so that their offsets cancel in I2 + I5, would need the shared current to flow from x to y and from y to x (one path for each sign of the input). x and y sit within tens of mV of each other at equal loop currents, so no such floating path fits.

### Conveyor bias

| Iq | SKY130 nmos unit | SKY130 pmos : nmos | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 nmos unit | SG13G2 pmos : nmos | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|---|---|
| 20 nA | input node alone 1.51 % | | | | input node alone 1.28 % | | | |
| 30 nA | 24 um2 | 2.91 | 4.79 % | 0.63 | 138 um2 | 0.64 | 3.82 % | 0.78 |
| 45 nA | 59 um2 | 2.74 | 4.26 % | 0.88 | 288 um2 | 0.61 | 3.68 % | 0.84 |
| 60 nA | 90 um2 | 2.62 | 4.38 % | 0.84 | 421 um2 | 0.58 | 3.86 % | 0.76 |
| 90 nA | 149 um2 | 2.48 | 4.84 % | 0.60 | 674 um2 | 0.55 | 4.34 % | 0.52 |

### Unit area at the chosen bias

| Units over the cap | SKY130 pole loss | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 pole loss | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|
| 0.25 | 0.41 % | 7.62 % | 0.003 | 0.33 % | 6.39 % | 0.02 |
| 0.5 | 0.52 % | 5.61 % | 0.22 | 0.46 % | 4.75 % | 0.33 |
| 1 (chosen) | 0.98 % | 4.27 % | 0.88 | 0.98 % | 3.68 % | 0.84 |
| 2 | 2.74 % | 3.80 % | 0.98 | 2.99 % | 3.09 % | 0.98 |
| 4 | 8.88 % | 3.80 % | 0.98 | 10.06 % | 3.09 % | 0.98 |

At twice the cap both kits would predict 0.98, at a pole loss of about 3 % at 20 nA peak and ff. The 1 % hold protects the relative-error row at every corner, so the sizing keeps it.

### Divider ratio

| m | SKY130 conveyor cap | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 conveyor cap | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|
| 0.5 (chosen) | 107 um2 | 4.53 % | 0.78 | 225 um2 | 3.76 % | 0.77 |
| 1 | 92 um2 | 9.08 % | 8e-5 | 190 um2 | 7.18 % | 0.007 |

This table takes equal units and the chosen bias for both ratios, with the loop's deviation measured at each m.

### Layout factors

| Group | SKY130 | SG13G2 |
|---|---|---|
| sense diode and copy | 2.07 | 2.88 |
| Ns and Nf | 2.53 | 1.67 |
| F array | 3.72 | 2.90 |
| conveyor pmos (top, flip) | 2.90, 3.02 | 2.42, 2.42 |
| conveyor nmos (bottom, flip) | 4.79, 3.65 | 2.08, 2.07 |
| loop pairs | 4.79 | 2.26 |
| all gates | 2.92 | 2.11 |

The F array's small units (19 um2 each) and the conveyor's nmos units take the most area per gate. The loop's figure comes from arrays of its three pairs, not from `tl_loop` as drawn, which covers 2,178 um2 on SKY130 (`signoff run`) for 322 um2 of gate, a factor of 6.8 with its routing and ports. SG13G2's loop cascodes (0.17 um fingers) are drawn at the narrowest contacted finger, 0.30 um, for their factor. The assumed factor of 2 overstated the gate area left for matching on SKY130 by about half (34,700 um2 against 23,200 um2). The smaller capacitor of the corrected ripple model gave no gate area back: the MIM lies over the transistors, and both blocks are now set by their drawn transistor area (67,800 and 69,300 um2), not by the MIM (none on SKY130, 288 um2 on SG13G2).

### Attempts at the Monte Carlo row

| Attempt | Design | Predicted sigma, p(run), P(36 of 40) | SKY130 schematic, 40 runs at tt |
|---|---|---|---|
| 1 | m = 1, conveyor units capped by the pole hold, layout factor 2 | 8.3 %, 0.664, 0.0006 | 29 of 40 (`signoff run` on 7088c2c), 28 of 40 (on 89f9a84) |
| 2 | m = 0.5, quarter-area SKY130 loop, split conveyor units, drawn layout factors | 4.27 %, 0.918, 0.77 | 38 of 40 at the fixed seed (mean -2.50 %, sigma 3.20 %), 37 of 40 at seed 2 (mean -1.58 %, sigma 4.25 %) |

The second attempt meets the row at the fixed seed. The seed-2 run (`signoff sim signoff/rms_sky130.toml mismatch --corner tt --schematic --seed 2`, outside CI) is a score beside it. Its sigma agrees with the prediction within 0.1 %, while the fixed seed drew a narrower spread.

## The chosen point

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| m, N, k | 0.5, 20, 1/10 | 0.5, 30, 1/15 |
| Nf : Ns units | 1 : 10 | 1 : 15 |
| F array units, Mf1 : subtraction : each IB copy : output | 10 : 20 : 100 : 245 | 7 : 14 : 105 : 254 |
| 1 + g | 1.225 | 1.210 |
| Iq | 45 nA | 45 nA |
| xi of an F-array unit at tt | 1.88 | 1.54 |
| C_eq17 | 58.0 pF | 70.5 pF |
| C for exactly 1 % at tt (model) | 6.7 pF | 12.5 pF |
| C, with rho and the margin | 8.4 pF | 15.6 pF |
| gates on F | 19.9 pF | 15.2 pF |
| MIM area | none (F carries 19.9 pF of gates) | 288 um2 |
| C at x (ff, AC probe of M2 and M4) | 0.094 pF | 0.065 pF |
| gate area | 23,200 um2 | 32,800 um2 |
| drawn area (gate area times each group's factor) | 67,800 um2 | 69,300 um2 |
| area, with 15 % routing | 77,950 um2 | 79,710 um2 |

| Device group | SKY130 unit (W/L, um) | SG13G2 unit (W/L, um) |
|---|---|---|
| sense diode and copy (PS, PC) | pfet_01v8_lvt 72.5/17.27, 3 segments in series | sg13_lv_pmos 24.51/6.13, 2 segments, 3 fingers (held to 300 um2) |
| Ns and Nf | nfet_01v8 22.95/20 | sg13_hv_nmos 77.52/7.6, 2 segments, 8 fingers |
| F array (Mf1, subtraction, IB copies, output) | pfet_01v8 2.39/8.11 | sg13_hv_pmos 3.76/5.07 |
| conveyor pmos mirror and flip | pfet_01v8 133.02/1.22 | sg13_hv_pmos 71.12/2.46, 8 fingers |
| conveyor nmos mirror and flip | nfet_01v8 13.07/4.51 | sg13_hv_nmos 70.08/4.11, 8 fingers |

The loop devices keep the sizes of the loop cell (doc/tl_loop.md, with the SKY130 devices at a quarter of their area as above). The sense diode's W/L is 1.4 on SKY130 and 2 on SG13G2, so that it keeps 4 V_T at its least current of 2 IB = 9.7 nA at ff and 85 C. SG13G2's Ns runs at a lower W/L than at m = 1 for the same reason, as segments in series, and SG13G2's sense devices are held to 300 um2 each because their thin-oxide gate current at ff is taken from the sum (0.49 % of the diode's current at 300 um2, 0.66 % at 500 um2). A SKY130 unit is held at L = 20 um, the longest bin of the combined model library, and grows in width beyond that.

## Predictions

| Row | Limit | SKY130 tt / ss / ff | SG13G2 tt / ss / ff |
|---|---|---|---|
| relative error, worst of sine and triangle at 20, 50, 100 nA peak | 5 % | -1.73 / 3.13 / -3.26 % | -2.65 / -2.74 / 3.08 % |
| pole loss, 20 nA peak triangle | 1 % | 0.72 / 0.63 / 0.99 % | 0.66 / 0.54 / 0.97 % |
| loop zero-input error of the sensed I2 | 0.3 % | 0.07 / -0.08 / -0.09 % | -0.01 / -0.01 / -0.09 % |
| ripple, 100 nA peak | 1 % | 0.34 / 0.33 / 0.34 % | 0.80 / 0.88 / 0.65 % |
| supply current, 100 nA peak sine | 1.5 uA | 0.67 uA at every corner | 0.67 uA at every corner |
| area | 80,000 um2 | 77,950 um2 | 79,710 um2 |
| p(run) at 50 nA peak, tt | 0.9 | 0.918 (sigma 4.27 %, mean -1.73 %) | 0.925 (sigma 3.68 %, mean -2.65 %) |
| P(36 of 40) | 0.98 | 0.77 (miss) | 0.82 (miss) |
| p(run) counted over 2,000 drawn samples of the closed-loop model (a score) | | 0.902 (mean -2.35 %, sigma 4.20 %) | 0.927 (mean -2.81 %, sigma 3.60 %) |

The SKY130 errors include the schematic residual, which makes them equal the schematic run they came from, and SG13G2's rest on the model alone. The SKY130 schematic's own figures are in doc/results_schematic.md. tests/test_mismatch_sum.py checks the predicted sigma against a root sum of each device's gain times its mismatch figure over the root of its area, read from the built sizing, on both kits.

On SKY130 the F array's gates alone give 19.9 pF, 3.0 times the 6.7 pF that the closed loop needs for 1 % at tt, so no MIM is drawn. On SG13G2, C carries the 25 % margin. The step from 20 to 100 nA peak settles within 1 % in 1.15 ms on SKY130 at tt and the step back in 4.7 ms, and the converter starts from an empty capacitor (only the F array's leakage and the trickle) within 1 % in 10 to 18 ms, the triangle being the slower waveform. At m = 0.5 the start-up takes longer than at m = 1 for the same C (design review, finding 55), while the smaller C here shortens it again.

Every diode passes the check at ff and 85 C (Vgs of 4 V_T or more, copy within 0.5 % at its diode's drain voltage) on both kits. PS sits at 133 mV (SKY130) and 132 mV (SG13G2) at its least current of 9.7 nA, and Ns at 203 and 139 mV. On SG13G2 the Nf cascode keeps only 88 mV above the thick-oxide Ns at ss, 0 C and 1.14 V against 144 mV.

## What limits each kit

SKY130's sigma is led by the conveyor's pmos copies (Pxn, Pfp and Pyp at 1.6 % each), which the pole hold and pfet_01v8's mismatch figure cap. Held mirror poles or a held input node would lower them, each at the cost of a local loop of its own. The trim's centre puts the Monte Carlo case (50 nA peak sine at tt) at -1.7 %, which costs about 0.02 of p(run).

SG13G2 predicts 0.82. Its largest terms are the conveyor's copies into y and the delivery mirror's Nf. Its conveyor has a harder problem first: at m = 0.5 node x sits at 45 mV above VSS at ff and 85 C at the lowest input, far below what the conveyor's cascoded sink copy into x needs (design review, findings 19 and 48). The SG13G2 converter, which issue 9 builds, needs a higher x at ff (a servo on the gates of M3 and M4) or an input without a sink into x before its Monte Carlo figure means much.

SG13G2 also misses the Nf cascode's headroom. The loop's zero-input hold is judged on I2, the current the converter senses. Each miss is listed in `signoff/pending` with its predicted figure.

## Not covered by the sizing yet

The Vds of every device at ss from an operating point of the whole converter, the input conveyor's headroom, the trickle branch and the VREF buffer are not sized here and are listed in `signoff/pending`. The SKY130 netlist draws them from the design choices in `parquad/kits/sky130.py`, and doc/results_schematic.md gives what its benches show. The capacitance at x counts M2 and M4 only, not the junctions of the conveyor's copies. The mirror-node capacitance per um2 comes from one 100 um2 unit per group and is scaled with the area, and the ripple and settling use the F node's capacitance at tt for the gates at every corner. The layout factors come from unit arrays of each group on its own, not from the cells as they will be placed and routed together. Rows that come from an equation print it in sympy's rendering, and rows that come from a probe, a search or the model name the procedure in words.
