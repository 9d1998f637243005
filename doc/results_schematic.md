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
| IIN | input current, held at about one pfet Vsg above VSS (0.56 to 0.84 V over the corners and plus or minus 100 nA of DC input in one-off operating points) |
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

The converter runs at m = 0.5, with the SKY130 loop at a quarter of its former device area and the conveyor's pmos units 2.74 times its nmos units (doc/sizing.md). All figures below come from `signoff run signoff/rms_sky130.toml -j 5` on the working tree of the commit that adds this note (2 minutes and 15 s of wall time, 9.5 minutes of CPU time), which runs every bench at schematic level because the converter has no layout yet. The same command on the tree that adds the SG13G2 section, with the loop port G tied to VSS in the SKY130 squarer, gave the same figures to the last printed digit. The squarer cell at ss and ff comes from `signoff sim signoff/rms_sky130.toml squarer --corner C --schematic`, because its row is held at tt only. Each transient starts from the sizing's operating point for its corner and amplitude, settles, and then prints a figure only if the mean output of its last two windows (each at least tau / 2 and a whole number of periods) agrees within 0.2 %.

The input is driven through the mux's 1.5 pF from the sizing. The reference rms is that of the applied current, read from the same run.

## Results against the predictions

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 1.73 % | 3.13 % | 3.26 % | model alone 2.26 / 1.83 / 3.10 % |
| ripple, 100 nA peak | 1 % | 0.48 % | 0.53 % | 0.38 % | 0.34 / 0.33 / 0.34 % |
| supply current, 100 nA peak sine | 1.5 uA | 0.75 uA | 0.73 uA | 0.77 uA | 0.67 / 0.67 / 0.67 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.95 | | | p(run) 0.918 |
| squarer output against eq. 8 and eq. 14 | 10 % | 4.87 % | 5.23 % | 3.60 % | |
| capacitance for 1 %, tool against ngspice | 10 % | 35.0 % (miss) | 42.0 % | 16.3 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | 2.54 % | 5.91 % | 3.17 % | |
| settling after a step to 100 nA peak | | 1.22 ms | 1.22 ms | 1.30 ms | 1.15 / 1.17 / 1.16 ms |
| settling after the step back to 20 nA peak | | 4.28 ms | 4.23 ms | 4.75 ms | 4.71 / 4.79 / 4.74 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 15.5 ms | 16.8 ms | 13.7 ms | 12.9 / 14.5 / 8.2 ms |

The squarer and capacitor rows are held at tt only, and the Monte Carlo row at tt only. The settling and start-up figures have no limit in the specification. The relative-error prediction is the closed-loop model's before the schematic residual (doc/sense_path.md). With the residual, which comes from `make converter-residual` on the same netlist, the sizing's figures equal the run's.

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | -1.13 % | 0.99 % | -3.00 % |
| sine 50 nA | -1.73 % | -0.19 % | -3.26 % |
| sine 100 nA | -1.48 % | -0.19 % | -2.89 % |
| triangle 20 nA | 0.83 % | 3.13 % | -1.16 % |
| triangle 50 nA | 0.27 % | 1.83 % | -1.09 % |
| triangle 100 nA | 0.21 % | 1.55 % | -1.21 % |

A negative error is an output above the input's rms (eq. 28). Within a corner the error moves by at most 1.6 % from 20 to 100 nA peak, and the triangle reads about 2 % lower than the sine at every corner, which the single trim cannot take out. The exact loops alone give about 1 % of that at m = 0.5 (design review, finding 54). The spread between corners sets the worst case: ss reads low and ff high.

### The capacitor row

The schematic ripples 0.48 % (sine) and 0.34 % (triangle) at 100 nA peak and tt with 19.9 pF of gates on F, against the tool's 0.34 %, and the row misses by 35.0 % at tt. At m = 1 half of the schematic's sine ripple was a term at f, not 2 f, which came from the input conveyor: Iin reaches x through one mirror and y through two, so the two loops see the input at slightly different times (doc/sense_path.md lists the three attempts made then). The split of the ripple into f and 2 f was not measured again at m = 0.5.

### Monte Carlo

38 of the 40 runs at tt lie within 8 %, against 36. The errors run from -9.47 % to +4.65 % with a mean of -2.50 % and a sigma of 3.20 %. The sizing predicted a sigma of 4.27 %, a mean of -1.73 % and p(run) = 0.918, which gives 36.7 runs on average. A second draw outside CI (`signoff sim signoff/rms_sky130.toml mismatch --corner tt --schematic --seed 2`) gave 37 of 40, from -12.0 % to +6.87 %, with a mean of -1.58 % and a sigma of 4.25 %. That draw is a score beside the gated figure, not a gate. At m = 1 the same bench gave 28 of 40.

### Headroom

One-off operating points of this netlist at ss, 0 C and 1.71 V, with -100, 0 and +100 nA of DC input (decks kept outside the repository), leave the nmos follower Mn 108 to 131 mV of drain voltage, under 4 V_T + 50 mV (144 mV at 0 C). Mp keeps 0.33 V. VREF sits 37 to 40 mV from the input pin at 100 nA of DC input. The sizing does not check these yet.

## Least margin

Among the rows that the schematic meets, the relative error at ff has the least margin, 3.26 % against 5 % (sine, 50 nA peak), and then the error at ss, 3.13 % (triangle, 20 nA peak). The Monte Carlo row passes with two runs to spare at the fixed seed and one at seed 2.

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

All figures come from `signoff run signoff/rms_sg13g2.toml -j 4` on the tree of the commit that sets the kick's reference to two trickles (5 minutes of wall time), and the trim is centred on the schematic residual of the same netlist before the kick, from the accuracy bench at every corner (`python -m parquad.study.residual sg13g2` on three `signoff sim ... accuracy` runs).

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 4.15 % | 3.07 % | 4.28 % | with the residual 4.17 / 3.07 / 4.27 % |
| ripple, 100 nA peak | 1 % | 0.83 % | 0.97 % | 0.53 % | 0.79 / 0.87 / 0.64 % |
| supply current, 100 nA peak sine | 1.5 uA | 1.17 uA | 1.00 uA | 1.07 uA | 0.67 / 0.67 / 0.67 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.875 (miss) | | | p(run) 0.913 |
| squarer output against eq. 8 and eq. 14 | 10 % | 2.03 % | | | |
| capacitance for 1 %, tool against ngspice | 10 % | 4.84 % | 17.95 % | 56.7 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | not settled | 5.22 % | 7.40 % | |
| settling after a step to 100 nA peak | | 1.30 ms | 1.14 ms | 1.71 ms | 1.09 / 0.99 / 1.37 ms |
| settling after the step back to 20 nA peak | | 5.60 ms | 4.69 ms | 7.88 ms | 4.48 / 4.07 / 5.71 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 4.2 ms | 2.8 ms | 6.8 ms | 11.3 / 12.1 / 9.3 ms (no kick in the model) |

The squarer, capacitor and Monte Carlo rows are held at tt only. The supply current reads 0.33 to 0.50 uA above the sizing's branch sum, which leaves out the level servo, the kick, the bias branches and the VREF replica; the difference was not split further. The stretch row misses most at 10 nA peak, where the loops run at 2.5 to 3.5 nA (7.4 % for the triangle at ff). At tt the 10 nA triangle did not settle within the bench's run: its last two windows differ by 0.225 % against 0.2 %, so the row prints no tt figure. With the kick's reference at four trickles the same run read 11.7 % at tt and -8.65 % at ff, where the kick held the output up (design review, finding 67).

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | 0.66 % | -1.69 % | -1.37 % |
| sine 50 nA | -2.95 % | -3.07 % | -4.12 % |
| sine 100 nA | -3.52 % | -3.01 % | -4.28 % |
| triangle 20 nA | 4.15 % | 0.92 % | 1.84 % |
| triangle 50 nA | -0.42 % | -0.98 % | -1.82 % |
| triangle 100 nA | -1.54 % | -1.12 % | -2.41 % |

Within a corner the reading rises with amplitude by 3 to 6 %, and the triangle reads about 3.5 % lower than the sine at 20 nA peak. One-off operating points with DC input show the same trend (10 nA reads 2.7 % high and 70 nA 8.8 % high at tt), so it is a static gain that grows with level rather than a pole; its source was not found. The trim sits at the centre of the whole spread, -4.28 % to +4.15 %, which puts the Monte Carlo point (sine, 50 nA, tt) at -2.95 %.

### Monte Carlo

35 of the 40 runs at tt lie within 8 %, against 36. The errors run from -15.2 % to +4.4 % with a mean of -3.81 % and a sigma of 4.28 %. The sizing predicted a mean of -2.94 %, a sigma of 3.69 % and p(run) = 0.913. The mean is the trim's offset at this point of the spread: centred on the Monte Carlo point alone, the trim would move every case by about +2.95 % and put the triangle at 20 nA peak and tt at about +7.1 %, so the row is listed as a miss in `signoff/pending` with this figure. A second draw outside CI (`signoff sim signoff/rms_sg13g2.toml mismatch --corner tt --schematic --seed 2`) gave 36 of 40, from -15.6 % to +6.0 %, with a mean of -2.20 % and a sigma of 4.89 %. That draw is a score beside the gated figure, not a gate.

## Least margin

Among the rows that the SG13G2 schematic meets, the ripple at ss has the least margin, 0.97 % against 1 %, and then the relative error at ff, 4.28 % against 5 % (sine, 100 nA peak).
