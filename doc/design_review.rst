Design review table
===================

The design review of the architecture found nine faults before any cell was built, and a second set
of cases came later from a reading of the plan. Each finding below names what the project does about it
and the test or run that covers it. "Open" means that the part it concerns is not built yet; the matching row of
``signoff/pending`` says what will cover it.

The figures quoted here come from the runs named in the last column, with the sizing that ``parquad size
specs/sky130.toml`` writes to ``build/sky130/sizing.json``.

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
     - ``squarer`` bench, ``i2_zero_pct`` on the extracted netlist: -0.014 % (tt), -0.246 % (ss),
       0.007 % (ff), within 0.3 %, from ``signoff sim signoff/rms_sky130.toml squarer --corner C``. The
       sizing row "Vds M1/M2" holds the two lower devices within V_T of each other at ss. Mirrors:
       open.
   * - 2
     - SG13G2 nmos diodes leak out of saturation at ff and 85 C.
     - blocks relative_error on SG13G2
     - Open. The loop's M1 is an nmos diode by the loop's nature. On SKY130 it runs well above
       4 V_T; the diode check at ff and 85 C comes with the converter sizing.
     - Open: ``parquad:sizing:converter`` and ``rms_sg13g2:*``.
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
     - Not built yet; listed as ``parquad:review:startup``.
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
