# The converter at schematic level

The converter's cells are netlisted from `build/<kit>/sizing.json` by `parquad build specs/<kit>.toml`, one generator for both kits, and every bench of the specification runs on them at tt, ss and ff. This note sets each simulated figure beside the sizing's prediction (doc/sizing.md) and explains where the two part. No layout exists yet except SKY130's `tl_loop`, so every row below is judged on the schematic only. SKY130 comes first, then SG13G2 with the three parts that its kit data switches on.

# SKY130

## The circuit as netlisted

| Cell | Content |
|---|---|
| `input_stage` | class-AB followers Mn and Mp on the IIN pin, biased by a replica stack from IBIAS; the top, bottom and flipping mirrors of the conveyor into x and y; the cascode bias stacks; the VREF replica; Nsu, the start-up pull-down of the sense replica's VCL |
| `squarer` | the inward and outward `tl_loop` on one sense diode PS, its copy PC with the cascode PCk into SUM, and the replica PL over PLk that sets the cascode's gate VCL (doc/sense_path.md); on SKY130 the loops' pmos gates (port G of `tl_loop`) are tied to VSS |
| `lp_filter` | the cascoded Ns and Nf delivery mirror at k = 1/10 with Nl, the sense replica's sink, the F array (Mf1, subtraction, both IB copies and the trimmed output) and the trickle chains; F carries the F array's gates and no MIM |
| `rms_converter` | the three cells, with the squarer's SUM at the filter's input and VCL shared by all three |

| Pin | Function |
|---|---|
| IIN | input current, held at about one pfet Vsg above VSS (0.56 to 0.84 V over the corners and plus or minus 100 nA of DC input in one-off operating points). The figures hold with 1.5 pF on IIN in total, counting the pad, the ESD diodes, the mux and the sensor. More capacitance lowers the reading. |
| IOUT | output current into a load at mid-supply |
| IBIAS | 45 nA sunk from the pin by the testbench |
| VREF | unloaded replica of the input followers, for the mux's VBIAS |
| VDD, VSS | supply |

Three things were added to the sizing's devices once the first netlist ran. Each is drawn from the sizing by `parquad/sizing/circuit.py`.

- **Cascoded conveyor mirrors.** The first netlist had plain mirrors, and its copies sat 0.5 to 0.9 V of drain voltage away from their diodes. In weak inversion the kit's devices changed their current by 4 to 11 % per volt there, so the path into x had 3.9 % and the path into y 8.6 % more gain than one. A one-off ngspice run of that netlist (tt, 50 nA peak sine, deck not kept) read 17 % high. Each mirror of the conveyor is now a low-voltage cascode mirror, with the diode and every copy cascoded from one bias, so that all its lower devices share a drain voltage. The nmos bias is two diodes at Iq / 16. The pmos bias needs a long pfet_01v8_lvt diode and pfet_01v8_lvt cascodes, because two pfet_01v8 diodes in series leave the mirror no headroom at ss. After this change a one-off DC sweep of the converter (deck not kept) was symmetric in the sign of the input within 0.3 %.
- **Summed sense path.** The first netlist sensed I2 and I5 with separate pfet_01v8_lvt diodes at W/L 9.4, whose copies were cascoded from a bias set at a loop current of 35 nA. At ff and 85 C those diodes sat at 30 to 60 mV and the converter read 56 % high at 20 nA peak. Both loops now hang from one diode whose copy sits at the diode's drain voltage (doc/sense_path.md). At m = 0.5 its W/L is 1.4, so that it keeps 4 V_T at its least current of 9.7 nA at ff.
- **Trickle chains.** A 0.42 um pfet_01v8 copy of the 40/1 IBIAS diode carries about ten times the current that its W/L gives. In one-off operating points the first netlist fed 0.95 nA (ff) to 1.5 nA (ss) into each loop instead of 0.1 nA, and two whole `signoff run`s before and after the change show the ss error at 20 nA peak moving by about 19 %. The trickle sources are now chains of long pfets, ten times the length that W/L gives, and carry 0.12 to 0.25 nA in the same one-off operating points.

Groups of equal units are one kit instance with `m` and `mult` set to the count. `m` scales the current and `mult` divides the kit's mismatch draw by the root of the count. A one-off ngspice run of 751 single instances against the same netlist with `m` gave the same output within 0.003 % and took four times as long.

## How the benches run

The converter runs at m = 0.5, with the SKY130 loop at a quarter of its former device area and the conveyor's pmos units 2.74 times its nmos units (doc/sizing.md). All figures below come from `signoff run signoff/rms_sky130.toml -j 3` on the tree of the commit that sets reltol to 1e-4 in the transient benches (5 minutes and 13 s of wall time and 15 minutes of CPU time, beside the SG13G2 run), which runs every bench at schematic level because the converter has no layout yet. The trim comes from the sizing with the schematic residual of `make converter-residual`, run at reltol 1e-4 on the same netlist before the trim moved. The squarer cell at ss and ff comes from `signoff sim signoff/rms_sky130.toml squarer --corner C --schematic`, because its row is held at tt only. Each transient starts from the sizing's operating point for its corner and amplitude, settles, and then prints a figure only if the mean output of its last two windows (each at least tau / 2 and a whole number of periods) agrees within 0.2 %.

The input is driven through the mux's 1.5 pF from the sizing. The reference rms is that of the applied current, read from the same run. Every figure is taken at 20 kHz, the specification's f_min. The input conveyor's gain falls above it, so the converter reads low at higher frequencies, and the relative-error row is held at 20 kHz only.

The benches set ngspice's gmin to 1e-15 S, because the default of 1e-12 S across every junction leaks part of the nA currents at 85 C and moves the readings. They set reltol to 1e-4 with a 1 us step, because at the default of 1e-3 the cases at 20 nA peak settle to another level.

## Results against the predictions

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 1.40 % | 3.08 % | 3.12 % | model alone 1.84 / 1.41 / 2.68 % |
| ripple, 100 nA peak | 1 % | 0.48 % | 0.53 % | 0.38 % | 0.34 / 0.33 / 0.34 % |
| supply current, 100 nA peak sine | 1.5 uA | 0.75 uA | 0.73 uA | 0.77 uA | 0.67 / 0.67 / 0.67 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.95 | 1.0 | 0.95 | p(run) 0.925 at tt |
| squarer output against eq. 8 and eq. 14 | 10 % | 4.87 % | 5.23 % | 3.60 % | |
| capacitance for 1 %, tool against ngspice | 10 % | 34.9 % (miss) | 42.0 % | 16.3 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | 2.66 % | 6.02 % | 3.12 % | |
| settling after a step to 100 nA peak | | 1.21 ms | 1.21 ms | 1.29 ms | 1.15 / 1.17 / 1.15 ms |
| settling after the step back to 20 nA peak | | 4.25 ms | 4.20 ms | 4.72 ms | 4.70 / 4.78 / 4.73 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 15.4 ms | 16.7 ms | 13.7 ms | 12.9 / 14.5 / 8.2 ms |

The squarer and capacitor rows are held at tt only. The specification's Monte Carlo row names no corners, and `signoff` then draws its samples at tt only, so both configurations add a row, `mismatch_yield_ss_ff`, that draws the same 40 seeds at ss and ff. The settling and start-up figures have no limit in the specification. The relative-error prediction is the closed-loop model's before the schematic residual (doc/sense_path.md). With the residual, which comes from `make converter-residual` on the same netlist, the sizing's figures equal the run's.

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | -1.25 % | 0.88 % | -3.12 % |
| sine 50 nA | -1.40 % | 0.14 % | -2.92 % |
| sine 100 nA | -1.07 % | 0.22 % | -2.48 % |
| triangle 20 nA | 0.78 % | 3.08 % | -1.21 % |
| triangle 50 nA | 0.38 % | 1.99 % | -1.17 % |
| triangle 100 nA | 0.64 % | 1.97 % | -0.78 % |

A negative error is an output above the input's rms (eq. 28). Within a corner the error moves by at most 1.1 % from 20 to 100 nA peak, and the triangle reads about 2 % lower than the sine at every corner, which the single trim cannot take out. The exact loops alone give about 1 % of that at m = 0.5 (design review, finding 54). The spread between corners sets the worst case: ss reads low and ff high.

### The capacitor row

The schematic ripples 0.48 % (sine) and 0.35 % (triangle) at 100 nA peak and tt with 19.9 pF of gates on F, against the tool's 0.34 %, and the row misses by 34.9 % at tt. At m = 1 half of the schematic's sine ripple was a term at f, not 2 f, which came from the input conveyor: Iin reaches x through one mirror and y through two, so the two loops see the input at slightly different times (doc/sense_path.md lists the three attempts made then). The split of the ripple into f and 2 f was not measured again at m = 0.5.

### Monte Carlo

The 40 runs meet the row at every corner: 38 lie within 8 % at tt, 40 at ss and 38 at ff, against 36. At tt the errors run from -9.11 % to +4.98 % with a mean of -2.16 % and a sigma of 3.24 %, at ss from -7.67 % to +6.50 % (mean -0.64 %, sigma 3.26 %) and at ff from -10.06 % to +3.14 % (mean -3.61 %, sigma 3.02 %). The mean follows each corner's trimmed reading of the 50 nA peak sine (-1.40, +0.14 and -2.92 %), so ff, which reads highest, has the least room in its low tail. The sizing predicts tt only: a sigma of 4.27 %, a mean of -1.40 % and p(run) = 0.925, which gives 37.0 runs on average. A second draw at tt outside CI (`signoff sim signoff/rms_sky130.toml mismatch --corner tt --schematic --seed 2`, on the same tree) gave 38 of 40, from -11.7 % to +7.18 %, with a mean of -1.24 % and a sigma of 4.29 %. That draw is a score beside the gated figure, not a gate. At m = 1 the same bench gave 28 of 40.

### Headroom

One-off operating points of this netlist at ss, 0 C and 1.71 V, with -100, 0 and +100 nA of DC input (decks kept outside the repository), leave the nmos follower Mn 108 to 131 mV of drain voltage, under 4 V_T + 50 mV (144 mV at 0 C). Mp keeps 0.33 V. VREF sits 37 to 40 mV from the input pin at 100 nA of DC input. The sizing does not check these yet.

## Least margin

Among the rows that the schematic meets, the relative error at ff has the least margin, 3.12 % against 5 % (sine, 20 nA peak), and then the error at ss, 3.08 % (triangle, 20 nA peak). At the fixed seeds the Monte Carlo row passes with two runs to spare at tt and ff and four at ss.

# SG13G2

## What differs from SKY130

The SG13G2 cells come from the same generator and templates, with the device table and design choices of `parquad/kits/sg13g2.py`. The averaging capacitor is cap_cmim in parallel with the F array's gates (the sizing asks for no MIM area at this point, because the 15.6 pF of gates already holds the ripple), and the models load at the specification's passive corner (cap_typ at tt, cap_wcs at ss, cap_bcs at ff). Four parts changed once the first SG13G2 netlist ran, each found with one-off operating points and `signoff sim` runs whose decks stayed outside the repository.

| Part | First netlist | Now | Why |
|---|---|---|---|
| loops' pmos gates | on VSS | port G, held by a level servo in the squarer | x sat 20 to 90 mV above VSS at ff, and the conveyor's sink copy into x starved: 3.1 nA out for 20 nA of DC input |
| conveyor stack | thick-oxide pmos and nmos mirrors, thin-oxide followers 40/1 | thin-oxide pmos mirrors (W/L 3.6), thick-oxide nmos mirrors at W/L 144, thick-oxide followers 7/1 | Mp sat at 2 to 7 mV of drain voltage at every corner; the stack did not fit 1.14 V at ss |
| nmos cascode bias | stacked diodes, lower devices at 0.35 V | wide-swing bias, lower devices about 5 V_T above VSS | x sits 0.15 to 0.35 V above VSS, so the copies' cascodes sat in triode and put about +1.1 nA into x at tt; the accuracy bench read 9 to 18 % low at 20 nA peak |
| start-up | trickle only | a kick that pulls F down while a 20-unit copy of the F array carries less than two trickles (0.2 nA) | from an empty capacitor the output stayed at pA at tt; the loops at 0.1 nA cannot carry the input |

The trickle chains are 3.2 times longer than their W/L gives, from one-off operating points of a 0.3 um wide sg13_lv_pmos (0.26 to 0.39 nA where W/L gives 0.1 nA).

**Level servo.** A replica Mr of the loops' M4 sits with its source at R. Two thin-oxide nmos at one gate voltage, Ma (a diode at Iq / 16, W/L 0.25) and Mb (W/L 61, source at R), agree on their current only where R sits a floor above VSS; Mb's current, mirrored by Pd and Pg, lifts G against the sink Ng. Where x already sits higher, Mb is off and Ng holds G on VSS. The loop product does not depend on G, because M3 and M4 share it. One-off operating points give G = 0.3 mV at ss, 10 mV at tt and 111 mV at ff, and `tests/test_level_servo.py` checks G and x at ss and ff at plus and minus 20 nA. On SKY130 x sits 0.4 V or more above VSS, and with the servo in place its high-impedance gate node moved the SKY130 readings by about 0.5 % (`signoff sim ... accuracy --corner tt` with and without), so SKY130's loops keep their gates on VSS.

**Wide-swing bias.** Nb2, a replica of the nmos cascodes at their current density, stands on Nb1, a narrow device in triode whose gate is on VCN. They carry one current, so VCNM sits V_T ln(1 + K) above VSS with K = 150, whatever the threshold. One-off operating points put the diode's lower device at 111 to 161 mV over the corners and the copy into x within 8 to 17 mV of it at ss and tt. At ff, where Nb2 sits at 3 mV of Vgs and leaves saturation, the copy runs up to 40 mV below it at +10 nA.

## Results against the predictions

All figures come from `signoff run signoff/rms_sg13g2.toml -j 3` on the tree of the commit that sets reltol to 1e-4 in the transient benches (7 minutes and 43 s of wall time and 23 minutes of CPU time, beside the SKY130 run). The benches run as on SKY130, at gmin 1e-15 S and reltol 1e-4 with a 1 us step, and the trim is centred on the schematic residual of `make converter-residual`, run at reltol 1e-4 on the same netlist before the trim moved. The relative-error row is held at 20 kHz only. The figures hold with 1.5 pF on IIN in total, counting the pad, the ESD diodes, the mux and the sensor.

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 4.10 % | 2.64 % | 3.83 % | with the residual 4.10 / 2.64 / 3.83 %, model alone 3.87 / 3.96 / 2.81 % |
| ripple, 100 nA peak | 1 % | 0.83 % | 0.97 % | 0.53 % | 0.80 / 0.87 / 0.65 % |
| supply current, 100 nA peak sine | 1.5 uA | 1.17 uA | 1.00 uA | 1.07 uA | 0.67 / 0.67 / 0.67 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.875 (miss) | 0.875 (miss) | 0.825 (miss) | p(run) 0.925 at tt |
| squarer output against eq. 8 and eq. 14 | 10 % | 2.03 % | | | |
| capacitance for 1 %, tool against ngspice | 10 % | 4.84 % | 17.9 % | 56.9 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | not settled | 5.53 % | 7.26 % | |
| settling after a step to 100 nA peak | | 1.30 ms | 1.14 ms | 1.71 ms | 1.09 / 0.99 / 1.37 ms |
| settling after the step back to 20 nA peak | | 5.56 ms | 4.69 ms | 7.82 ms | 4.47 / 4.06 / 5.69 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 4.1 ms | 2.8 ms | 6.7 ms | 11.3 / 12.0 / 9.3 ms (no kick in the model) |

The squarer and capacitor rows are held at tt only, and the Monte Carlo row at tt, ss and ff through the added row `mismatch_yield_ss_ff`. The supply current reads 0.33 to 0.50 uA above the sizing's branch sum, which leaves out the level servo, the kick, the bias branches and the VREF replica; the difference was not split further. The stretch row misses most at 10 nA peak, where the loops run at 2.5 to 3.5 nA (7.26 % for the triangle at ff). At tt the 10 nA triangle did not settle within the bench's run: its last two windows differ by 0.212 % against 0.2 %, so the row prints no tt figure. With the kick's reference at four trickles, an earlier run of this bench read 11.7 % at tt and -8.65 % at ff, where the kick held the output up (design review, finding 67).

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | 0.53 % | -1.27 % | -1.55 % |
| sine 50 nA | -2.64 % | -2.64 % | -3.83 % |
| sine 100 nA | -3.08 % | -2.60 % | -3.83 % |
| triangle 20 nA | 4.10 % | 1.32 % | 1.72 % |
| triangle 50 nA | -0.33 % | -0.57 % | -1.76 % |
| triangle 100 nA | -1.08 % | -0.72 % | -1.95 % |

Within a corner the reading rises with amplitude by 1.3 to 5.2 %, and the triangle reads 2.6 to 3.6 % lower than the sine at 20 nA peak. One-off operating points with DC input show the same trend (10 nA reads 2.7 % high and 70 nA 8.8 % high at tt), so it is a static gain that grows with level rather than a pole; its source was not found. The trim sits at the centre of the whole spread, -3.83 % to +4.10 %, which puts the Monte Carlo point (sine, 50 nA) at -2.64 % at tt and ss and -3.83 % at ff.

### Monte Carlo

The row misses at every corner: 35 of the 40 runs lie within 8 % at tt and at ss and 33 at ff, against 36. At tt the errors run from -14.9 % to +4.71 % with a mean of -3.49 % and a sigma of 4.28 %, at ss from -15.5 % to +4.78 % (mean -3.49 %, sigma 4.38 %) and at ff from -14.5 % to +2.63 % (mean -4.62 %, sigma 3.82 %). The sizing predicted a mean of -2.64 %, a sigma of 3.69 % and p(run) = 0.925 at tt. The mean is the trim's offset at this point of the spread: centred on the Monte Carlo point alone, the trim would move every case by about +2.64 % and put the triangle at 20 nA peak and tt at about +6.7 %, so the row is listed as a miss in `signoff/pending` with these figures. A second draw at tt outside CI (`signoff sim signoff/rms_sg13g2.toml mismatch --corner tt --schematic --seed 2`, on the same tree) gave 36 of 40, from -15.3 % to +6.41 %, with a mean of -1.88 % and a sigma of 4.91 %. That draw is a score beside the gated figure, not a gate.

## Least margin

Among the rows that the SG13G2 schematic meets, the ripple at ss has the least margin, 0.97 % against 1 %, and then the relative error at tt, 4.10 % against 5 % (triangle, 20 nA peak).
