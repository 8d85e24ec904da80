# noble-settle

A gm/ID sizing tool in Tcl for switched-capacitor op-amps on IHP SG13G2 thick-oxide devices
(`sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`) at 3.3 V, aimed at low noise, and the blocks that
prove it, laid out and signed off. The binding document is the noble-settle specification (in
`../shared`, with its index). The first block is the spine: the unity-gain sampler of
"Chapter 13: Introduction to Switched-Capacitor Circuits", section 13.3, with a single-ended
five-transistor OTA, one `cap_cmim` C_H and the switches S1, S2, S3 (S2 opens before S1).

## The two commands

    make          # the main job on the default request: gm/ID tables, sizing of the spine, its benches
    make test     # the test suite: unit tests, the whole flow with sign-off, the planted faults

`make help` lists every step:

| target | what it runs |
|---|---|
| `make tables` / `make tables-full` | `noble-settle tables --grid short|full`: ngspice sweeps of both HV devices over VGS, VDS, VSB and L (11 or 16 lengths from the least L to 10 µm) at mos_tt, mos_ss, mos_ff, one worker process a table; and cap_cmim at cap_typ, cap_wcs, cap_bcs |
| `make agree` | `noble-settle agree --grid short`: the tables against independent ngspice `.op` decks at 180 committed off-grid points (both devices, three corners, L between table lengths), forward and inverse lookups; median and max error per quantity and corner, listed misses |
| `make tables-bench` | a benchmark, not a test: the full grid built on every core and on one worker, wall times and their ratio |
| `make size` | `noble-settle size requests/spine.req`: sizes the spine from the tables, writes W, L, ng, m into `blocks/spine/spine.sch`, the bias current and clock parameters into the benches, the prediction per corner into `build/spine/size/`, and the CACE datasheet `blocks/spine/spine.yaml` |
| `make vcvs` | the ideal-VCVS bench of the unity-gain sampler's Vo = A/(A+1)·Vin + A/(A+1)²·Vos ("Exercise 2") at two values each of A and Vos |
| `make bench` | `noble-settle bench spine --view pre`: the benches `spine_tb-tau`, `-loopgain`, `-supply`, `-vos` at tt, ss, ff and `spine_tb-mc`, 20 fixed seeds |
| `make layout`, `drc`, `lvs`, `extract` | one step each (KLayout PCells assembled in Magic; the kit's KLayout DRC and LVS decks; Magic flat extraction) |
| `make bench-post` | the same benches on the extracted netlist |
| `make check` | every figure against the spine's limits, per corner, pre and post: the verdict table |
| `make signoff BLOCK=spine` | layout, DRC, LVS, extraction, post-layout benches and the verdict; non-zero exit on a miss |
| `make unmet` | the unmet list, one requirement a line |

CI runs `bash .ci/run` on a clean clone: it installs what the project uses, runs `make test`
with an empty HOME, prints the unmet list and a last line `N passed, N failed`.

## What it needs

- The kit `ihp-sg13g2` under `$PDK_ROOT` (every command sets `PDK=ihp-sg13g2` itself, whatever
  the caller's `PDK` names), ngspice with the kit's OSDI models, xschem, KLayout with
  `$PYTHON_EXE` (a Python with the klayout module, for the kit's `run_drc.py` and `run_lvs.py`),
  Magic. These are used where the machine has them; nothing of theirs is copied here.
- From Debian (installed by `.ci/run`): `tcl` (tclsh 8.6 with tcltest), `tcllib`, `make`, `git`,
  `python3`, `python3-venv`.
- From PyPI (installed by `.ci/install-python` into `build/venv`): `cace==2.13.0`, which loads
  the predicted datasheet. Every package the specification names is served; none was replaced.

## The gm/ID tables

`noble-settle tables` sweeps each device at each corner and length in one ngspice process
(one thread) and writes one table file per (device, corner, L) under `build/tables/GRID/`:
the model's own operating-point values per unit width (id/W, gm/ID, gds/ID, gmb/ID, total
gate capacitance and its parts, drain capacitance, thermal and flicker noise, Vth, Vdsat)
over VGS (25 mV steps), VDS (17 points on the short grid, closer below 1 V where the triode
knee is) and VSB (0 to 1.5 V in 0.25 V steps). Each table is built by a worker process of its
own, so reading the sweeps and writing the tables runs in parallel with the other sweeps.

Lookups (`lib/noble/lookup.tcl`, whose header gives the forms and why) take any L inside the
tables' lengths (sg13_hv_nmos from 0.45 µm, sg13_hv_pmos from 0.4 µm, to 10 µm) by
interpolating between the table lengths, not by tables built on demand: the grid's lengths
are close enough (1.1x to 2x apart, closest at short L) that a monotone cubic in ln L, with
each neighbour read at the same VGS - Vth, follows the device, and a lookup never starts a
simulation. The same form runs along VGS, VDS and VSB. Inverse lookups solve the forward
lookup itself: by id/W on the whole sweep; by gm/ID on the weak-to-strong branch (VGS above
the gm/ID peak; the sizing uses it) or, when asked, on the branch below the peak. A value
above the peak, below a branch's least or off a table is an error that names the limit;
nothing is extrapolated or snapped to a grid point.

Agreement with independent operating points (`make agree`, gated in CI by
`tests/flow_15_tables.test`): 180 points drawn once with a recorded seed
(`tests/cases/tables/agreement/points.txt`: gm/ID 5 to 25 by the point's own `.op`, VDS 0.2 to
3 V, VSB 0 to 1.4 V, VGS off the VGS grid, L on and between the table lengths), each simulated
by its own ngspice `.op` deck. Tolerances: id/W, gm/ID, gate capacitance 2 %; gds/ID, thermal
noise 10 %; id/W from the op's gm/ID 3 %. A point outside its tolerance is a listed miss; the
check fails on a gross error (opposite sign, a ratio of 1.5 or more either way) or on a
median over its tolerance at any corner. The last recorded figures are in
`reports/tables-agreement.md`, which names the run that made them: there the median error
of every quantity at every corner is under 0.1 %; every nmos point is inside its tolerances
(largest: id/W 0.96 %, gds/ID 5.2 %, id/W from gm/ID 1.2 %); the seven listed misses are all
pmos points below the gm/ID peak (deep subthreshold, where leakage sets gm/ID), the largest
gm/ID -26.8 % at one point at ff.

Full-grid benchmark (`make tables-bench`, a benchmark, not a timed test): both devices, 16
lengths each, three corners, 96 tables of 33,649 bias points. Run with `make tables-bench` on
an 8-core machine of this workplace on 2026-12-17 (commit 6c863da): 8 workers 40.2 s wall,
one worker 377.1 s, a ratio of 9.4; a first run the same day gave 32.6 s and 293.2 s, 9.0. A
ratio over the core count means a table took longer alone than among eight (3.9 s against
3.4 s of a core); the cause was not found, and the machine's speed moved by about 15 %
between the two runs. Before the tables were written by their workers (one process read every
sweep after all had ended), the older full grid took 70.6 s with 8 jobs and 122.6 s with one,
a ratio of 1.7 (as the issue "gm/ID tables in depth" records).

## The spine

The tool sizes the OTA for the default request `requests/spine.req` (C_H 1 pF, C_L 1 pF, 2 MHz,
dynamic settling error 1e-3 after a 0.5 V slew, A0 of 150 or more, 100 µA limit). It scans the
input pair's L and gm/ID, finds W by bisection for tau_amp = (1/Gm)[Cin + (1+Cin/C_H)C_L] with
Cin from the tables, keeps the least current, and fails when the chosen W sits at a search
bound. Its limits (the spine's specification, `blocks/spine/spine.spec`): tau within 25 % of the
prediction, phase margin 60° or more, supply current 100 µA or less, offset |mean| + 3 sigma
5 mV or less over a 20-run mismatch Monte Carlo, at mos_tt/cap_typ, mos_ss/cap_wcs and
mos_ff/cap_bcs, before and after extraction.

The sized design, the figures and the verdict table of the last recorded run are in
`blocks/spine/reports/`, each naming the command and commit that made it.

## Gates

- `noble-settle check BLOCK` judges every row at every corner and view; a figure that is
  missing, unparsed or not a number is a failed row. It also holds each figure against an
  independent simulation (tau from the step against 1/(2π f_u) of the loop gain; the probe's
  phase margin against a second loop-gain method; the operating-point supply current against
  the transient average).
- The unmet list (`noble-settle unmet`, from `spec/requirements.tcl`) holds every requirement
  of the specification and the spine issue that is not built or not met, with its reason or
  worst figure; it prints the specification's own words. `spec/met.txt` is the ledger of rows
  once met: `noble-settle unmet --gate` fails when one of them is missed.
- Planted faults on copies of the signed-off layout (`tests/flow_30_faults.test`): a spacing
  cut (DRC), a VOUT–X short and an open X via (LVS and the spec check), the tail device at half
  width (LVS, and tau_agree fails in the spec check). LVS alone also fails netlist copies with
  one W or L just past the deck's tolerance (both sides) and with two ports swapped in the
  subcircuit line (the project's pin-order check; the kit's deck matches pins by name).
- The tables' agreement (`noble-settle agree`): damaged copies must fail it (a column scaled
  by 2, a pmos table with a sign flipped in three ways, the pmos tables in place of the nmos
  ones, one corner's gate capacitance 2.5 % high, a garbled and a missing `.op` output); the
  judgement's medians are tested just past each tolerance on each side, one corner at a time.
- Every gate has cases just past its limit on each side and cases with its input removed or
  garbled; worst values go through `::noble::pick` and are tested on unequal inputs in both
  orders.

## Repository layout

| path | what |
|---|---|
| `bin/noble-settle` | the CLI; each subcommand is a proc `::noble::cli::NAME` |
| `lib/noble/*.tcl` | the Tcl package `noble`, one concern a file, each with `tests/<concern>.test` |
| `requests/` | sizing requests (`spine.req` is the default request) |
| `benches/vcvs/` | the ideal-VCVS deck of the formula check |
| `blocks/<block>/` | one block: schematic and symbol, benches `<block>_tb-<analysis>.sch`, layout scripts, CACE datasheet, spec file, short reports |
| `spec/` | the requirements table behind the unmet list, and the ledger of rows once met |
| `reports/` | short reports of the tool itself (the tables' agreement), each naming the run that made it |
| `tests/` | `all.tcl` (exits non-zero on any failure, skip or error), `cases/` (inputs the project writes itself), `fixtures/` (files from elsewhere) |
| `build/` | every derived file (tables, run folders, layouts, reports); never committed |

## Conventions

- One run folder per ngspice run, the kit's `.spiceinit` beside the deck with one thread a run
  (`::noble::spice::run_many`); runs in parallel up to `NOBLE_JOBS` (default: the core count).
  `NOBLE_BUILD` moves the build folder.
- A deck reports each figure as a line `noble: NAME VALUE`; `::noble::spice::figures` rejects
  unparsed or non-numeric lines and missing names. ngspice error lines fail the run.
- Numbers are compared with the one float matcher `::noble::match::close` (relative and
  absolute tolerance; rejects non-numbers); in tcltest, `-match float`.
- Seeds are literal (`setseed N` in each deck); the Monte Carlo seeds are in the spec file.
- A check that cannot run is an error: a missing tool, file or report section, an unparsed line.
