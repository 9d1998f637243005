# Converter sizing

The converter squares its input in two translinear loops, divides by a copy of its own output (IB = m Iout) and averages in a log-domain filter on the capacitor node F. We merge the 2 IB subtraction into F: the squarer's sum I2 + I5 reaches F through an nmos mirror (diode Ns, copy Nf) at k = 4 m / N, and the pmos diode array on F holds Mf1 and the subtraction units, all of one unit size, next to the IB copies and the trimmed output. An input conveyor holds the IIN pin against the mux's capacitance and hands the current to x and, through two flipping mirrors, to y. `parquad size specs/<kit>.toml` sizes all of it from the equations and the loop cell's measured accuracy, and writes every figure below to `build/<kit>/sizing.json` and `sizing.md`.

All figures in this note come from `parquad size specs/sky130.toml` and `parquad size specs/sg13g2.toml` run on the commit that adds this note. The loop figures that they read come from two committed tables: the loop-accuracy table (`make loop-table`, extracted on SKY130 and schematic on SG13G2) for the chosen m = 1, and the ratio study (`make ratio-study`, schematic, doc/ratio_study.md) for the study's m = 0.5.

## How the sizing works

The closed-loop model (`parquad/sizing/model.py`) takes the untrimmed output I_u as its state. The capacitor node sees k (I2 + I5), passed through the sense node and the summing node as two log-domain poles (doc/sense_path.md), against the diode array's I_u / N (1 + 2 k m N) and the trickle's compensation, with I2 and I5 from eq. 8 and eq. 14, corrected by the loop's measured deviation of mean Isq at the loop current (interpolated in ln IB between the three measured currents). Its period-mean fixed point gives the systematic error of eq. 28, and its periodic orbit gives the ripple. Every mirror carries a named relative error, and the sizing finds each device's gain into the output by perturbing the model at 50 nA peak.

The pole model (`parquad/sizing/poles.py`) integrates every log-domain node ahead of the squaring: the conveyor's input node with the mux's 1.5 pF, its two mirror nodes, the two flipping mirrors into y, and x and y. The capacitances are AC probes of the sized devices at ff and 85 C. A sense node after the squarer returns its charge each period and cannot move the mean, so it does not enter the loss.

The steps are:

1. m = 1, as the plan chooses and the study below confirms, and N from the plan (20 on SKY130, 30 on SG13G2), with Mf1 as a = 10 or 7 units so that the output trim steps by 0.5 % or less.
2. Slope factors from ngspice DC sweeps of M2 and M4 at the loop current of a 20 nA peak triangle at each corner, and of one F-array unit at its current.
3. The conveyor bias Iq and the conveyor's unit area from the study below.
4. The other mirrors share what is left of the gate area (the area limit over a layout factor of 2 and 15 % routing) in a least-variance allocation, with each group's mismatch figure from the kit's mismatch probe.
5. The output trim 1 + g at the centre of the untrimmed errors with pole loss over the three corners, both waveforms and 20, 50 and 100 nA peak, each reading corrected by the schematic's ratio to the model where the kit has one (`make converter-residual`, SKY130 only).
6. C from eq. 17 as printed, C = C_eq17 / (5 r_pp) / N x rho x 1.25, where rho is the closed loop's capacitance for exactly 1 % at tt, with the sense and summing nodes, over the fc / f rule's. The MIM area is C less the gates on F, and none is drawn where the gates alone give more.
7. Predictions and checks at tt, ss and ff: relative error, pole loss, loop zero-input error, Monte Carlo yield, ripple, the capacitance for exactly 1 %, tau, settling, start-up, every diode at ff and 85 C, the drain voltages of the summed sense path at ss and the copy's drain at every corner, the Nf cascode's headroom at ss, supply current and area.
8. Bench start points: the capacitor-node voltage of the DC operating point with a DC input at the waveform's rms, and a run length that settles to 0.1 % and then holds two windows of at least tau / 2.

## The design study

Bandwidth at 20 nA peak and matching at 50 nA peak pull the conveyor's device areas in opposite directions. A larger unit matches better but loads its mirror node, and the node's conductance is only Iq / (xi VT). Iq itself is bounded from below by the input node, whose loss alone exceeds the 1 % hold at 20 nA. A larger Iq raises the area that the pole hold allows, but it also raises the offset that each copy's mismatch puts into x and y, because every copy carries Iq at zero input.

The closed loop turns an offset Delta in I2 + I5 into an output error that falls with m (2 m Delta / Irms in the series form, less steeply with the exact loops), so the divider ratio scales every offset's weight. A smaller m costs systematic error (with exact loops the untrimmed error grows from 4.3 to 5.0 % at m = 1 to 14 to 16 % at m = 0.5, which the trim takes out), moves the loops to lower currents where leakage and the pole at x grow, and swings the loops to crests of 2.8 to 3.5 IB, past the squarer bench's range. The ratio study therefore sweeps the loop cell to 4 IB at the currents that m = 0.5 sets. Its m = 1 figures agree with the squarer bench's schematic figures within 0.05 % of mean Isq on both kits (tests/test_ratio_study.py).

For each m the sizing finds the largest conveyor unit that keeps the pole loss of a 20 nA peak triangle at ff and 85 C within the hold (less 2 % kept for rounding), shares the remaining gate area over the other mirrors, and predicts the Monte Carlo yield at 50 nA peak with the trim centred over that m's corners.

| m | SKY130 conveyor cap | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 conveyor cap | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|
| 0.5 | none: x alone passes the hold at IB = 5 nA | | | 227 um2 | 3.64 % | 0.82 |
| 1 | 111 um2 | 8.33 % | 0.0005 | 192 um2 | 6.85 % | 0.016 |

On SKY130 m = 0.5 is out, because the loop's own capacitance at x (0.33 pF at ff) spends the whole pole hold at the lower loop current. On SG13G2 the loop puts only 0.068 pF on x, and m = 0.5 cuts the sigma by almost half. We sized SG13G2 at m = 0.5 and put that point to a fresh design review (doc/design_review.rst, review of the divider-ratio change). The reviewer's ngspice probes showed that the lower loop currents take the sense diodes and node x, which already sit too close to leakage at ff and 85 C with m = 1, further into it: the sense diode conducts more at Vsg = 0 than the loop current at zero input, and x falls to 36 mV at the triangle's crest, where the conveyor's nmos copy carries only 0.70 of its current (findings 30 and 31 of that review). It also showed that the loops run at 4.9 to 30 nA with crests of up to 4.1 IB, below and beyond the ratio study's sweep, which takes IB = m I_rms and reaches 4 IB. Both kits therefore stay at m = 1 until the sense diodes and the bias of x are mended, and m = 0.5 is the next lever for SG13G2's Monte Carlo row.

At m = 1 the sizing sweeps Iq:

| Iq | SKY130 cap | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 cap | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|
| 20 nA | input node alone 2.1 % | | | input node alone 1.6 % | | |
| 30 nA | input node alone 1.1 % | | | 78 um2 | 7.34 % | 0.005 |
| 45 nA | 68 um2 | 8.35 % | 0.0005 | 191 um2 | 6.86 % | 0.015 |
| 60 nA | 112 um2 | 8.29 % | 0.0006 | 283 um2 | 7.13 % | 0.008 |
| 90 nA | 187 um2 | 9.01 % | 0.0001 | 452 um2 | 7.85 % | 0.001 |

At the chosen Iq the trade between the two rows is the conveyor's unit area. The table gives the pole loss of the 20 nA peak triangle at ff and the yield at 50 nA peak for units of a quarter to four times the cap.

| Unit area over the cap | SKY130 pole loss | SKY130 sigma | SKY130 P(36 of 40) | SG13G2 pole loss | SG13G2 sigma | SG13G2 P(36 of 40) |
|---|---|---|---|---|---|---|
| 0.25 | 0.53 % | 14.9 % | 1e-10 | 0.38 % | 11.1 % | 4e-7 |
| 0.5 | 0.62 % | 11.0 % | 8e-7 | 0.50 % | 8.52 % | 0.0003 |
| 1 (chosen) | 0.98 % | 8.29 % | 0.0006 | 0.98 % | 6.86 % | 0.015 |
| 2 | 2.37 % | 6.60 % | 0.035 | 2.78 % | 5.90 % | 0.11 |
| 4 | 7.31 % | 5.61 % | 0.24 | 9.07 % | 5.45 % | 0.24 |

No point meets both rows. We choose the largest unit inside the 1 % pole hold, because the hold protects the relative-error row at every corner while the yield row fails on either side of it. Even four times the cap, at 7 to 9 % pole loss, leaves P(36 of 40) at 0.23 and 0.41.

## The chosen point

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| m, N, k | 1, 20, 1/5 | 1, 30, 2/15 |
| Nf : Ns units | 1 : 5 | 2 : 15 |
| F array units, Mf1 : subtraction : each IB copy : output | 10 : 80 : 200 : 221 | 7 : 56 : 210 : 226 |
| 1 + g | 1.105 | 1.074 |
| Iq | 60 nA | 45 nA |
| xi of an F-array unit at tt | 1.90 | 1.54 |
| C_eq17 | 57.3 pF | 70.5 pF |
| C for exactly 1 % at tt (model) | 9.0 pF | 22.0 pF |
| C, with rho and the margin | 11.2 pF | 27.5 pF |
| gates on F | 29.2 pF | 18.9 pF |
| MIM area | none (F carries 29.2 pF of gates) | 5,705 um2 |
| C at x (ff, AC probe of M2 and M4) | 0.33 pF | 0.068 pF |
| gate area | 34,700 um2 | 34,600 um2 |
| area | 79,820 um2 | 79,670 um2 |

| Device group | SKY130 unit (W/L, um) | SG13G2 unit (W/L, um) |
|---|---|---|
| sense diode and copy (PS, PC) | pfet_01v8_lvt 123.04/16.41, 3 segments in series | sg13_lv_pmos 38.76/6.46, 2 segments, 4 fingers (held to 500 um2) |
| Ns and Nf | nfet_01v8 54.03/20 | sg13_hv_nmos 97.7/10, 10 fingers |
| F array (Mf1, subtraction, IB copies, output) | pfet_01v8 2.38/8.07 | sg13_hv_pmos 3.28/4.43 |
| conveyor pmos mirror and flip | pfet_01v8 110.72/1.01 | sg13_hv_pmos 74.48/2.57, 8 fingers |
| conveyor nmos mirror and flip | nfet_01v8 17.99/6.21 | sg13_hv_nmos 57.12/3.35, 6 fingers |

The loop devices keep the sizes of the loop cell (doc/tl_loop.md). The layout factor of 2 on the gate area is an estimate for large units. The drawn SKY130 `tl_loop`, with its small fingered devices, covers 3.9 times its gate area (3,212 um2 for 834 um2, from the GDS that `make` builds). C comes out below the architecture's first values (88 pF and 70 pF) because the F-array unit's probed xi VT at tt is 49 mV on SKY130 and 40 mV on SG13G2, against the 40 mV and 34 mV the table assumed. A SKY130 unit is held at L = 20 um, the longest bin of the combined model library, and grows in width beyond that.

## Predictions

| Row | Limit | SKY130 tt / ss / ff | SG13G2 tt / ss / ff |
|---|---|---|---|
| relative error, worst of sine and triangle at 20, 50, 100 nA peak | 5 % | -1.46 / 3.47 / -3.65 % (model alone -2.69 / -1.73 / -2.76 %) | -1.69 / -1.76 / 1.35 % |
| pole loss, 20 nA peak triangle | 1 % | 0.74 / 0.65 / 0.99 % | 0.67 / 0.55 / 0.98 % |
| loop zero-input error of the sensed I2 | 0.3 % | 0.06 / -0.11 / -0.20 % | -0.01 / -0.01 / -0.08 % |
| ripple, 100 nA peak | 1 % | 0.32 / 0.31 / 0.33 % | 0.81 / 0.86 / 0.68 % |
| supply current, 100 nA peak sine | 1.5 uA | 0.96 to 0.97 uA | 0.89 uA at every corner |
| area | 80,000 um2 | 79,820 um2 | 79,670 um2 |
| p(run) at 50 nA peak, tt | 0.9 | 0.664 (sigma 8.3 %, mean -0.66 %, miss) | 0.745 (sigma 6.9 %, mean -1.54 %, miss) |
| P(36 of 40) | 0.98 | 0.0006 (miss) | 0.013 (miss) |
| p(run) counted over 2,000 drawn samples of the closed-loop model (a score) | | 0.656 (mean -2.76 %, sigma 8.2 %) | 0.753 (mean -2.06 %, sigma 6.9 %) |

The SKY130 errors include the schematic residual (doc/sense_path.md), which makes them equal the schematic run they came from, and SG13G2's rest on the model alone. The closed loop with the sense and summing nodes needs 9.0 pF (sine) and 6.3 pF (triangle) for exactly 1 % ripple at tt on SKY130, and 22.0 and 18.5 pF on SG13G2. On SKY130 the F array's gates alone give 29.2 pF, 3.3 times that, so no MIM is drawn, and on SG13G2 C carries the 25 % margin. tau = N xi VT C / (2 I_rms) at 20 nA peak is 1.24 to 1.26 ms on SKY130. The averaged loop's small-signal time constant is about 19 % longer (1.48 to 1.51 ms). At a DC input the model gives 9 / (4 sqrt 17) = 0.546 N xi VT C / I, 9 % above the formula, which a hand calculation in the tests confirms, and the bench run lengths use the model's figure. On SKY130 a step from 20 to 100 nA peak settles within 1 % in 1.25 to 1.28 ms and the step back in 5.6 to 5.7 ms, and the converter starts from an empty capacitor (only the F array's leakage and the trickle) within 1 % in 10 to 17 ms, the triangle being the slower waveform. The longest bench run from the predicted start point is about 6.3 ms on SKY130 and 8.3 ms on SG13G2, with the DC start point up to 2.3 % from the periodic state.

Every diode passes the check at ff and 85 C (Vgs of 4 V_T or more, copy within 0.5 % at its diode's drain voltage) on both kits. The summed sense diode PS sits at 145 mV (SKY130) and 148 mV (SG13G2) at its least current of 21.9 nA, and the summing diode Ns at 233 and 139 mV. On SG13G2 the Nf cascode keeps only 115 mV above the thick-oxide Ns at ss, 0 C and 1.14 V against 144 mV.

## What limits each kit

On SKY130 the Monte Carlo row is out of reach with this topology inside the area limit. The input conveyor's copies carry Iq at zero input, so each copy's mismatch becomes an offset in x or y, and the mirror-node poles cap their area at 68 to 190 um2. The pfet_01v8 figure (16.2 % um) makes the conveyor's five pmos devices the largest terms (2.6 to 3.4 % of output sigma each). A smaller m would cut their weight, but the loop's capacitance at x leaves no pole margin at the lower loop current.

On SG13G2 the same holds at m = 1 (P(36 of 40) of 0.013). m = 0.5 predicted 0.90 before the sense path changed and was not sized again. The summed sense diode sits at 2 IB at its least current, so it would meet its check at the lower loop currents of m = 0.5 more easily than the separate diodes did, while the bias of x at ff is still open.

The levers left are in the topology: a bias above VSS for the gates of M3 and M4, which with the summed sense diode opens the way to m = 0.5 on SG13G2, a conveyor whose copies into y are taken from the copy into x (so that an offset cancels between x and y instead of adding), buffered mirror nodes whose pole does not scale with the matched area, and on SKY130 a loop with less capacitance at x so that a smaller m fits. Each changes the plan and needs a design review before the converter's netlist is written.

SG13G2 also misses the Nf cascode's headroom. The loop's zero-input hold is judged on I2, the current the converter senses. I4 reaches -0.85 % of IB at ff and 14 nA on the extracted SKY130 cell, from M4's drain-to-well leakage, and the converter does not sense it. Each miss is listed in `signoff/pending` with its predicted figure.

## Not covered by the sizing yet

The Vds of every device at ss from an operating point of the whole converter, the input conveyor's headroom, the trickle branch and the VREF buffer are not sized here and are listed in `signoff/pending`. The SKY130 netlist draws them from design choices in `parquad/sizing/circuit.py`, and doc/results_schematic.md gives what its benches show. The capacitance at x counts M2 and M4 only, not the junctions of the conveyor's copies. The mirror-node capacitance per um2 comes from one 100 um2 unit per group and is scaled with the area, and the ripple and settling use the F node's capacitance at tt for the gates at every corner. Rows that come from an equation print it in sympy's rendering, and rows that come from a probe, a search or the model name the procedure in words.
