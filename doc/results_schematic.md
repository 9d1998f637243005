# SKY130 converter at schematic level

The converter's SKY130 cells are netlisted from `build/sky130/sizing.json` by `parquad build specs/sky130.toml`, and every bench of the specification runs on them at tt, ss and ff. This note sets each simulated figure beside the sizing's prediction (doc/sizing.md) and explains where the two part. No layout exists yet except `tl_loop`, so every row below is judged on the schematic only.

## The circuit as netlisted

| Cell | Content |
|---|---|
| `input_stage` | class-AB followers Mn and Mp on the IIN pin, biased by a replica stack from IBIAS; the top, bottom and flipping mirrors of the conveyor into x and y; the cascode bias stacks; the VREF replica |
| `squarer` | the inward and outward `tl_loop`, the sense diodes P2 and P5 and their cascoded copies into S2 and S5 |
| `lp_filter` | the cascoded Ns and Nf delivery mirror at k = 1/5, the F array (Mf1, subtraction, both IB copies and the trimmed output), the trickle chains and four MIM units between F and VDD |
| `rms_converter` | the three cells, with S2 and S5 joined at the filter's input |

| Pin | Function |
|---|---|
| IIN | input current, held at about one pfet Vsg above VSS (0.58 to 0.84 V over the corners in one-off operating points) |
| IOUT | output current into a load at mid-supply |
| IBIAS | 60 nA sunk from the pin by the testbench |
| VREF | unloaded replica of the input followers, for the mux's VBIAS |
| VDD, VSS | supply |

Three things were added to the sizing's devices once the first netlist ran. Each is drawn from the sizing by `parquad/sizing/circuit.py`.

- **Cascoded conveyor mirrors.** The first netlist had plain mirrors, and its copies sat 0.5 to 0.9 V of drain voltage away from their diodes. In weak inversion the kit's devices changed their current by 4 to 11 % per volt there, so the path into x had 3.9 % and the path into y 8.6 % more gain than one. A one-off ngspice run of that netlist (tt, 50 nA peak sine, deck not kept) read 17 % high. Each mirror of the conveyor is now a low-voltage cascode mirror, with the diode and every copy cascoded from one bias, so that all its lower devices share a drain voltage. The nmos bias is two diodes at Iq / 16. The pmos bias needs a long pfet_01v8_lvt diode and pfet_01v8_lvt cascodes, because two pfet_01v8 diodes in series leave the mirror no headroom at ss. After this change a one-off DC sweep of the converter (deck not kept) was symmetric in the sign of the input within 0.3 %.
- **Cascoded sense copies.** P2c and P5c have cascodes on a bias that matches D2 at a loop current of 35 nA. The diodes themselves cannot be cascoded, because the pfet_01v8_lvt sense diode sits at only 0.2 V at low current and the loop needs the rest of the supply at ss.
- **Trickle chains.** A 0.42 um pfet_01v8 copy of the 40/1 IBIAS diode carries about ten times the current that its W/L gives. In one-off operating points the first netlist fed 0.95 nA (ff) to 1.5 nA (ss) into each loop instead of 0.1 nA, and two whole `signoff run`s before and after the change show the ss error at 20 nA peak moving by about 19 %. The trickle sources are now chains of long pfets, ten times the length that W/L gives, and carry 0.12 to 0.25 nA in the same one-off operating points.

Groups of equal units are one kit instance with `m` and `mult` set to the count. `m` scales the current and `mult` divides the kit's mismatch draw by the root of the count. A one-off ngspice run of 751 single instances against the same netlist with `m` gave the same output within 0.003 % and took four times as long.

## How the benches run

All figures below come from `signoff run signoff/rms_sky130.toml` on the commit that adds this note (4 minutes and 25 s on 8 cores, 24 minutes of CPU time), which runs every bench at schematic level because the converter has no layout yet. The squarer cell at ss and ff comes from `signoff sim signoff/rms_sky130.toml squarer --corner C --schematic`, because its row is held at tt only. Each transient starts from the sizing's operating point for its corner and amplitude, settles for tau ln(200), and then prints a figure only if the mean output of its last two windows (each at least tau / 2 and a whole number of periods) agrees within 0.2 %. The first runs (`signoff sim` per bench), sized only for the model's start error, left the 20 nA cases at ss and ff and nine of the 40 mismatch runs unsettled, because the schematic settles up to 20 % away from the model's state.

The input is driven through the mux's 1.5 pF from the sizing. The reference rms is that of the applied current, read from the same run.

## Results against the predictions

| Row | Limit | tt | ss | ff | Prediction tt / ss / ff |
|---|---|---|---|---|---|
| relative error, worst of sine and triangle, 20 to 100 nA peak | 5 % | 5.01 % (miss) | 4.66 % | 56.1 % (miss) | 0.93 / 1.43 / 0.98 % |
| ripple, 100 nA peak | 1 % | 0.49 % | 0.51 % | 0.44 % | 0.72 / 0.66 / 0.77 % |
| supply current, 100 nA peak sine | 1.5 uA | 1.05 uA | 1.01 uA | 1.11 uA | 0.94 / 0.93 / 0.94 uA |
| Monte Carlo, 40 runs within 8 % at 50 nA peak | 0.9 | 0.725 (miss) | | | p(run) 0.664 |
| squarer output against eq. 8 and eq. 14 | 10 % | 5.49 % | 6.44 % | 23.7 % | |
| capacitance for 1 %, tool against ngspice | 10 % | 102 % (miss) | 97 % | 130 % | |
| relative error, 10 to 500 nA peak (stretch) | 3 % | 7.25 % | 11.0 % | 143 % | |
| settling after a step to 100 nA peak | | 3.15 ms | 3.30 ms | 2.96 ms | 3.06 / 3.34 / 2.89 ms |
| settling after the step back to 20 nA peak | | 12.9 ms | 13.5 ms | 10.8 ms | 13.8 / 15.0 / 13.1 ms |
| start-up from an empty capacitor, 20 nA peak sine | | 34.2 ms | 38.4 ms | 22.2 ms | 28.9 / 34.3 / 19.1 ms |

The squarer and capacitor rows are held at tt only, and the Monte Carlo row at tt only. The settling and start-up figures have no limit in the specification.

### Relative error by case

| Case | tt | ss | ff |
|---|---|---|---|
| sine 20 nA | -4.98 % | -0.54 % | -43.4 % |
| sine 50 nA | -1.26 % | 2.47 % | -14.1 % |
| sine 100 nA | 1.05 % | 4.49 % | -5.43 % |
| triangle 20 nA | -5.01 % | -0.35 % | -56.1 % |
| triangle 50 nA | -1.35 % | 2.54 % | -17.3 % |
| triangle 100 nA | 1.20 % | 4.66 % | -6.54 % |

A negative error is an output above the input's rms (eq. 28). At tt and ss the error moves by about 6 % from 20 to 100 nA peak, which a single output trim cannot take out, and the worst case at tt misses by 0.01 %. The model predicted under 1.5 % everywhere. The slope comes from the squaring path: the squarer cell's mean-Isq deviation at tt runs from +6.2 % at IB = 14 nA to -6.0 % at 71 nA (the squarer bench's `sine_dev_pct` and `tri_dev_pct`), while the loop-accuracy table that the sizing reads gives the bare `tl_loop` -3.3 % to -5.8 % over the same currents. The difference lies in the sense diodes and their copies, whose cascode bias is centred at 35 nA, and we have not yet split it between the two.

### Why ff fails

At ff and 85 C the pfet_01v8_lvt sense diode carries I2 at a Vsg of 30 to 60 mV, under 4 V_T (124 mV). This is the sizing's listed diode miss (28 mV at 4.8 nA). A device so far down in weak inversion still carries its current in proportion to 1 - exp(-Vds / V_T), so the diode at Vds = Vsg and its copy at 0.24 V differ by 10 to 16 %. The squarer bench shows it directly: at ff the zero-input error of I2 is 8.8 % at IB = 14 nA and the mean Isq reads 80 % high. The converter then reads 56 % high at 20 nA peak and still 5.4 to 6.5 % at 100 nA peak. A one-off DC transfer of the whole converter at ff (deck not kept) gave the same picture for every cascode bias current tried (4, 10 and 35 nA), so the mend is in the sense diode itself: a level-shifted sense diode that sits at 4 V_T or more at ff, or a sense mirror whose diode and copy share a drain voltage. Either changes the plan and needs a design review first.

### Why the capacitor row fails

The schematic ripples less than the tool predicts, 0.49 % against 0.72 % for the sine and 0.35 % against 0.70 % for the triangle at tt. The capacitance that would give exactly 1 % is therefore 35.4 pF and 24.9 pF by the ripple's scaling, against the tool's 51.5 pF and 50.3 pF. The tool's closed-loop ripple model passes I2 and I5 to the filter without delay, while each sense node carries a 3,000 um2 pfet_01v8_lvt diode and its copy. Their pole filters the squarer's 2 f term ahead of F. A one-off probe (deck not kept) reran the two ripple cases at tt with the sense devices at a sixteenth of their area and the same W/L: the ripple rose to 0.65 % (sine) and 0.59 % (triangle), close to the tool's 0.72 and 0.70 %, while the mean output moved by 1.2 % or less. A sense-node pole cannot move the mean (doc/sizing.md), so the error rows do not see it, but the ripple model must.

### Monte Carlo

29 of the 40 runs at tt lie within 8 %, against 36. The errors run from -13.8 % to +10.1 % with a mean of -2.1 %. The sizing predicted p(run) = 0.664 and P(36 of 40) = 0.0006 from a sigma of 8.3 %, so the row misses by the amount predicted. The conveyor's copies lead the sigma, because the pole hold caps their area (doc/sizing.md).

### Headroom

A one-off operating point of this netlist at ss and plus or minus 100 nA of DC input (deck not kept) leaves the nmos follower Mn 90 to 110 mV of drain voltage, under 4 V_T + 50 mV (144 mV at 0 C). Mp keeps 0.34 V. The lower devices of the pmos cascode mirrors sit at 0.18 V (tt) to 0.64 V (ss) and their cascodes at 0.16 V or more. The sizing does not check these yet.

## Least margin

Among the rows that the schematic meets, the relative error at ss has the least margin, 4.66 % against 5 % (triangle, 100 nA peak).
