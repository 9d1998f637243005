# SKY130 converter at schematic level

The converter's SKY130 cells are netlisted from `build/sky130/sizing.json` by `parquad build specs/sky130.toml`, and every bench of the specification runs on them at tt, ss and ff. This note sets each simulated figure beside the sizing's prediction (doc/sizing.md) and explains where the two part. No layout exists yet except `tl_loop`, so every row below is judged on the schematic only.

## The circuit as netlisted

| Cell | Content |
|---|---|
| `input_stage` | class-AB followers Mn and Mp on the IIN pin, biased by a replica stack from IBIAS; the top, bottom and flipping mirrors of the conveyor into x and y; the cascode bias stacks; the VREF replica; Nsu, the start-up pull-down of the sense replica's VCL |
| `squarer` | the inward and outward `tl_loop` on one sense diode PS, its copy PC with the cascode PCk into SUM, and the replica PL over PLk that sets the cascode's gate VCL (doc/sense_path.md) |
| `lp_filter` | the cascoded Ns and Nf delivery mirror at k = 1/5 with Nl, the sense replica's sink, the F array (Mf1, subtraction, both IB copies and the trimmed output) and the trickle chains; F carries the F array's gates and no MIM |
| `rms_converter` | the three cells, with the squarer's SUM at the filter's input and VCL shared by all three |

| Pin | Function |
|---|---|
| IIN | input current, held at about one pfet Vsg above VSS (0.58 to 0.84 V over the corners in one-off operating points) |
| IOUT | output current into a load at mid-supply |
| IBIAS | 60 nA sunk from the pin by the testbench |
| VREF | unloaded replica of the input followers, for the mux's VBIAS |
| VDD, VSS | supply |

Three things were added to the sizing's devices once the first netlist ran. Each is drawn from the sizing by `parquad/sizing/circuit.py`.

- **Cascoded conveyor mirrors.** The first netlist had plain mirrors, and its copies sat 0.5 to 0.9 V of drain voltage away from their diodes. In weak inversion the kit's devices changed their current by 4 to 11 % per volt there, so the path into x had 3.9 % and the path into y 8.6 % more gain than one. A one-off ngspice run of that netlist (tt, 50 nA peak sine, deck not kept) read 17 % high. Each mirror of the conveyor is now a low-voltage cascode mirror, with the diode and every copy cascoded from one bias, so that all its lower devices share a drain voltage. The nmos bias is two diodes at Iq / 16. The pmos bias needs a long pfet_01v8_lvt diode and pfet_01v8_lvt cascodes, because two pfet_01v8 diodes in series leave the mirror no headroom at ss. After this change a one-off DC sweep of the converter (deck not kept) was symmetric in the sign of the input within 0.3 %.
- **Summed sense path.** The first netlist sensed I2 and I5 with separate pfet_01v8_lvt diodes at W/L 9.4, whose copies were cascoded from a bias set at a loop current of 35 nA. At ff and 85 C those diodes sat at 30 to 60 mV and the converter read 56 % high at 20 nA peak. Both loops now hang from one diode at W/L 2.5 whose copy sits at the diode's drain voltage (doc/sense_path.md).
- **Trickle chains.** A 0.42 um pfet_01v8 copy of the 40/1 IBIAS diode carries about ten times the current that its W/L gives. In one-off operating points the first netlist fed 0.95 nA (ff) to 1.5 nA (ss) into each loop instead of 0.1 nA, and two whole `signoff run`s before and after the change show the ss error at 20 nA peak moving by about 19 %. The trickle sources are now chains of long pfets, ten times the length that W/L gives, and carry 0.12 to 0.25 nA in the same one-off operating points.

Groups of equal units are one kit instance with `m` and `mult` set to the count. `m` scales the current and `mult` divides the kit's mismatch draw by the root of the count. A one-off ngspice run of 751 single instances against the same netlist with `m` gave the same output within 0.003 % and took four times as long.

## How the benches run

All figures below come from `signoff run signoff/rms_sky130.toml -j 5` on the working tree just before commit 89f9a84, whose netlists that commit builds unchanged (2 minutes and 5 s of wall time, 8.8 minutes of CPU time), which runs every bench at schematic level because the converter has no layout yet. Its step at ff settled 0.223 % between its last two windows, past the bench's 0.2 %, so the benches' settling margin on the model grew from 1.5 to 2.5 times and the ff dynamics row comes from `signoff sim signoff/rms_sky130.toml dynamics --corner ff --schematic` after that change. The `signoff run` inside `.ci/run` on 89f9a84 gave the same verdict for every row. The squarer cell at ss and ff comes from `signoff sim signoff/rms_sky130.toml squarer --corner C --schematic`, because its row is held at tt only. Each transient starts from the sizing's operating point for its corner and amplitude, settles for tau ln(200), and then prints a figure only if the mean output of its last two windows (each at least tau / 2 and a whole number of periods) agrees within 0.2 %. The first runs (`signoff sim` per bench), sized only for the model's start error, left the 20 nA cases at ss and ff and nine of the 40 mismatch runs unsettled, because the schematic settles up to 20 % away from the model's state.

The input is driven through the mux's 1.5 pF from the sizing. The reference rms is that of the applied current, read from the same run.

## Results against the predictions

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 1.46 % | 3.47 % | 3.65 % | model alone 2.69 / 1.73 / 2.76 % |
| ripple, 100 nA peak | 1 % | 0.55 % | 0.61 % | 0.44 % | 0.32 / 0.31 / 0.33 % |
| supply current, 100 nA peak sine | 1.5 uA | 1.07 uA | 1.03 uA | 1.11 uA | 0.97 / 0.96 / 0.97 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.7 (miss) | | | p(run) 0.664 |
| squarer output against eq. 8 and eq. 14 | 10 % | 4.82 % | 5.50 % | 3.42 % | |
| capacitance for 1 %, tool against ngspice | 10 % | 46.8 % (miss) | 52.4 % | 31.6 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | 1.61 % | 7.60 % | 3.70 % | |
| settling after a step to 100 nA peak | | 1.58 ms | 1.53 ms | 1.74 ms | 1.25 / 1.28 / 1.26 ms |
| settling after the step back to 20 nA peak | | 6.16 ms | 5.94 ms | 7.12 ms | 5.62 / 5.74 / 5.74 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 15.0 ms | 15.6 ms | 13.9 ms | 14.8 / 16.5 / 10.4 ms |

The squarer and capacitor rows are held at tt only, and the Monte Carlo row at tt only. The settling and start-up figures have no limit in the specification. The relative-error prediction is the closed-loop model's before the schematic residual (doc/sense_path.md). With the residual, which comes from this run, the sizing's figures equal the run's.

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | -1.46 % | 1.85 % | -3.65 % |
| sine 50 nA | -0.66 % | 2.43 % | -3.49 % |
| sine 100 nA | -0.29 % | 2.78 % | -3.36 % |
| triangle 20 nA | -0.72 % | 2.67 % | -2.76 % |
| triangle 50 nA | -0.11 % | 3.01 % | -2.82 % |
| triangle 100 nA | 0.55 % | 3.47 % | -2.30 % |

A negative error is an output above the input's rms (eq. 28). Within a corner the error now moves by at most 2.0 % from 20 to 100 nA peak, against 6 % with the separate sense diodes, and the spread between corners sets the worst case: ss reads low and ff high. The squarer cell's mean-Isq deviation spans 4.10 % over the corners and loop currents (-7.71 to -3.61 %, doc/sense_study.md), and the rest of the corner spread comes from the F array's copies and the delivery mirror, which the trim's schematic residual takes into account.

### The capacitor row

The schematic ripples 0.55 % (sine) and 0.40 % (triangle) at 100 nA peak and tt with 29.2 pF on F, against the tool's 0.32 %. The model's 2 f term agrees with the schematic's: its sense and summing nodes pass 0.349 and 0.552 of the 40 kHz term, and a transient of the squarer cell with the summing devices at tt passed 0.354 and 0.549. Half of the schematic's sine ripple, though, is a term at f (0.147 % of the output against 0.173 % at 2 f), which comes from the input conveyor: Iin reaches x through one mirror and y through two, so the two loops see the input at slightly different times. A one-off run of the tt sine case with the conveyor's copies replaced by a controlled source (deck not kept) left 0.004 % at f and a ripple of 0.353 %, which implies 10.3 pF for 1 % against the tool's 9.0 pF. doc/sense_path.md lists the three attempts.

### Monte Carlo

28 of the 40 runs at tt lie within 8 %, against 36. The errors run from -19.3 % to +12.6 % with a mean of -1.7 % and a sigma of 7.2 %. The sizing predicted p(run) = 0.664 and P(36 of 40) = 0.0006 from a sigma of 8.3 %, so the row misses by the amount predicted. The conveyor's copies lead the sigma, because the pole hold caps their area (doc/sizing.md).

### Headroom

A one-off operating point of this netlist at ss and plus or minus 100 nA of DC input (deck not kept) leaves the nmos follower Mn 90 to 110 mV of drain voltage, under 4 V_T + 50 mV (144 mV at 0 C). Mp keeps 0.34 V. The lower devices of the pmos cascode mirrors sit at 0.18 V (tt) to 0.64 V (ss) and their cascodes at 0.16 V or more. The sizing does not check these yet.

## Least margin

Among the rows that the schematic meets, the relative error at ff has the least margin, 3.65 % against 5 % (sine, 20 nA peak), and then the error at ss, 3.47 % (triangle, 100 nA peak).
