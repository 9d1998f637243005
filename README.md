# Parquad

Parquad sizes, draws and signs off weak-inversion translinear blocks on open PDKs. Its first product is a current-mode true RMS-to-DC converter and the 4:1 current-input mux in front of it, on SKY130 and SG13G2, re-targeted from a short spec file (`specs/<kit>.toml`). Every device size comes from the design equations in `parquad/sizing`, and the netlists, benches and layouts are generated from `build/<kit>/sizing.json`, never from a hand-typed number.

This tree holds the first cell, the translinear loop `tl_loop`, on both kits: on SKY130 from sizing through layout and sign-off, on SG13G2 sized and simulated at schematic level. `doc/tl_loop.md` describes the cell and the study that chose it. The whole converter is sized from the equations on both kits, with its design study and predictions in `doc/sizing.md`. On both kits its cells (`input_stage`, `squarer`, `lp_filter` and the top cell `rms_converter`) are netlisted from the sizing through the same generator, and every converter bench runs on them at schematic level, with the figures beside the sizing's predictions in `doc/results_schematic.md`. Every figure is taken at 20 kHz, the specification's f_min. On SKY130 the input conveyor's gain falls above it, so the converter reads low at higher frequencies, and the relative-error row is held at 20 kHz only. On SG13G2 the relative-error row is held at 20 kHz only. Each kit's device table and design choices sit in one module, `parquad/kits/sky130.py` or `parquad/kits/sg13g2.py`. Both loops of the squarer share one sense diode, whose choice and checks `doc/sense_path.md` describes. On SG13G2 three parts are switched on by that kit's data: a level servo on the loops' pmos gates, a wide-swing bias for the conveyor's nmos cascodes and a start-up kick on the averaging node (`doc/results_schematic.md`). The layouts other than SKY130's `tl_loop` and the mux are listed as open in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine. Each creates the Python environment in `.venv` on its first run.

```
make          # sizes every spec file and builds its netlists, benches and layouts into build/
make check    # the same, then the unit tests and a whole signoff run; this is what CI runs
```

`parquad size specs/sky130.toml` (or `specs/sg13g2.toml`) prints every derived value with its equation, inputs, result, limit and margin, and writes `build/sky130/sizing.json` and `sizing.md`. It exits non-zero when a value misses its limit. With `--pending signoff/pending`, as `make` runs it, a miss that a `parquad:sizing:<kit>:<row>` entry names is printed with that key and lets the command pass, and an entry for the kit that names no miss fails it. A sizing run takes about 45 s on SG13G2 and 2 minutes on SKY130. `parquad build specs/sky130.toml` renders the netlists and benches and draws the layouts from that file.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows at tt, ss and ff, one configuration per block and kit (`signoff/rms_sky130.toml`, `signoff/rms_sg13g2.toml`) |
| ngspice 45 | sizing operating points, the mismatch probe and every bench |
| Magic 8.3, netgen, KLayout 0.30 | run by `signoff` for DRC, LVS and extraction |
| the SKY130 and SG13G2 PDKs under `$PDK_ROOT` | models and rules; SG13G2's PSP models load as OSDI files from the kit |
| Python 3.10 or newer | numpy, scipy, sympy, jinja2, pytest and klayout from PyPI, installed by `make` |

Six targets outside CI renew the design documents: `make study` runs the loop topology study into `doc/tl_loop_study.md`, `make loop-table` runs the loop cell's squarer bench (`loop` on both kits) with `signoff sim` at every corner (schematic on both kits, extracted on SKY130) and writes `doc/tl_loop_table.md` and the loop-deviation table that the sizing reads, `make ratio-study` sweeps the loop past the bench's range for the divider-ratio study and writes `doc/ratio_study.md`, `make sense-study` compares the sense-path candidates on the squarer cell of both kits and writes `doc/sense_study.md`, `make converter-residual` runs the accuracy bench on each kit's schematic at every corner and writes the schematic's reading over the model's, which the sizing reads to centre its trim, and `make crossings` runs the accuracy and dynamics benches at the fast, hot, low-supply crossing and writes `doc/crossings.md`.

Until the converter's cells are drawn, `signoff run signoff/rms_sky130.toml` runs every converter bench on the schematic at tt, ss and ff, and the 40 mismatch runs at tt for the specification's row and at ss and ff for the row `mismatch_yield_ss_ff` that the configuration adds, because `signoff` draws the samples of a row that names no corners at tt only. The transient benches run at gmin 1e-15 S and reltol 1e-4 with a 1 us step. With `-j 3` on an eight-core machine, beside the SG13G2 run, it took 5 minutes and 13 s of wall time and 15 minutes of CPU time; `signoff run signoff/rms_sg13g2.toml` took 7 minutes and 43 s and 23 minutes.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and nothing it lists is signed off.

Four device choices differ from the plan's device lists. The sense diode and its copy on SKY130 are pfet_01v8_lvt, the one device type outside the specification's SKY130 list, because a pfet_01v8 diode needs about 1.1 V at ss and does not fit under the loop (the design review table, second review, case 2, and `doc/sense_study.md`). On SG13G2 the loop's nmos pair is the thick-oxide sg13_hv_nmos instead of sg13_lv_nmos, because a thin-oxide diode sits within a few millivolts of Vgs = 0 at ff and 85 C and its cascode leaks gate current (the loop study, `doc/tl_loop_study.md`). The converter sizing makes SG13G2's capacitor-node array a thick-oxide sg13_hv_pmos, because the thin-oxide pmos leaks enough at ff and 85 C to cap the subtraction units' area. The SG13G2 input conveyor has thin-oxide sg13_lv_pmos mirrors, thick-oxide sg13_hv_nmos mirrors and thick-oxide sg13_hv_pmos followers, so that its stack fits 1.14 V at ss (`doc/results_schematic.md`). The kit's mismatch probe measures each device type the sizing uses, pfet_01v8_lvt (21.8 % um) and sg13_hv_pmos (11.0 % um) included.

The converter's SKY130 netlist uses pfet_01v8_lvt in three more places than the plan names: the cascodes of the input conveyor's pmos mirrors, the long diode of their bias, and the sense copy's cascode with its replica, because a pfet_01v8 cascode on a pfet_01v8 bias stack leaves the mirrors no headroom at ss (`doc/results_schematic.md`). On SKY130 the F array's gates give more capacitance on the filter node than the ripple row needs, so the netlist draws no MIM capacitor (`doc/sense_path.md`). A group of equal units is netlisted as one kit instance with `m` and `mult` set to the count, so that the kit's mismatch draw shrinks with the root of the count as for units drawn apart. Our own subcircuits carry no multiplier.

The specification asked for KLayout LVS on SG13G2. We do not run it, because the project writes no runner for a check that `signoff` makes; `signoff` runs LVS with Magic and netgen on both kits.

## Layout of the tree

| Path | Content |
|---|---|
| `parquad/` | the package: `spec`, `kits`, `sizing`, `probes`, `netlist`, `benches`, `layout`, `post`, `study`, `cli` |
| `parquad/templates/` | Jinja2 netlist and bench templates |
| `specs/` | the short spec files, one per kit |
| `signoff/` | sign-off configurations, the locked limits copies and `pending` |
| `tests/` | pytest; `tests/cases/` for inputs we write, `tests/fixtures/` for files from elsewhere |
| `doc/` | design notes, the loop study and loop-accuracy tables (generated) and the design review table |
