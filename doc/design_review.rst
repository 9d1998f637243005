Design review table
===================

The design review of the architecture found nine faults before any cell was built, a second set of
cases came later from a reading of the plan, and a third round added findings 10 to 14. When the loop
study changed the loop cell, a fresh reviewer with only the requirements, the plan and the change hunted
faults in it, which gave findings 15 to 22, the converter's topology change gave findings 23 to 28, the divider-ratio study gave findings 29 to 38, and the summed sense path gave findings 39 to 47. Each finding below names what the project does about it and
the test or run that covers it. "Open" means that the part it concerns is not built yet; the matching row
of ``signoff/pending`` says what will cover it.

The figures quoted here come from the runs named in the last column, with the sizing that ``parquad size
specs/<kit>.toml`` writes to ``build/<kit>/sizing.json``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drain-voltage asymmetry in the loops and mirrors: M2 at a lower drain voltage than M1 reads
       several percent low, differently at each corner.
     - blocks relative_error and squarer_agreement
     - The diode connection of M1 is closed round a cascode M1C, and M2 carries the same cascode M2C
       with its gate on A, so the lower devices of both pairs sit at equal drain voltage. The pmos
       pair has gates and drains on VSS, so each drain sits at its own source-gate voltage. The
       mirrors and sense diodes are not built yet.
     - ``squarer`` bench, I2 at Iin = 0 on the extracted SKY130 cell within 0.19 % of IB at every
       corner and loop current, and within 0.07 % on the SG13G2 schematic (doc/tl_loop_table.md,
       ``make loop-table``). The sizing row "Vds M1/M2" holds the two lower devices within V_T of each
       other at ss. Mirrors: open.
   * - 2
     - SG13G2 nmos diodes leak out of saturation at ff and 85 C.
     - blocks relative_error on SG13G2
     - The loop's M1 is an nmos diode by the loop's nature. On SG13G2 the loop's nmos pair is the
       thick-oxide sg13_hv_nmos, which sits well above Vgs = 0 at ff and 85 C (finding 14). The
       diode check of every other diode comes with the converter sizing.
     - Loop: the SG13G2 squarer bench at ff (doc/tl_loop_table.md). Other diodes: open,
       ``parquad:sizing:converter``.
   * - 3
     - The SKY130 loop stack is out of headroom at ss, 0 C and 1.71 V.
     - blocks every SKY130 row at ss
     - The pmos pair sits in its own nwell tied to S (the source of M3). The nmos pair is
       self-cascoded, so M2's composite needs only a few hundred millivolts above X.
     - ``parquad size specs/sky130.toml``: every Vds at ss, 0 C, 1.71 V and +-100 nA meets
       4 V_T + 50 mV; the least margin is on M2C.
   * - 4
     - Input-node pole with pad, ESD and mux capacitance.
     - blocks relative_error at 20 nA peak
     - Open: the input conveyor is not built yet.
     - Open: ``rms_sky130:spec:relative_error``.
   * - 5
     - Sense-node poles of large matched mirrors.
     - blocks relative_error at 20 nA peak
     - Open: no mirror is built yet. See case 5 of the second review.
     - Open: ``parquad:review:pole_limits``.
   * - 6
     - Monte Carlo budget sized at the limit, pmos mismatch underestimated.
     - risks mismatch_yield
     - The sizing derives sigma(err) = 3.76 % from the 36-of-40 row at 98 % confidence with a 1 % mean,
       and takes each device type's current mismatch from a probe of the kit's mismatch models
       (``parquad/probes/mismatch.py``): 8.70 % um for nfet_01v8 and 16.2 % um for pfet_01v8. The pfet
       figure is larger than the plan's, so the pmos pair grows to about 600 um2 each.
     - The probe's committed samples and ``tests/test_mismatch.py``. The Monte Carlo run: open
       (``rms_sky130:spec:mismatch_yield``).
   * - 7
     - A start-up current through IBIAS shifts the reading.
     - blocks relative_error at 20 nA peak
     - No cell carries a start-up current. See case 1 of the second review, which holds.
     - Open: ``parquad:review:startup``.
   * - 8
     - Bench settling and CI time with a current-dependent filter time constant.
     - risks every transient row and CI
     - Open: no transient bench exists yet. The only bench is a DC sweep.
     - Open: ``rms_sky130:spec:ripple`` and the other transient rows.
   * - 9
     - Ripple and capacitor predictor too simple.
     - risks capacitor_agreement
     - Open: the filter and its predictor are not built yet.
     - Open: ``rms_sky130:spec:capacitor_agreement``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Case
     - What we found
     - Status
   * - 1
     - With an empty capacitor IB is near zero, the gates of M2 and M5 collapse, x and y cannot go
       below VSS, and Isq stays at leakage, so the converter never starts. No row would show it,
       because every transient presets the capacitor and ngspice's gmin currents can start it.
     - Holds for the plan by reading: for either sign of Iin one of the two loops needs its
       follower to carry the input with almost no gate drive. The rule for the dynamics bench: the
       start from empty runs with gmin lowered and fails unless the output settles within a stated
       time at every corner.
     - The SKY130 dynamics bench starts the schematic from an empty capacitor with gmin at 1e-15 S
       and reaches 1 % in 22 to 38 ms over the corners (doc/results_schematic.md). No time limit
       holds it yet: open, ``parquad:review:startup``.
   * - 2
     - Holding M2 at M1's drain voltage does not fit under the SKY130 supply.
     - Holds for the plan. A one-off ngspice operating point outside the repository at ss, 0 C,
       1.71 V with M1 as a plain diode put M1's
       drain at 1.43 V, while a pfet_01v8 sense diode at 171 nA needs 1.12 V of source-gate voltage
       from the supply.
     - Fixed: M1 and M2 are self-cascoded (M1C, M2C), so both lower drains sit about 70 mV above
       their sources, and the squarer bench's sense diode is a pfet_01v8_lvt. The sizing's
       headroom rows cover it.
   * - 3
     - Nothing supplies the mux's VBIAS with the converter's input voltage, on which the leakage
       depends.
     - Holds for the plan by reading. The rule for the mux: VBIAS is driven by a buffered replica
       of the converter's input voltage, and the leakage bench runs with the real difference
       between the two, offset included.
     - Not built yet; listed as ``parquad:review:mux_vbias``.
   * - 4
     - A mux that never connects its selected channel passes sign-off.
     - Holds for the plan by reading. The rule for the mux: a bench drives plus and minus 100 nA
       into each pad for every SEL code and corner and fails unless only the selected current
       reaches OUT.
     - Not built yet; listed as ``parquad:review:mux_path``.
   * - 5
     - The pole limit sits on sense nodes that cannot shift the mean, and leaves out x and y, which
       can. A well tied to x adds gate capacitance there.
     - The well part holds and is fixed: the pmos pair's shared nwell is tied to S, the source of
       the diode device M3, not to X. The pole-limit part waits for the converter sizing.
     - Well tie fixed in ``tl_loop``. Pole limits not built yet; listed as
       ``parquad:review:pole_limits``.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The Monte Carlo budget counted every error with gain 2.
     - risks mismatch_yield
     - Each term of the Monte Carlo prediction carries its own gain: a loop product m^2, the sense and
       subtracted copies about 1.9 at m = 0.5, and each conveyor copy its offset's weight. The
       sizing prints each device's share (rows "share ...") and the root sum (row "sigma(err)") on
       both kits.
     - Sizing rows "sigma(I)/I" and "share ..."; ``tests/test_mismatch_sum.py`` sums the shares by
       hand on both kits. The prediction still misses 36 of 40 at 98 % confidence:
       ``parquad:sizing:*:p_36_of_40``.
   * - 11
     - The capacitance at x and y from the matched loop devices breaks the 1 % pole hold.
     - risks relative_error at 20 nA peak, ff
     - The pmos nwell is tied to S. With the smaller loop devices of the new matching share, the
       study's AC probe of M2 and M4 at ff and 85 C gives 0.35 pF at X on SKY130, junctions included,
       and 0.07 pF on SG13G2. The sizing predicts the pole loss with the conveyor and the mux, and
       the SKY130 accuracy bench drives the schematic through the mux's 1.5 pF.
     - The sizing's AC probe of M2 and M4 at ff and 85 C (row "C_x") feeds its pole-loss prediction
       on both kits; ``tests/test_x_capacitance.py`` checks it against the charge of a voltage ramp.
       The accuracy bench drives both kits' schematics through the mux's 1.5 pF. Pole hold: open,
       ``parquad:review:pole_limits``.
   * - 12
     - The loop deviation grows with IB, so a trim centred at one IB misses the amplitude spread.
     - risks relative_error at ss and ff
     - The squarer bench sweeps at 14.14, 35.36 and 70.71 nA at every corner, and the study picks the
       cell with the least spread over corners and loop currents that holds the zero-input error.
       SKY130 spreads over 4.04 % of mean Isq (centre -5.25 %), SG13G2 over 2.29 % (centre -1.54 %).
       The trim itself is set by the converter sizing.
     - ``make loop-table`` (doc/tl_loop_table.md) and the ratio study at m = 0.5. The converter
       sizing centres its trim on the spread over corners, shapes and amplitudes, with the schematic
       residual of ``make converter-residual`` on both kits (doc/results_schematic.md).
   * - 13
     - A pfet_01v8_lvt sense diode at 8/8 does not fit and does not match.
     - risks every SKY130 row at ss, and mismatch_yield
     - The squarer bench holds D2 with a 75/8 diode, which leaves M2C 306 mV at ss, 0 C and 1.71 V.
       Since m = 0.5 one summed sense diode carries both loops, at W/L 1.4 (SKY130) and 2 (SG13G2), so
       that it keeps 4 V_T at 9.7 nA at ff; pfet_01v8_lvt and sg13_lv_pmos have their own mismatch
       probes (``parquad/kits/*_mismatch.csv``).
     - Sizing rows "Vds M2C out, squarer" and "diode PS, ff" on both kits.
   * - 14
     - The SG13G2 loop drawn like SKY130's fails at ff, 85 C and low current: a thin-oxide nmos
       diode sits a few mV above Vgs = 0 and the zero-input error reaches hundreds of percent.
     - blocks relative_error and squarer_agreement on SG13G2
     - The loop's nmos pair is thick-oxide sg13_hv_nmos, with narrow thin-oxide self-cascodes
       (4.84/4 um) whose lower threshold holds the lower devices 0.32 V above their sources at ss.
       The plan's level-shifted diode was tried and dropped on both kits (doc/tl_loop.md, the
       topology study). The cell holds I2 at Iin = 0 within 0.07 % of IB at tt, ss and ff and within
       0.17 % at ss and tt at 85 C, with a spread of 2.29 %.
     - ``make loop-table`` and ``make study``; ``signoff sim signoff/rms_sg13g2.toml squarer
       --corner C --schematic``.

Review of the loop-cell change
------------------------------

The change put to the reviewer kept the self-cascoded diode on both kits, made the SG13G2 pair
thick-oxide with thin-oxide cascodes, wrote SKY130 devices finger by finger and judged the zero-input
error on the sensed current I2. The reviewer ran ngspice probes of the netlists and benches handed over,
and the sizes it probed were an intermediate step of the study; the last column says what the final cell
gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 15
     - ngspice's gmin across every junction of every finger leaks 174 pA out of a 90-finger cascode
       (1.2 % of IB at 14 nA) and moves the squarer's figures. With gmin lowered, fingered and
       single-instance netlists agree, so fingering is not a binning matter.
     - The bench lowers gmin to 1e-15 S. SKY130 devices stay one instance per finger, because a
       single instance wider than the model's bins does not simulate and the layout has the fingers;
       the review measured fingered SKY130 sweeps 4.4 times slower. I4's zero-input error is printed too.
     - ``tests/test_netlist.py`` (fingers and their total width); the bench template.
   * - 16
     - The SKY130 schematic carried no junction geometry: x saw 0.88 pF with junctions against 0.73
       pF without, and the wide cascodes' junctions leak at 85 C.
     - The SKY130 netlist writes each finger's junction area and perimeter as Magic extracts them.
       The schematic and extracted squarer figures now agree (doc/tl_loop_table.md), and the study
       chose narrower cascodes and pmos. X carries 0.35 pF at ff.
     - ``tests/test_kits.py`` (junction geometry); ``make loop-table``. Pole hold: open,
       ``parquad:review:pole_limits``.
   * - 17
     - On SG13G2 at 85 C and every process but ff, the pmos drain-to-well junctions draw from S, and
       I2 at Iin = 0 reached -0.70 % with a W/L 10 pair of 100 um.
     - The study runs ss and tt at 85 C and ff at 0 C, and the chosen pair of 25.12/2.5 um gives
       -0.17 % there.
     - ``make study`` (column "I2 zero error at crossings"). Other benches at the crossings: open,
       ``parquad:crossings:*``.
   * - 18
     - On SG13G2 a 0.1 nA trickle did not start a stand-in converter at ss and 85 C.
     - Converter-level. The start from an empty capacitor at every corner and crossing belongs to the
       dynamics bench, with the trickle as a sized value.
     - Open: ``parquad:review:startup``.
   * - 19
     - On SG13G2 at ff and 85 C node X sits 59 to 113 mV above VSS at 14 nA, too little for a sink copy
       of the input conveyor; a stand-in sink took the mean Isq from -1.9 to -31 %.
     - The chosen cell puts X at 88 mV there; a pmos of W/L 2.5 gives 137 mV but fails
       squarer_agreement. The conveyor must feed y without a sink at that level, or the pmos gates
       need a bias that follows the corner.
     - Open: ``parquad:review:sg13g2_x_floor``.
   * - 20
     - On SG13G2 at ff and 85 C the thin-oxide cascode M1C sits at 14.5 mV and the lower devices 49 mV
       apart.
     - With the final cell (cascodes 4.84/4 um) a one-off ngspice operating point outside the
       repository at ff, 85 C and 14 nA put M1C at 50 mV and the lower devices 26 mV apart, within
       V_T (31 mV). I2 at Iin = 0 holds +0.063 % there.
     - The squarer bench at ff (doc/tl_loop_table.md).
   * - 21
     - SG13G2's thick-oxide pair has no mismatch unless its own library loads its mismatch section.
     - The kit table loads the thin-oxide and thick-oxide libraries with the same section, so the
       mismatch probe draws both (20.2 % um for sg13_hv_nmos, 100 distinct samples).
     - ``tests/test_kits.py`` (model lines and the committed figures).
   * - 22
     - An SG13G2 sense diode that takes its matching area from length leaves M2C 127 mV at ss.
     - Converter-level: the sense copies are sized with the converter. The bench's 40/1 diode leaves
       M2C 192 mV.
     - The sense copies are sized with the converter (doc/sizing.md). The diode check of the sense
       diode at ff misses on both kits: ``parquad:sizing:<kit>:diode_p2_ff``.

Review of the converter topology
--------------------------------

The converter sizing changed the plan's filter in one respect, and a fresh reviewer with only the
requirements, the plan and the proposal hunted faults in it before the sizing was written. The proposal
merges the 2 IB subtraction into the capacitor node F: an nmos diode Ns carries the squarer's sum I2 + I5,
which is never less than 2 IB, and its copy Nf sinks k (I2 + I5) from F with k = 4 m / N. The pmos diode
array on F is Mf1 and 2 k m N a subtraction units of the same size, next to the IB copies, the trimmed
output and a trickle compensation of 2 k I_t. The reviewer ran short ngspice probes on both kits and
Python models of the closed loop. Its case scripts were kept in a scratch folder that did not survive a
restart of the machine, so the figures below are those it reported, and the last column names the run of
``parquad size`` that now covers each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 23
     - The Nf and Ns pair carries a gain of 4.9 into the output, and the subtraction part of the F array
       a gain of 4.3, so the plan's budget with every copy at gain 2 or 4 understates the sigma.
     - The sizing finds each device's gain by perturbing the closed-loop model at 50 nA peak and shares
       the gate area by a least-variance allocation, so the high-gain groups get the larger units.
     - ``parquad size`` (rows "share ..."); ``tests/test_converter_parts.py`` (allocation).
   * - 24
     - An uncascoded Nf reads 2.5 to 10 % above its diode on SKY130 at ff, 14 % at the output, because
       F and Ns sit at different drain voltages.
     - Nf is cascoded so that its lower device sits at Ns's drain voltage. The sizing checks at ss, 0 C
       and low supply that F leaves the cascode 4 V_T plus 50 mV above Ns's Vgs. SKY130 keeps 428 mV.
       SG13G2 keeps 113 mV against 144 mV and misses.
     - ``parquad size`` (row "Nf cascode V_DS, ss"). SG13G2 miss: ``parquad:sizing:sg13g2:nf_cascode_v_ds_ss``.
   * - 25
     - The conveyor's copies must stay near 40 um2 each to keep the mirror-node poles above 200 kHz,
       and then the conveyor alone adds 5.7 to 7.4 % of output sigma for any Iq of 10 to 60 nA.
     - The pole model now integrates the conveyor's input node, its two mirror nodes, the two flipping
       mirrors into y, and x and y together. The sizing sweeps Iq, caps the conveyor's units at the
       largest area that keeps the loss within the 1 % hold, and reports the yield that is left. It
       confirms the finding: the conveyor's pmos copies take 2.6 to 3.4 % each on SKY130.
     - ``parquad size`` (rows "Iq", "conveyor unit cap", the study in doc/sizing.md). Misses:
       ``parquad:sizing:sky130:p_run`` and ``p_36_of_40`` on both kits. SG13G2 moved to m = 0.5 for
       it (below).
   * - 26
     - On SG13G2 a thin-oxide nmos sense diode in the conveyor fails the diode check at ff and 85 C, and
       a thick-oxide one does not fit under the input node at ss, 0 C and 1.14 V.
     - The sizing checks the conveyor's diodes at ff and 85 C at their least current. At the chosen Iq
       they carry 17 nA or more and pass on both kits. A one-off operating point of the SKY130
       netlist at ss leaves the input follower Mn 90 to 110 mV (doc/results_schematic.md).
     - ``parquad size`` (rows "diode Nbp, ff", "diode Nfn, ff"). Headroom: open,
       ``parquad:sizing:*:operating_point``.
   * - 27
     - The trickle reaches F as only 27 to 40 pA, and a factor-2 error in it moves the output by -3.2 to
       -4.0 % at 20 nA peak.
     - The model carries the trickle on both IB copies and its 2 k I_t compensation on F. Its branch is
       not sized yet.
     - Open: ``parquad:sizing:*:trickle``.
   * - 28
     - A trim step of 5 % (SKY130) or 3.3 % (SG13G2) if Mf1 is a single unit.
     - Mf1 is a = 10 units (SKY130) or 7 (SG13G2), so the output's step is 0.5 % and 0.48 %.
     - ``parquad size`` (row "output units").

Checked and found to hold: the merged subtraction gives the plan's steady state, ripple, settling and
start (99 % in 50.3 ms at 20 nA peak from an empty capacitor), Ns carries 2 IB or more on SKY130 and with
the thick-oxide nmos on SG13G2, and the supply closes at 0.81 to 0.95 uA before the bias branches.

Three further points came up while the sizing was written. The IB copy reaches the output with gain 2,
not the plan's 1, because one IB flows through M1 and M3 in series. On SG13G2 the F array must be the
thick-oxide sg13_hv_pmos, because the thin-oxide pmos leaks enough at ff and 85 C to cap the subtraction
units' area. And the sense diode fails the diode check on both kits at ff and 85 C at its least current (I2 at the
crest of a 20 nA peak input): pfet_01v8_lvt sits at 28 mV at 4.8 nA and sg13_lv_pmos at 20 mV at 4.8 nA
with m = 1 (5 mV at 1.1 nA with m = 0.5) against 124 mV, because the W/L that fits the diode under the loop
at ss leaks at ff. It is listed for each kit
as ``parquad:sizing:<kit>:diode_p2_ff``.

Review of the divider-ratio change
---------------------------------

The converter sizing predicted a far better Monte Carlo row on SG13G2 at m = 0.5 (sigma 3.6 % against
6.6 %), and that point was put to a fresh reviewer with only the requirements, the plan and a note of the
change and its predicted figures. The reviewer ran short ngspice probes of the sized devices at ff, ss and
tt and Python models of the exact closed loop. Its files stayed outside the repository. Because of
findings 30 and 31 both kits stay at m = 1, and m = 0.5 stands in doc/sizing.md as the next lever.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 29
     - The note gave the subtraction as 7 units, while 2 k m N a is 14, and with 7 units the closed loop
       has no operating point.
     - The note was wrong and the sizing was not: its units come from the formula and it drew 14.
     - ``parquad size`` (row "F array units").
   * - 30
     - At m = 0.5 the SG13G2 sense diode conducts 6.4 nA at Vsg = 0 at ff and 85 C, more than the loop
       current at zero input (4.87 nA), and a copy at the diode's own drain voltage moves by 3.2 % per
       mV there and 16 % per mV at the crest.
     - Both kits keep m = 1. The sense path was then redrawn with one diode for both loops (review of the
       sense-path change below), which sits at 145 mV (SKY130) and 147 mV (SG13G2) at ff and 85 C at
       m = 1. m = 0.5 was not sized again.
     - ``parquad size`` (row "diode PS, ff"). m = 0.5: open.
   * - 31
     - With the gates of M3 and M4 on VSS, x sits at 81 mV at zero input and 36 mV at the triangle's
       crest at ff, where the conveyor's sg13_hv_nmos copy carries 0.94 and 0.70 of its current.
     - Kept at m = 1, where review finding 19 already stands open for the same node.
     - ``parquad:review:sg13g2_x_floor``.
   * - 32
     - The offset gain with the exact loops is 1.25 at m = 0.5 and 2.17 at m = 1, not the series form's
       2 m.
     - The sizing takes every gain from the exact closed loop by perturbation, so its sigma does not rest
       on 2 m.
     - ``parquad size`` (rows "share ...").
   * - 33
     - The mean at tt left by the trim (-2.67 %) cost more yield than the sigma at m = 0.5.
     - Recorded in doc/sizing.md with the m = 1 point. The plan centres the trim over the whole spread.
     - ``parquad size`` (row "mean(err)").
   * - 34
     - At m = 0.5 the loops run at 4.87 to 30.4 nA with crests up to 4.11 IB, below the ratio study's
       lowest current (7.07 nA) and past its sweep of 4 IB.
     - The ratio study's m = 0.5 figures are marked in doc/sizing.md as taken at IB = m I_rms. A sweep
       at the loops' own currents and crests comes with the sense-diode fix.
     - Open with m = 0.5.
   * - 35
     - A one-unit Nf copy at 0.3 V reads 2 % high at 9.7 nA at ff.
     - Nf is cascoded so that it sits at Ns's drain voltage, and the diode check copies at that voltage.
     - ``parquad size`` (row "diode Ns, ff").
   * - 36
     - A triangle starts more slowly than a sine (44 to 64 ms at m = 0.5).
     - The start-up rows now give the slower waveform at each corner (the triangle, 24 to 43 ms at m = 1).
     - ``parquad size`` (rows "start-up, ...").
   * - 37
     - The trim's spread and the trickle's cost grow at m = 0.5 (sine to triangle 1.63 % against 0.71 %,
       trickle -0.63 % against -0.39 %).
     - The error prediction carries both at every corner. They count against m = 0.5 when it returns.
     - ``parquad size`` (rows "relative error, ...").
   * - 38
     - The pole loss at the hold (0.97 to 0.98 %) leaves no room for the wiring that extraction adds on
       the conveyor's nodes.
     - Open: the extracted converter will show it. The hold stays at 1 %.
     - ``parquad:review:pole_limits``.

Checked and found to hold: the pole at x at 4.87 nA (378 kHz), Mf1 at 0.32 nA at ff (189 mV, copy
within 0.25 %), the leakage into F at ff (0.8 % of the diode current), the sense path's headroom at ss
(540 mV left against 262 mV), the start from an empty capacitor at every corner, and the note's yield
arithmetic and eq. 17.

Review of the sense-path change
------------------------------

The sense path was redrawn with one diode PS for both loops, whose copy PC reaches the summing diode
through a cascode biased by a replica of the sum (doc/sense_path.md). A fresh reviewer got the
requirements, the plan and a note of the change, without the repository, and hunted faults with short
ngspice decks of its own sizes (the sense path, the replica, Ns and a bare loop stack, never the whole
cell) and two Python models. Its decks and findings stayed outside the repository. We then checked each
finding against the product's netlist as noted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 39
     - The replica branch has a second state with VCL at VDD and the copy's cascode off, since the
       replica's sink copies what the copy delivers. A supply ramp from discharged nodes ended there at
       ss and tt on SKY130 and at ss on SG13G2 in the reviewer's decks, while a DC operating point finds
       the working state.
     - Nsu, an nfet_01v8 0.42/5 um copy of the input stage's Iq / 16 bias diode, pulls 0.08 to 0.14 nA
       out of VCL (one-off operating points at tt, ss and ff). The reviewer's decks reached 90 % of the
       sum within 4 ms with 100 pA.
     - The dynamics bench's start from an empty capacitor passes at every corner, but starts from an
       operating point. A release of VCL from VDD in a bench: open,
       ``parquad:review:replica_startup``.
   * - 40
     - An sg13_lv_nmos summing diode sits at 7.5 to 58 mV at 21 nA at ff and 85 C, and its copies read 1.4
       to 7.6 times their share.
     - The summing diode Ns, its copy Nf and the replica's sink stay sg13_hv_nmos units, as the sizing
       drew them. The diode check holds Ns at 2 IB at ff and 85 C on both kits.
     - ``parquad size`` (row "diode Ns, ff").
   * - 41
     - The junction leakage of the loops' cascode drains on S is drawn through the diode and copied as
       signal (estimated +1.9 % at 20 nA peak for the reviewer's 91.7 um cascodes).
     - The SKY130 netlist carries every junction with the area that Magic extracts, so the schematic
       sees it. The squarer cell's sum at zero input reads -0.35 % of 2 IB at ff and 14 nA, and the
       trim is centred on the converter's readings with it.
     - ``squarer`` bench (``sum_zero_pct``), ``accuracy`` bench at ff.
   * - 42
     - The copy's drain follows the diode's only near the sense diode's density: a short, wide cascode
       leaves the replica's cascode under 4 V_T at ff, and the copy reads up to 1.3 % high.
     - PCk and PLk are pfet_01v8_lvt 20/10 um on SKY130 and sg13_lv_pmos 20/10 um on SG13G2, and PLk is
       scaled with the replica's share. The sizing holds the copy's drain within V_T of the diode's
       at tt, ss and ff (within 9 mV on both kits).
     - ``parquad size`` (rows "copy drain, ...").
   * - 43
     - On SG13G2 at ss, 0 C and 1.14 V, a cascoded summing diode leaves the copy's cascode 9 mV over
       4 V_T + 50 mV, and the replica's sink no room for a cascode.
     - The replica's sink has no cascode on either kit (it only sets a gate voltage). On SG13G2 the
       summing diode is planned plain, without the diode-connected cascode that SKY130 uses, which
       leaves PCk 288 mV. The SG13G2 filter itself waits for its netlist.
     - ``parquad size`` (rows "Vds ..., squarer").
   * - 44
     - Narrower M1C and M2C on SG13G2 give M2C only what M2 loses, which works only with a thick-oxide
       lower device.
     - The lower devices on SG13G2 are sg13_hv_nmos. The cascode ratio went to 0.004 (0.34/4 um), and
       M2 keeps 204 mV at ss, 0 C and 1.14 V.
     - ``parquad size`` (rows "Vds M2", "Vds M2C in, squarer").
   * - 45
     - At 10 nA peak the sense diode sits at 119 to 121 mV at ff and 85 C, under 4 V_T, and at 500 nA
       peak it takes about 90 mV more from the loop at ss.
     - The wide row is a stretch row and is reported, not held. The diode's check is held at the
       specification's 20 nA peak.
     - ``wide`` bench. Open.
   * - 46
     - The sense pole moves up when cold, so the sense node filters less of the 2 f term at ss.
     - The sizing probes the sense and summing nodes at tt. Its predicted ripple is 0.31 to 0.33 % on
       SKY130 and 0.68 to 0.86 % on SG13G2 against 1 %. The shift at ss is not modelled.
     - ``dynamics`` bench (``ripple_pct``) at tt, ss and ff on SKY130. SG13G2: open.
   * - 47
     - With one diode for both loops the squarer bench has no separate I2 or I5.
     - The squarer bench on the cell now reads the summed output and prints the mean-Isq deviation and
       the sum's zero-input error. The ``loop`` bench keeps each loop's I2 and I4 on ``tl_loop``.
     - ``squarer`` and ``loop`` benches.

Checked and found to hold by the reviewer: the sense diode at 153 mV (SKY130) and 146 mV (SG13G2) at
21 nA at ff and 85 C with its sizes, the SKY130 loop's headroom under the summed diode at ss, the replica
loop's gain (below 0.02), two loops on one node, the gains of 4.9 for an error on the whole sum, and the
replica's 31.5 nA of supply current.

Review of the divider ratio and the smaller SKY130 loop
-------------------------------------------------------

At m = 1 no input conveyor closes the Monte Carlo row: with no conveyor error at all, the loop devices,
the sense copies and the subtraction already give 4.2 % (SKY130) and 4.6 % (SG13G2) of output sigma at
50 nA peak, against about 3.8 % for 36 of 40 runs (doc/sizing.md). The change moved both kits to m = 0.5,
gave the SKY130 loop a quarter of its gate area so that x leaves the pole hold to the conveyor, and split
the conveyor's pmos and nmos units. A fresh reviewer got the requirements, the plan and a note of the
change, without the repository, and hunted faults with its own ngspice decks and Python models. Its decks
and findings stayed outside the repository. The reviewer used an assumed SG13G2 loop (the plan gives no
sizes), took the conveyor copies as ideal sources except one sink copy, and read the loop sizes from the
note, which gave M3 and M4 as 46.24/1.43 um; the sizing then moved them to a W/L of about 65 at L = 1.01
um (finding 51). We checked each finding against the sizing and the SKY130 netlist as noted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 48
     - On SG13G2 at ff and 85 C node x sits at 40 to 132 mV at a 20 nA peak triangle, against 346 mV
       for the conveyor's cascoded sink copy, and the starved sink alone moves mean Isq by about 5 %.
     - Confirmed by the sizing's own probe: x at 44.6 mV at IB = 4.9 nA. The SG13G2 converter now has
       the reviewer's fix, a level servo on the gates of M3 and M4 (next section, findings 56 to 62).
     - ``tests/test_level_servo.py``; the accuracy bench on the SG13G2 schematic. The least x over a
       period: open, ``parquad:review:sg13g2_x_floor``.
   * - 49
     - sg13_lv_nmos conveyor diodes sit at 23 to 118 mV at ff and 85 C.
     - The sizing draws the conveyor's nmos mirrors as sg13_hv_nmos units, which the diode check holds
       at 240 mV at 17 nA (rows "diode Nbp, ff" and "diode Nfn, ff").
     - ``parquad size``.
   * - 50
     - The plan's rule of m Delta / I_rms for a conveyor offset undercounts it at m = 0.5 (0.73 per
       Delta / I_rms in the reviewer's model), and the chosen point stays under the 98 % confidence.
     - The sizing takes every gain by perturbing its closed-loop model, not from the rule (1.25 for Pxn
       and Pyp, 0.75 for Nxp and Nyn per relative error at 50 nA peak on SKY130), so the prediction
       carries the reviewer's correction. P(36 of 40) is predicted at 0.90 (SKY130) and 0.82 (SG13G2)
       against 0.98.
     - ``parquad size``, tests/test_mismatch_sum.py. Open, ``parquad:sizing:*:p_36_of_40``.
   * - 51
     - With M3 and M4 at 46.24/1.43 um, x rises to 0.80 to 0.90 V at ss, 0 C and 1.71 V, and the IB
       copy keeps only 0.22 V.
     - M3 and M4 kept their 66 um2 at a higher W/L (65.34/1.01 um, pmos density 1.72 nA per square at
       the greatest loop current). The loop's headroom run gives the IB source 262 mV and M2C 225 mV
       at ss. SKY130 keeps its plain self-cascoded M1, as built since the loop study. The lower devices
       stay at 4.2 to 4.4 V_T.
     - ``parquad size`` (rows "Vds ..."). The 5 V_T rule: open, ``parquad:review:lower_vds``.
   * - 52
     - PS carries up to 111 to 117 nA at m = 0.5, not about 77 nA.
     - The sizing's sense-path check runs at the real I2 + I5 of 100 nA peak and holds M2C at 168 mV
       at ss, and PS's W/L fell to 1.4 so that it keeps 133 mV at its least current at ff.
     - ``parquad size`` (rows "Vds ..., squarer", "diode PS, ff").
   * - 53
     - The squarer bench sweeps +-2 IB at 14, 35 and 70 nA, while the loops run at 4.8 to 30 nA and
       swing to 4.2 IB.
     - The ratio study sweeps the loop cell to +-4 IB at the loop currents of m = 0.5 at tt, ss and ff,
       and the sizing's trim and error prediction read it. The sizing's "input span" row holds the
       greatest input to that sweep. The squarer bench keeps the specification's row.
     - ``make ratio-study``, ``parquad size``.
   * - 54
     - The exact loops leave +-0.96 % between sine and triangle, and the trickle's error doubles.
     - Both are in the sizing's closed-loop model. The SKY130 schematic's worst errors are 1.40 % (tt),
       3.08 % (ss) and 3.12 % (ff), and the triangle reads about 2 % lower than the sine at each corner.
     - ``accuracy`` bench on the SKY130 schematic (doc/results_schematic.md).
   * - 55
     - Start-up from an empty capacitor takes about twice as long.
     - The dynamics bench takes its start-up run length from the model's start-up time at each corner
       (10 to 18 ms on SKY130), and CI's time was measured with it.
     - ``dynamics`` bench.

Checked and found to hold by the reviewer: SKY130 x at 0.50 to 0.60 V at ff with the sink copy at
0.998 to 1.001, the zero-input error at +0.17 % of IB at 4.9 nA, a loop residual of +-1.6 % after one
trim, the squarer row at 2.9 to 4.7 % at tt, no ringing at x, A or the class-AB input with 1.5 pF, the
loop-product and sense gains, and about 0.69 uA of supply current.

Review of the level servo on SG13G2
-----------------------------------

The first SG13G2 converter netlist starved the conveyor's sink copy into x at ff, because x sits one
thin-oxide pmos Vsg above the loops' pmos gates. The change added port G to ``tl_loop`` and a level
servo in the squarer that holds a replica of x at a floor of a few V_T and lets G rest on VSS where x
sits higher. A fresh reviewer got the requirements, the plan and a note of the change, without the
repository, and worked with its own stand-in decks of the servo, one loop and an assumed thick-oxide
sink (kept outside the repository). Its figures are estimates where the stand-in differs from the
netlist. The last column names what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 56
     - The servo holds a replica at Iq / 16, not x. At ff the least x over a 20 nA peak triangle is
       about 90 to 112 mV, where the stand-in sink loses several percent of Iq, and the output falls by
       an estimated 9 % (sine) to 14 % (triangle).
     - The netlist's sink is the wide-swing cascoded copy (next section), and the accuracy bench on the
       SG13G2 schematic at ff reads -1.55 % (sine) and +1.72 % (triangle) at 20 nA peak, worst 3.83 %.
       The reviewer's fix (Mb ten times wider) was tried as a Ma ten times narrower in one-off
       operating points: G rose to 157 mV at ff and 26 mV at tt, and the ff reading at plus and minus
       10 nA of DC input moved by +9 to +12 %, which a new residual would have to take out. It was not
       taken, because the accuracy bench at ff meets 5 % without it.
     - ``accuracy`` bench. The least x: open, ``parquad:review:sg13g2_x_floor``.
   * - 57
     - From an empty capacitor the loops run at the trickle, x sits at 18 mV at ff, and the start can
       stall.
     - Confirmed at tt rather than ff: on the trickle alone the output stayed at pA for 8 ms. The
       filter now has a start-up kick, and the dynamics bench starts in 4.2, 2.8 and 6.8 ms.
     - ``dynamics`` bench on the SG13G2 schematic.
   * - 58
     - The floor is not V_T ln K: narrow-width and length effects move it by tens of mV.
     - Agreed; the netlist's floor sits at 197 mV at tt and ff. The sizing does not size the servo.
     - Open, ``parquad:review:bias_diodes``.
   * - 59
     - Ma, a thin-oxide diode at 2.8 nA, sits at 13 to 25 mV of Vgs at ff, and Ng carries 1.86 times
       its current.
     - The servo needs no precision, and the sizing's diode check does not cover it. Not changed.
     - Open, ``parquad:review:bias_diodes``.
   * - 60
     - The loop product moves by about 0.2 % of IB per 50 mV of G in the stand-in loop, which has no
       self-cascodes.
     - The squarer bench runs the SG13G2 squarer cell with its servo and meets its row at 2.03 % at tt,
       and the accuracy bench carries the effect at every corner.
     - ``squarer`` and ``accuracy`` benches.
   * - 61
     - The note's own DC readings put ff 4 to 6 % above tt at 20 nA.
     - The trim is centred on the schematic's whole spread with the residual of both kits (``make
       converter-residual``).
     - ``accuracy`` bench, ``parquad size``.
   * - 62
     - SKY130's ss models refuse pfet_01v8 at W = 1 um for L of 6 um or more.
     - SKY130 keeps its loops' gates on VSS and draws no servo, so no such device is drawn.
     - ``tests/test_converter_netlist.py`` (no servo on SKY130).

Checked and found to hold by the reviewer: G on VSS at every SKY130 corner (R at 565 to 772 mV), the
servo off at ss on SG13G2 with the ss headroom unchanged, a stable servo loop (26 to 34 % overshoot,
settling in about 10 us), 0.73 mV of G ripple at 40 kHz, one state of the servo at power-up, gate
leakage into G of at most about 50 pA, the cap_cmim corners and the supply current.

Review of the SG13G2 conveyor, its cascode bias and the start-up kick
---------------------------------------------------------------------

Three parts of the SG13G2 converter changed after the level-servo review: the conveyor's stack
(thin-oxide pmos mirrors, thick-oxide nmos mirrors at W/L 144, thick-oxide followers), a wide-swing
bias for the nmos cascodes, and a start-up kick on F. A second fresh reviewer got the requirements, the
plan and a note of the three changes, without the repository, and rebuilt each part in its own decks
(kept outside the repository) with sizes taken from the note or chosen where the note gave none. Its
converter-level figures are estimates from one-line models. We set each finding beside the schematic's
own figures, and where we read a figure off the netlist we say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 63
     - At ff, x sits too low for the cascodes of the nmos copies into x and out of y. Their common
       deficit leaves an Isq offset of about -0.8 to -0.9 nA, an estimated -6.6 % of output at 20 nA
       peak.
     - Confirmed in kind on the netlist: one-off operating points split the copy currents, and at
       zero input the nmos copy into x runs 0.6 % (tt) and 1.4 % (ff) under its diode while the pmos
       copy runs 0.1 to 0.5 % over, a net 0.33 nA (tt) and 1.0 nA (ff) into x. A common offset into x
       and y lowers I2 + I5 by the same amount (DC input: 0.4 to 0.6 nA under sqrt(I^2 + 4 IB^2) at
       tt). The accuracy bench still meets 5 % at ff (3.83 %), with ff at 20 nA reading 1.5 % high
       and 1.7 % low. A higher servo floor cut the ff offset to 0.47 nA in one-off operating points,
       but it raises the ff readings, which already sit at the high edge of the spread, so it was not
       taken.
     - ``accuracy`` bench. Open, ``parquad:review:conveyor_offset``.
   * - 64
     - The wide-swing bias does not hold the lower devices at V_T ln(1 + K): VCNM sits at 40 to 101 mV
       and Nb2 is in triode at ff.
     - Agreed: the netlist gives VCNM at 88 (ss), 95 (tt) and 49 mV (ff), and the lower devices at
       111 to 161 mV. ``tests/test_level_servo.py`` holds the diode's lower device within 4 to 8 V_T
       at ss and ff.
     - Open, ``parquad:review:bias_diodes`` and ``parquad:review:conveyor_offset``.
   * - 65
     - The class-AB quiescent moves with the corner (41, 48 and 55 nA), because Qn and Qp sit at other
       drain voltages than Mn and Mp.
     - Confirmed in kind: one-off operating points at zero input give 41.1 nA (ss), 48.2 nA (tt) and
       56.6 nA (ff) in the top diode. The sizing models Iq as 45 nA at every corner.
     - Open, ``parquad:review:conveyor_offset``.
   * - 66
     - BOT's pole sits at 139 to 209 kHz at 45 nA, under the plan's 200 kHz rule, for an estimated
       rms loss of -0.4 to -0.6 %.
     - The sizing's pole model, with the AC probe's capacitance of the drawn units, puts the whole
       conveyor's loss at 0.54 to 0.97 % against its 1 % hold, and the accuracy bench carries it.
     - ``parquad size`` (rows "pole loss"); ``accuracy`` bench.
   * - 67
     - The kick's reference of 0.4 nA sits 12 % under the F-array copy at 10 nA peak triangle, so the
       kick may hold the output at a floor of about 5 nA there and at zero input.
     - The reference fell to two trickles (0.2 nA). One-off transients from an empty capacitor still
       start at ff and tt with the thick-oxide mirror. The ``wide`` bench runs the 10 nA cases with the
       kick in place.
     - ``wide`` and ``dynamics`` benches.
   * - 68
     - A pmos mirror diode cannot take its own wide-swing cascode at ff.
     - The netlist's TOP and FP diodes do carry a cascode. At ff it sits at 20 to 40 mV, in triode,
       and the pmos copy into x runs 0.5 % over its diode at zero input (one-off operating points).
       Not changed.
     - Open, ``parquad:review:conveyor_offset``.

Checked and found to hold by the reviewer: Mn and Mp keep 161 mV or more at ss over -100 to +100 nA, the
top diode at 4.3 V_T at its least current at ff, the kick's sink leaking 0.12 pA into F when off at ff,
no rest state with K low and F high while the F array is thick-oxide, the kick settling at zero input
without sustained oscillation, and the supply current.

Findings from later runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 69
     - The Monte Carlo row ran at tt only.
     - signoff draws a row without corners at tt, so both configurations add ``mismatch_yield_ss_ff``.
     - ``signoff run``; SG13G2 open.
   * - 70
     - At reltol 1e-3 the SKY130 20 nA sine read -3.00 % at ff; ``make converter-residual`` at 1e-4
       gave -3.54 %.
     - reltol 1e-4 at the 1 us step; residual and figures run again.
     - ``tests/test_converter_netlist.py``.
   * - 71
     - The error figures hold only at 20 kHz, 1.5 pF on IIN and gmin 1e-15 S, unstated.
     - The README and doc/results_schematic.md state them.
     - Documents only.

Departure from the plan
-----------------------

The plan holds the lower devices of a self-cascode at 5 V_T or more at ss and 0 C. On SKY130 the study
found that cascodes wide enough for that leak through their drain junctions at ff and 85 C: cascodes
sized for 6.25 V_T put the lower devices at 5.7 V_T but widen the spread from 4.04 to 6.81 %, and with
the first cell's larger devices the zero-input error reached -0.66 %. The SKY130 cell therefore keeps its
lower devices at 3.8 and 4.0 V_T, matched within 4 mV, and the sizing reports the figure without a limit.
The SG13G2 cell sits at 13.7 V_T. The departure is listed as ``parquad:review:lower_vds``.
