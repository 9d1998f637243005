# Sense path

Both loops of the squarer now hang from one sense diode. The D2 ports of the inward and outward `tl_loop` join on node S, and a pmos diode PS from VDD carries their sum I2 + I5. Its copy PC delivers the sum to the summing diode Ns of the filter through a cascode PCk, and the cascode's gate VCL comes from a replica branch (a diode PL at the sense unit's density over a diode-connected PLk at the cascode's density) that the filter sinks with Nl, one unit of Ns. The replica therefore carries a fixed share of the sum, and the copy's drain sits at the diode's drain voltage at every corner, temperature and amplitude. Nsu in the input stage pulls about 0.1 nA out of VCL, so that the replica cannot rest with VCL at VDD and the copy off.

| Device | Role | SKY130 | SG13G2 (sized, not netlisted yet) |
|---|---|---|---|
| PS, PC | sense diode and its copy | pfet_01v8_lvt 72.5/17.27 um, 3 segments in series (W/L 1.4) | sg13_lv_pmos 24.51/6.13 um, 2 segments (W/L 2), held to 300 um2 |
| PCk, PLk | copy's cascode and its replica | pfet_01v8_lvt 20/10 um, PLk at the replica's share | sg13_lv_pmos 20/10 um |
| PL | replica diode | the sense unit at the replica's share | the same |
| Nl | replica's sink, no cascode | two of Ns's ten units | three of fifteen units |
| Nsu | start-up pull-down on VCL | nfet_01v8 0.42/5 um from the Iq / 16 bias | open |

This note was written at m = 1, and its figures below are from then. At m = 0.5 (doc/sizing.md) the least current of PS falls to 2 IB = 9.7 nA, so its W/L fell to 1.4 on SKY130 and 2 on SG13G2, which keeps it at 133 and 132 mV at ff and 85 C. The SG13G2 sense devices are held to 300 um2, where their gate current is 0.49 % of the diode's least current. The sense study (doc/sense_study.md, `make sense-study`) still runs the squarer cell at the bench's loop currents of m = 1, up to 70.7 nA, where the chosen SKY130 diode at W/L 1.4 leaves M2C 14 mV short at ss. At m = 0.5 the loops carry at most 35 nA, and the sizing's check at the converter's own currents holds M2C at 168 mV.

The sum I2 + I5 is sqrt(Iin^2 + 4 IB^2) at every instant, so the diode carries between 2 IB and about 2.45 IB over a sine period, and its least current at 20 nA peak is 2 IB, about 21 nA, instead of the 0.46 IB (4.8 nA) that each of the old separate diodes carried. At ff and 85 C that lifts the diode from a Vsg of 28 mV to 145 mV on SKY130 and from 20 mV to 148 mV on SG13G2, above 4 V_T (123 mV), at a W/L of 2.5 and 3 instead of 9 and 40. The narrow range over a period also lets the replica hold the copy's drain: within 9 mV of the diode's on both kits at tt, ss and ff, at 20 and 100 nA peak.

A device longer than the models' longest bin (20 um on SKY130, 10 um on SG13G2) is drawn as equal segments in series, which keeps the W/L and the matching area. Each of PS and PC carries the whole sum and reaches the output with a gain of about 4.9 at m = 1, against about 2.45 for each of the old four sense devices, so the same total area gives the same share of the Monte Carlo sigma. On SG13G2 the thin-oxide sense devices' gate current at ff and 85 C is drawn from the sum (1.4 % of 21 nA at 2,000 um2 each), so the sizing holds them to 500 um2 each. SG13G2's loop also got narrower drain-matching cascodes (0.34/4 um instead of 4.84/4), which leave M2C 172 mV at ss, 0 C and 1.14 V under the summed diode.

## How it was chosen

`make sense-study` compares the candidates on the squarer cell of both kits at tt, ss, ff and the fast, hot, low-supply crossing, and writes doc/sense_study.md. The separate diodes of the old netlist sit at 38 and 25 mV at ff and their copies read 1.27 and 1.76 times the diode. A bias current added to each diode (beta IB with beta = 1, or 30 nA from IBIAS) lifts the diode to 54 to 113 mV only and costs 120 to 280 nA of supply current. The level-shifted diode fits SKY130 but its copies read 8.6 % high as drawn, and it leaves the SG13G2 diode 49 mV at ss. m = 2 doubles the loop currents and still leaves 40 to 64 mV. Separate diodes at W/L 0.79 and 1.1 pass the 4 V_T check, but their mean-Isq deviation spreads over 9.8 to 9.9 %. The summed diode passes on both kits, with a spread of 4.10 % (SKY130) and 3.35 % (SG13G2) against the plan's 5 %.

## Checks the sizing makes

`parquad size` checks, on both kits:

- every diode at ff and 85 C at its least current, the sense diode PS at 2 IB: Vgs of 4 V_T or more and its copy, held at the diode's drain voltage, within 0.5 %;
- every device of the sense path, the replica, the summing diode and both loops' M2C under the summed diode at ss, 0 C, low supply and 100 nA peak against 4 V_T + 50 mV, from an operating point of the two loops with the sense path (`parquad/sizing/sense.py`);
- the copy's drain against the diode's at tt, ss and ff, at 20 and 100 nA peak, within V_T.

On SG13G2 the summing diode is planned without the diode-connected cascode that SKY130 stacks over it, because at 1.14 V the thick-oxide Ns leaves no room for it above the copy's cascode. The SG13G2 filter itself is drawn with the SG13G2 converter netlist.

## Ripple model and the capacitor

The sense node S and the summing node (the gates of Ns, Nf and Nl) are log-domain nodes on the squared signal. Each passes its input's period mean unchanged, because its charge returns each period, but each filters the squarer's 2 f term before it reaches F. The closed-loop model now carries both as nodes between the loops' sum and F, each with the capacitance and slope factor of an AC probe of the sized devices at tt and 100 nA peak. On SKY130 the sense node holds 26.2 pF (pole near 15 kHz at 100 nA peak) and the summing node 22.6 pF (near 26 kHz), and a transient of the squarer cell with the filter's summing devices at tt passed 0.354 and 0.549 of the 40 kHz term through them, against 0.349 and 0.552 from the model's poles (one-off decks).

C is eq. 17's form scaled by rho, the closed loop's capacitance for exactly 1 % at tt over the fc / f rule's, and by the 25 % margin. The print of eq. 17 is kept, and a missing factor 5 in it still shrinks C five-fold. On SKY130 the model needs 9.0 pF for 1 % at 100 nA peak, less than the 29.2 pF that the F array's gates already put on F, so the sizing draws no MIM and F carries 29.2 pF of gates. The old C of 71.6 pF with its 21,300 um2 of MIM is gone. Because the MIM lay over the transistors, the area row counted gate area only, so the smaller C gives back no gate area under the sizing's area rule. It removes the averaging MIM array from the SKY130 layout, and the planned fault that opens the averaging capacitor needs another target. On SG13G2 the model needs 22.0 pF, and C is 27.5 pF with 5,705 um2 of MIM (27,800 um2 before).

## Trim from the schematic

The closed-loop model's readings sat 1.0 to 1.7 % above the SKY130 schematic's at tt, 3.5 to 3.7 % above at ss and 0.4 to 1.3 % below at ff, because the model leaves out the drain voltages of the F array's copies, the delivery mirror and the input conveyor. `make converter-residual` runs the accuracy bench on the schematic at tt, ss and ff and writes the ratio of the schematic's reading to the model's for every case to `parquad/kits/converter_residual.csv`, and the sizing centres the output trim on the corrected readings. The ratio does not depend on the trim, which scales both readings alike. The committed table comes from the run of this note (below) against the model of the same sizing. SG13G2 has no converter netlist and no rows, so its trim rests on the model alone.

## Results on the SKY130 schematic

All figures are from `signoff run signoff/rms_sky130.toml -j 5` on the working tree just before commit 89f9a84, whose netlists that commit builds unchanged, except the ff dynamics row, which is from `signoff sim signoff/rms_sky130.toml dynamics --corner ff --schematic` after the bench lengths grew (the first run's step at ff settled 0.223 % between its last two windows, past the bench's 0.2 %).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| relative error, worst of six cases | 5 % | 1.46 % | 3.47 % | 3.65 % |
| ripple, 100 nA peak | 1 % | 0.55 % | 0.61 % | 0.44 % |
| supply current, 100 nA peak sine | 1.5 uA | 1.07 uA | 1.03 uA | 1.11 uA |
| capacitor agreement | 10 % | 46.8 % (miss) | | |
| squarer agreement | 10 % | 4.82 % | | |

The capacitor row misses for a reason outside the sense path. Half of the schematic's sine ripple sits at f, not at 2 f: the input conveyor hands Iin to x through one mirror and to y through two, so the two loops see the input at slightly different times and their sum keeps a term at f, which the filter passes twice as readily. With an ideal input into x and y (a one-off deck with the conveyor's copies replaced by a controlled source) the f term falls from 0.147 % to 0.004 % of the output and the ripple to 0.353 %, which implies 10.3 pF for 1 % against the tool's 9.0 pF (13 %). The three attempts were the closed-loop model without the sense nodes (102 %), with them (46.8 %), and the ideal-input probe (13 %, not a product change). The conveyor's paths into x and y are redesigned together with the Monte Carlo row, and the row stays in `signoff/pending`.
