# noble-settle

A gm/ID sizing tool in Tcl for switched-capacitor op-amps on IHP SG13G2 thick-oxide devices
(`sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`) at 3.3 V, aimed at low noise, and the blocks that
prove it, laid out and signed off. The binding document is the noble-settle specification (in
`../shared`, with its index). Two blocks stand so far:

- the spine: the unity-gain sampler of "Chapter 13: Introduction to Switched-Capacitor
  Circuits", section 13.3, with a single-ended five-transistor OTA, one `cap_cmim` C_H and the
  switches S1, S2, S3 (S2 opens before S1), from tables to extracted sign-off;
- the first release's amplifier, `amp4` (with its OTA `fcota`), pre-layout: the non-inverting
  gain-of-4 amplifier of section 13.3, fully differential, C1 = 4 C2 in unit `cap_cmim`,
  complementary switches, bottom-plate timing, clocked at 2 MHz, around a fully differential
  folded-cascode OTA with the switched-capacitor CMFB of section 13.5, with its noise (the
  tool's two-phase model, `.noise` and transient noise) and its offset (the kit's mismatch in
  the sizing, a three-set Monte Carlo). Its OTA is laid out (DRC, LVS, the ring-and-dummy
  check, extraction); the amplifier's capacitor arrays and switches are not laid out yet (the
  unmet list says so row by row).

## The two commands

    make          # the main job on the default request (amp4): gm/ID tables, sizing, its benches,
                  # each step when its output is missing or older than its inputs
    make test     # the test suite: unit tests, the whole flow with sign-off, the planted faults

`BLOCK` picks the block (`amp4` by default, `spine`), `REQUEST` its request
(`requests/$(BLOCK).req`). `make check` and `make signoff` build what they need first through
Make prerequisites (the tables, the sizing, the pre-layout benches), for either block;
`make tables`, `make size`, `make bench` run their step whatever the state.

`make help` lists every step:

| target | what it runs |
|---|---|
| `make tables` / `make tables-full` | `noble-settle tables --grid short|full`: ngspice sweeps of both HV devices over VGS, VDS, VSB and L (11 or 16 lengths from the least L to 10 µm) at mos_tt, mos_ss, mos_ff, one worker process a table; and cap_cmim at cap_typ, cap_wcs, cap_bcs |
| `make agree` | `noble-settle agree --grid short`: the tables against independent ngspice `.op` decks at 180 committed off-grid points (both devices, three corners, L between table lengths), forward and inverse lookups; median and max error per quantity and corner, listed misses |
| `make tables-bench` | a benchmark, not a test: the full grid built on every core and on one worker, wall times and their ratio |
| `make size` | `noble-settle size requests/BLOCK.req`: sizes the block from the tables, writes W, L, ng, m (and capacitor sizes) into its schematics (for amp4 also `blocks/fcota/fcota.sch`), the bias current and clock parameters into the benches, the prediction per corner pair and the design into `build/BLOCK/size/`, and the CACE datasheet `blocks/BLOCK/BLOCK.yaml` |
| `make vcvs` | the ideal-VCVS bench of the unity-gain sampler's Vo = A/(A+1)·Vin + A/(A+1)²·Vos ("Exercise 2") at two values each of A and Vos |
| `make bench` | `noble-settle bench BLOCK --view VIEW` (`VIEW=pre` by default; `VIEW=ota` for amp4 around the extracted OTA, below; `--corners`, `--benches` pick pairs and benches): the block's benches at every corner pair of its spec file; the spine: `spine_tb-tau`, `-loopgain`, `-supply`, `-vos` at tt, ss, ff and `spine_tb-mc`, 20 fixed seeds; amp4: `amp4_tb-gain`, `-tau`, `-loopgain`, `-supply`, `-noise`, `-settle` at the nine corner pairs and `amp4_tb-mc`, three mismatch sets of 20 fixed seeds |
| `make mc-long` | `noble-settle bench BLOCK --view pre --long --mc-only`: the Monte Carlo alone in its long form (amp4: the 60 seeds of `seeds_long`, 10000 time steps a period); the collected figures then hold its rows only |
| `make layout`, `drc`, `lvs`, `extract` | one step each (the spine: KLayout PCells assembled in Magic; fcota: drawn whole in KLayout Python, `blocks/fcota/layout/fcota.py`; the kit's KLayout DRC and LVS decks; Magic flat extraction, its kept nets and `.op` bias from the block's spec file; `make extract BLOCK=fcota` for the OTA) |
| `make rings` | `noble-settle rings BLOCK`: the ring-and-dummy check of the layout (`lib/noble/rings.py`, KLayout Python) against the spec's `rings` and `matched`: each guard ring found on its net, closed, contacted all along, holding its devices; each matched group's equal units, a tied-off dummy of the same L and finger width at both ends of every row, centroids within `centroid_grid`; the report in `build/BLOCK/rings/report.txt`, non-zero exit on any miss |
| `make bench-post` | the same benches on the extracted netlist |
| `make check` | every figure against the block's limits, per corner pair and view: the verdict table |
| `make signoff BLOCK=spine` | tables, sizing and pre-layout benches when missing, then layout, DRC, LVS, the ring-and-dummy check, extraction, post-layout benches and the verdict; non-zero exit on a miss (amp4 has no layout yet: its sign-off fails at the layout step; the OTA's, after `make` has sized and benched amp4: `noble-settle signoff fcota`, its layout, DRC, LVS, ring check, extraction and verdict, the extraction benched inside the amplifier by `make bench VIEW=ota`) |
| `make unmet` | the unmet list, one requirement a line |

CI runs `bash .ci/run` on a clean clone: it installs what the project uses, runs `make test`
with an empty HOME, prints the unmet list and a last line `N passed, N failed`. Its amplifier
bench is the short form `noble-settle bench amp4 --view pre --ci`: every bench at the nine
corner pairs but the noise bench, which runs at tt_typ, ss_wcs and ff_bcs (typical and the two
extreme pairs, as the specification allows CI; the spec file's `ci` names them). The noise
rows at the other six pairs print NOT RUN with that reason, in the verdict and in the unmet
list ("MET AT THE PAIRS RUN"); `make bench`, `make check` and `make signoff` run every bench at
every pair. (The noise bench is some 185 s of one core at a pair on the 2026-12-18 machine, the
five other benches together 55 s: with the noise bench at nine pairs, `bash .ci/run` of 2377c08
took 58.5 min on 2 cores, too close to the hour; a second run of that form, slower, was stopped.)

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
knee is) and VSB (0 to 2 V in 0.25 V steps: a switch at mid-rail sits at VSB 1.65 V). Each table is built by a worker process of its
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
gm/ID -25.8 % at one point at ff (with the short grid's VSB up to 2 V; the grid to 1.5 V gave
-26.8 % there).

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

The tool sizes the OTA for the spine's request `requests/spine.req` (C_H 1 pF, C_L 1 pF, 2 MHz,
dynamic settling error 1e-3 after a 0.5 V slew, A0 of 150 or more, 100 µA limit). It scans the
input pair's L and gm/ID, finds W by bisection for tau_amp = (1/Gm)[Cin + (1+Cin/C_H)C_L] with
Cin from the tables, keeps the least current, and fails when the chosen W sits at a search
bound. Its limits (the spine's specification, `blocks/spine/spine.spec`): tau within 25 % of the
prediction, phase margin 60° or more, supply current 100 µA or less, offset |mean| + 3 sigma
5 mV or less over a 20-run mismatch Monte Carlo, at mos_tt/cap_typ, mos_ss/cap_wcs and
mos_ff/cap_bcs, before and after extraction.

The sized design, the figures and the verdict table of the last recorded run are in
`blocks/spine/reports/`, each naming the command and commit that made it.

## The gain-of-4 amplifier (amp4, fcota)

The request `requests/amp4.req` gives the specification's inputs: gain C1/C2 = 4, C1 = 2 pF,
the 2 MHz clock, the settling accuracy (dynamic error 2e-3), the noise budget (150 µV rms),
3.3 V and the 500 µA current limit, and C_L = 1 pF on each output (the next stage's sampling
load, an ideal capacitor of the bench), with the specification's limits as its own. The tool
(`lib/noble/fcamp.tcl`, whose header gives every formula) sizes both an nmos-input and a
pmos-input folded cascode and keeps the one with the least supply current that meets every row
with the request's margins (predicted gain error, current and common-mode error at most 0.6 of
their limits, phase margin estimate 10° above 60°, the output stacks in saturation over ±1 V
on each side; the settling held with tau / 0.75, since the specification lets the measured tau
stray 25 % from the prediction). It scans in two stages: the input type, the input pair's L
and gm/ID and the lengths of the current sources and cascodes; then, at the best input type
and L, the input gm/ID near the best with every length and the cascodes' gm/ID (12, 14, 16;
the sources' gm/ID stays at 10, the request says why). For each point a bisection finds the
input pair's least W. Its
figures: the feedback factor C2/(C1 + C2 + Cin + Cx) with the input pair's Cin (its gate
capacitance, the gate-drain part times the folding node's gain) and Cx (the off S2 and a 10 fF
wiring allowance); tau_amp = (1/Gm)[Ceq + (1 + Ceq/C2) CL'] with Ceq = C1 + Cin + Cx and CL' the
loaded output; the static gain error (C1 + C2 + Cin + Cx)/(C2 A) with A from every device of the
cascode along the output swing; the step's dynamic error with slewing (one law for slewing and
settling, exact for a pair in weak inversion); the folding-node pole; the CMFB caps and the
common-mode error the CMFB leaves. Every input-pair figure comes from the tables at the
operating point; switches are looked up with their body bias. The design is then predicted at
the nine corner pairs with the reference current fixed.

The OTA (`blocks/fcota/`): an nmos pair on a tail source, pmos folding sources and cascodes,
nmos cascodes and sources at the bottom, half of the bottom sources on the CMFB node; the bias
network (four diode branches) is fed by one reference current into IBIAS. The SC CMFB: sense
caps CC from each output to CMFB, refresh caps CS charged between VCM and IBIAS (the bias
gate) in PHI2 and put across the outputs and CMFB in PHI1. The amplifier (`blocks/amp4/`): S1
(VIN to P, PHI1), C1 (P to X), C2 (X to VOUT), S2 (X to VOUT, PHI1E: it opens before S1), S3 (P
to VCM, PHI2), all complementary; the only ideal sources are the bench's.

The OTA has a bench and a spec file of its own (`fcota_tb-gain`, `fcota.spec`): its open-loop
differential gain at 100 Hz with the outputs held at 0, ±1 V and ±2 V differential, judged by
the project's rows (1000 or more at the ends of the 2 V swing) and held against the tool's
gains at the same outputs (within 35 %) and its supply current (within 5 %).

Benches (plain ngspice, at mos_tt/mos_ss/mos_ff with cap_typ/cap_wcs/cap_bcs, all nine pairs;
every clocked bench starts from the operating point of the sampling phase at the pair that
runs, the CMFB node held at the SC CMFB's DC relation V(CMFB) = V(IBIAS) + output CM - VCM
until the first clock edge, as the Monte Carlo bench does; no bench starts from another pair's
value):
`amp4_tb-gain` (eleven clock periods: six to let the SC CMFB settle, then 1 V and 2 V
differential output steps of each sign: gain error net of offset against the drawn C1/C2, and
the output common mode at the end of each amplification phase; the zero-input output before
the steps and after them, and the common mode of the two periods before the steps, which must
agree: the readings have settled), `amp4_tb-tau` (one long
amplification phase with a 0.1 V step: tau of the exponential tail), `amp4_tb-loopgain` (the
differential loop with the switches held in the amplification phase: Tian's probe at the OTA's
outputs and Middlebrook's double injection at its inputs, through the runner's `noble-break`
netlist rewrite; the feedback factor X/VOUT; the operating point's supply current) and
`amp4_tb-supply` (average supply current over whole clock periods, common mode at zero input
at the end of the last period and of the one before).
The mismatch Monte Carlo (`amp4_tb-mc`, zero input, six clock periods from the operating point
in the sampling phase): three sets, the kit's mismatch sections of mos_tt/cap_typ,
mos_ss/cap_wcs and mos_ff/cap_bcs, each at the spec's 20 seeds (60 with `--long`) and once at
its mismatch-free pair; per run the output offset at the end of the last amplification phase,
the output common mode there, and the differential output at the operating point (the OTA's
offset in unity gain, the same draw).
Rows (`blocks/amp4/amp4.spec`, pre-layout): gain error after the 1 V step (the
specification's), after the 2 V step (the project's), both on its magnitude (a gain above C1/C2
fails as one below does), the nominal output offset at zero input (the gain bench's `vos_out`,
mismatch-free: 2 mV in magnitude, the project's limit: the offset row's 5 mV less the 3 mV that
the sizing gives 3 sigma), phase margin, supply current (positive: a sign error fails, and within
5 % of the tool's prediction), output
common-mode error, tau within 25 % of the prediction, the feedback factor within 2 % of the
prediction (the project's tolerance: the input pair's Cin is 5 to 10 % of C1 + C2 + Cin), the
stretch rows 0.2 % and 0.01 % settling (printed, gating nothing), the noise (150 µV, the
clocked transient), the tool's noise within 20 % of `.noise` (the specification's), each
phase's transient noise sources within 20 % of `.noise` of the same devices (the project's), and per
Monte Carlo set the output offset (|mean| + 3 sigma, 5 mV), the common-mode error of every run
(30 mV) and the tool's offset sigma within 45 % of the set's sample sigma (the project's: the
95 % interval of a 20-run sigma spans -24 % to +46 % of it). That sample is the runs'
operating-point offsets, each run's own draw and five more drawn after its transient (120
draws a set in the short form), since the 20 transient draws alone swing with the draw: once the
sizing made the matched devices' fingers multiples of their layout units (2026-12-18: the
draws fell on the devices otherwise; the dummies alone did not move them), seeds 11 to 30 gave 0.62 mV
against the tool's 0.97 mV (+56 %), seeds 31 to 70 gave 0.88 mV, and the 120 draws of the
short form 0.99 mV (-2 %; `noble-settle bench amp4 --view pre --mc-only` in the working build
of the OTA's layout issue). The figures' independent checks:
tau against 1/(2π f_u), Tian against Middlebrook, the operating-point current against the
transient's, the loop gain at 100 Hz against the tool's beta A0, the common mode of the
stepped cycles against a zero-input run, the clocked transient's noise against `.noise` of the
two phases, each phase's `.noise` against the tool's term, the gain bench's ge_1 against the
settling bench, the settled readings of the gain and supply benches (two periods: 0.1 mV of
common mode, 10 µV of output), and run by run the Monte Carlo's offset against the operating
point's offset plus the nominal run's charge step (0.3 mV), and its last period against the one
before (settled).

Every switch is driven by the phase its topology names: the spec files name the clocks and the
switches (`clocks`, `switches`: the nets each joins and the phase of its nmos and pmos), and
`noble-settle check` reads them off the netlist (`lib/noble/phases.tcl`): xschem's LVS netlist
of the schematic before layout, the extracted netlist after (the spine's). The amplifier's
S1, S2 (on the early phase PHI1E/PHI1EB) and S3 of each side, and at its OTA instance the OTA's
eight CMFB switches (named in `blocks/fcota/fcota.spec`); every device gated by a clock must
belong to a named switch. Each switch is a row `switch_phases` of the verdict.

### The OTA's layout (fcota)

`noble-settle layout fcota` (`make layout BLOCK=fcota`) draws the OTA with its bias network
and its SC CMFB (the four CMFB caps, the eight switches) in KLayout Python
(`blocks/fcota/layout/fcota.py`, whose header gives the floorplan and the dimensions), from
the sizes that the schematic holds and the nets of its LVS netlist: every MOS a kit PCell
(`nmosHV`, `pmosHV` of SG13_dev), every MIM a `cmim` PCell; the gate bars and contacts, via
pads, Metal2 stubs, Metal3 tracks over each row, Metal4 risers between rows, tie rings, wells,
the thick-oxide region and the labels (pins on the x/25 text layers) are drawn by the script.
- Matched devices are split into equal units (the sizing makes their fingers a multiple of
  the units, `::noble::fcamp::layout_units`): the input pair M1/M2 in two-dimensional common
  centroid (A B / B A over two rows) inside a substrate ring of its own; the folding sources
  M3/M4 in four units each over two rows (A B B A / B A A B); M5/M6, M7/M8, M9/M10, M11/M12 in
  one row each (A B B A). Every row of a matched group has a dummy at each end: a unit of the
  schematic's dummy devices MDI, MDF, MDC, MDO, MDS, MDM (one finger of the flanked devices'
  finger width and length, gate, drain and source on VSS or VDD), which the sizing writes into
  `fcota.sch` so that LVS compares them like every other device.
- Rings: a substrate ring (VSS) around every nmos device, the pair's own ring (VSS) inside it,
  an n-well ring (VDD) in one NWell around every pmos device; each closed and contacted all
  along.
- Every via connection has two cuts (Via1 stacked along a strip or gate riser; Via2, Via3,
  Via4 and TopVia1 side by side), but the Via1 of a source/drain strip on a diffusion lower
  than 0.77 um (the CMFB's 0.5 um switches): a test counts them.
The layout step compares the drawn devices with the schematic (units added up). LVS counts
devices after the kit deck's simplification on both sides (parallel units and dummies of one
size combined). `noble-settle rings fcota` judges the rings, the dummies and the centroids
(`fcota.spec`: `rings`, `matched`). After `noble-settle check fcota`, the verdict holds the
layout's rows (view `layout`): DRC, LVS and the ring check from their reports, and the
layout's area against the specification's 0.04 mm² stretch row. The figures of the last
recorded run are in `blocks/fcota/reports/`.

### Offset in the sizing

The sizing holds the output offset too: 3 sigma at most 0.6 of the specification's 5 mV
(`offset_max`). The model (`::noble::fcamp::vos_sigma`, `lib/noble/mismatch.tcl`) reads the kit's
own mismatch parameters from its `sg13g2_moshv_mismatch.lib` under `PDK_ROOT` at run time: a
threshold shift of 7 mV·µm/sqrt(WL) (pmos 4.5), a mobility factor of 0.5 %·µm/sqrt(WL) (0.4),
and width and length shifts of 3 nm whatever the size. Each input device's, folding source's
and far-side source's drain-current sigma (the far-side sources in their two parts, one on
IBIAS and one on CMFB) is referred to the input through gm of the input device; the length
shift enters through dlnI/dL at the device's bias, read off the tables. Near the least L the
threshold's roll-off makes that term dominant: at L = 0.45 µm and gm/ID 28 it alone gave the
input pair 2.6 mV a device. The first design of the amplifier (input pair L 0.45 µm, gm/ID 28,
W 130 µm), sized before the offset row, came out at |mean| + 3 sigma 11.4 mV (tt), 9.7 mV (ss)
and 12.9 mV (ff) over the Monte Carlo (a run of `noble-settle bench amp4 --view pre` on the
working tree of this issue, 2026-12-17) and the model predicted sigma 3.94, 3.28 and 4.57 mV
against the Monte Carlo's 3.71, 3.15 and 4.24 mV. Sized with the row, the input pair is
L 1 µm, gm/ID 26, W 227 µm, and the supply current rises from 88 to 102 µA.

### Noise

The tool's model (`lib/noble/noise.tcl`, its header gives the circuits) solves one side of the
differential half circuit in each phase as a three-node linear circuit (C1's bottom plate P, the
summing node X, the output) over frequency and integrates each source on a log grid:
- sampling phase: S1's and S2's channel noise and the OTA's (its output current noise, sid of
  the input device, the folding source and the far-side source, from the tables); the
  quantity is the charge frozen on X when S2 opens, over C1 (the amplification phase moves it
  onto C2, so it is the input-referred value);
- amplification phase: S3's and the OTA's noise at the output at the end of the phase, over
  the gain C1/C2;
- the two phases are added in power, both sides of the differential circuit too.
Its hand-value tests are in `tests/noise.test`. Flicker noise is left out: the unity-gain phase
stores the OTA's low-frequency noise on C1 and the amplification phase takes it off again;
`.noise` reports it with the parasitic resistances as `n1_other`, `n2_other` (19 and 23 µV at
tt_typ from 1 Hz, before that cancellation).

`amp4_tb-noise` runs, per corner pair, one ngspice control script:
- `.noise` on the static circuit of each phase: the clocks held by a parameter `ph` (switches
  as kit devices held on or off); S2 moved off X by the runner's `noble-break`, its current
  integrated on a 1 pF capacitor by a CCCS (the charge frozen on X); each device's `idid` and
  `igig` entries summed (the kit's PSP model reports its channel thermal noise split in two;
  the operating point's `sid` is the whole: on the input device idid came to 0.74 sid and igig
  to 0.30 sid);
- transient noise current sources, one across the channel of each switch (gated by its clock:
  zero when open) and of each OTA core device, each a unit Gaussian generator into 1 Ω scaled
  by a parameter set from the operating point's `sid` (one-sided density sqrt(2 NT), NT = 1 ns);
  each phase's static transient (5 µs, 20 µs in the long form) against `.noise` of the same
  devices (`trnoise_check`, the project's tolerance 20 %: about three standard deviations of
  the rms of a 5 µs record whose correlation time is some 20 to 50 ns). The generators are
  ngspice's `trrandom` sources, not the `trnoise` sources the specification names: ngspice 45
  fills trnoise's Gaussian pool once at start-up from a seed of its own (the process id), which
  `setseed` does not reach, so the same deck gave a different noise_tr in each run (95 to
  117 µV at tt_typ in four runs); `trrandom` follows `setseed` (`tests/bench_noise.test` shows
  both) and has the same one-sided density, sigma sqrt(2 TS) (through an RC filter of 100 ns:
  5.14e-3 V² against 5.0e-3 expected; trnoise 4.89e-3);
- the clocked amplifier with those sources, 31 periods (125 in the long form, `make
  bench-long`), fixed seeds: the rms of VOUTP - VOUTN at the end of each amplification phase
  over the gain is the row's figure (`noise`, 150 µV). Its 31 samples give it a standard
  deviation of about 13 %: its agreement with `.noise` of the two phases is held at 40 %.

The nodes that only the clocked circuit defines get their DC in the static circuits through
noiseless resistors: the CMFB node from the SC CMFB's steady state (1e10 Ω) and each summing
node X from its output (1e11 Ω, a pole below 1 Hz with C1 + C2), so that the amplification
phase's static circuit sits in unity gain at DC. Before, a 1e12 H inductor held the CMFB node
and X had no DC path in that phase: its operating point was open loop (VOUTP 1.58 V, VOUTN
0.27 V at ss_wcs on the design of the low-current case below), and its static transient stopped
with "timestep too small ... ibias" at ss_wcs and ff_bcs; with 1e12 H inductors from X to
VOUT as well, it stopped at its first step (runs of the amplification phase's deck on copies,
2026-12-18). Every clock edge of the bench lies 0.3 ns off the noise sources' 1 ns grid (a
transient noise run written apart from the project stopped on clock edges that fell on it).

Figures of `make all` (every bench at every pair) on the working tree that became 2377c08
(2026-12-18, 5 workers on an 8-core machine; the static circuits with their DC paths, every
bench from its pair's operating point), input-referred, differential, µV rms:

| pair | tool | .noise (n1, n2) | clocked transient | tr1 / n1 placed | tr2 / n2 placed |
|---|---|---|---|---|---|
| tt_typ | 107.7 | 107.4 (88.9, 60.4) | 103.4 | 92.4 / 88.7 | 59.2 / 60.4 |
| tt_wcs | 102.7 | 102.6 (84.0, 58.9) | 98.4 | 87.4 / 83.8 | 57.6 / 58.9 |
| tt_bcs | 113.5 | 113.2 (94.7, 62.0) | 109.6 | 98.4 / 94.5 | 60.8 / 62.0 |
| ss_typ | 107.0 | 106.8 (87.9, 60.6) | 102.5 | 91.6 / 87.7 | 59.3 / 60.6 |
| ss_wcs | 102.1 | 102.0 (83.1, 59.1) | 97.9 | 86.5 / 82.9 | 57.8 / 59.1 |
| ss_bcs | 112.7 | 112.5 (93.7, 62.3) | 108.3 | 97.6 / 93.5 | 61.0 / 62.3 |
| ff_typ | 108.3 | 108.0 (89.7, 60.1) | 104.5 | 93.1 / 89.5 | 59.0 / 60.1 |
| ff_wcs | 103.3 | 103.1 (84.8, 58.6) | 99.2 | 88.0 / 84.5 | 57.5 / 58.6 |
| ff_bcs | 114.1 | 113.8 (95.6, 61.8) | 111.0 | 99.1 / 95.3 | 60.7 / 61.8 |

(the tool within 0.4 % of `.noise` at every pair; every pair runs the same seeds, so the
transient's sampling error is alike at each pair: 2.5 to 4.1 % under `.noise` here.) Before the
static circuits had their DC paths (the run of 2127d28, 2026-12-17), the amplification phase's
`.noise` read 62.7 µV at ss_wcs (now 59.1) and 64.3 at ss_typ (now 60.6): its operating point
had drifted; the sampling phase's figures did not move. The sampling phase's terms at tt_typ:
S1 32 µV, S2 49 µV, the OTA 67 µV; the amplification phase's: S3 22 µV, the OTA 56 µV.

The settling bench (`amp4_tb-settle`: one long amplification phase after a 1 V differential
step) gives the dynamic error left where a regular phase ends, 0.7e-4 to 2.5e-4 over the nine
pairs in the same run, against the stretch row's 0.01 % (met at three pairs; it gates
nothing); its settled step's static error with that dynamic error is held against the gain
bench's ge_1 (within 5e-5). The OTA's area is estimated by the sizing (device footprints
times 2.5 for wiring, wells and rings, plus the CMFB caps): 0.009 mm² against the stretch row's
0.04 mm²; the layout's own (its bounding box) is a row of fcota's verdict (view layout).

The sized design, its figures and the verdict of the last recorded run are in
`blocks/amp4/reports/` (and the OTA's in `blocks/fcota/reports/`), each naming the run that made
it (the clean-clone CI run of f7db0c7: the noise bench at three pairs, its rows at the other six
NOT RUN; the nine pairs' noise figures are in the table above; the OTA's layout report, area,
DRC, LVS, ring check and extraction, in `blocks/fcota/reports/layout.md`). The long form of the
amplifier's benches (`make bench-long`, four times the time
steps a clock period, the noise bench's transients four times as long, the Monte Carlo's 60
seeds) runs behind a make target; CI runs the short form, with the noise bench at three pairs
(`--ci`, above).

### The amplifier around the extracted OTA (view ota)

amp4's spec file declares a view of its own beside pre: `ota`, the schematic amplifier around
the extracted OTA (`view ota {sub fcota ...}`). `noble-settle bench amp4 --view ota` netlists
every amplifier bench as view pre does and replaces the subcircuit `fcota`, and nothing else, by
an `.include` of the OTA's extraction (`build/fcota/extract/fcota.spice`, written by
`noble-settle extract fcota` once the OTA is laid out; its pins must be in the order of
`fcota.spec`, it must hold one `.subckt fcota`: each is an error otherwise). The extraction draws
each device as units (one a finger, the parts of a common-centroid group, dummies): the view
groups the units that sit on the same model, L and four nets into one device of the summed W
(and finger count, AS, AD, PS, PD), named after the schematic device on those nets, so that the
benches that address the OTA's devices by name (the noise bench) find them; the parasitic caps
and the MIMs stay as extracted. So every net of an OTA device must carry its schematic name in
the layout: `fcota.spec`'s `extract` entry keeps all thirteen internal nets, and the extraction
checks each. The verdict (`noble-settle check amp4`) judges view ota by the same rows as pre;
until the OTA's extraction exists its rows print NOT BUILT with the reason (not counted as met
or missed) and the unmet list holds the view's rows (`amp4.*.ota`) as not built. The
specification's post-extraction rows (view post) wait for the whole amplifier's layout.

The OTA's extraction is checked as the spine's is (devices and nets against the schematic, the
MIMs), and its `.op` against the schematic's under the OTA's own bias, read from `fcota.spec`:
the closed loop of the OTA's gain bench (each output on the opposite input, the clocks in PHI2,
6.7 uA into IBIAS), the CMFB node, which no DC path reaches through its caps, held by a source
on the hierarchical node at the SC CMFB's steady state V(CMFB) = V(IBIAS) + output CM - VCM
(nothing is added to the block). The spine's bias moved from the code into `spine.spec` the same
way.

CI's short form of view ota (`--ci`, the view's own `ci`): the gain, tau, loop-gain, supply and
settling benches at tt_typ, ss_wcs and ff_bcs; the noise bench and the Monte Carlo are left out
(their rows of view ota print NOT RUN, the unmet list names them), since they cost too much for
the hour: measured on 2026-12-18 on an 8-core machine of this workplace (one core, one run at a
time, tt_typ, the OTA a stand-in made from its schematic with one device a finger, dummies and a
coupling cap between every pair of its nets), the five benches took 44.8 s a pair (view pre
36.8 s), the noise bench 123.8 s (pre 105.2 s), one Monte Carlo run 11.6 s (pre 9.7 s; the
three sets are 63 runs). Scaled to the CI machine's pre figures (55 s and 185 s a pair) that is
some 200 s of one core for the five benches at three pairs, against some 650 s more for the
noise bench there and 1100 s for the Monte Carlo. `make bench BLOCK=amp4 VIEW=ota` runs every
bench at every pair and the three sets. The flow tests run the OTA from layout to this verdict:
`tests/flow_50_fcota_layout.test` (layout, DRC, LVS, the ring-and-dummy check, the via cuts,
the layout's rows of fcota's verdict, and the layout faults), `tests/flow_55_fcota_ota.test`
(extraction, view ota in CI's short form, the verdict and the unmet list, and the cases that
must fail: a missing or damaged extraction, the tail mis-sized and CC1's top plate left open
in the layout, carried through to the amplifier's rows).

Sizing benchmark: `noble-settle size requests/amp4.req` (one process, one core; it prints its
wall time as its last figure line) took 95.4 s in `bash .ci/run` on a clean clone of 633ce7f
(2026-12-18, 2 cores with `taskset -c 0,1`, while the other tests of the run waited; the same
sizing took 66.7 s in the run of 2377c08 on the same machine two hours earlier, and 42.5 s in
the run of 2127d28 on 2026-12-17: the machine's speed moved that much between runs); its scan
sizes 416 points in the first stage and 32 in the second. The whole `bash .ci/run` of 633ce7f
took 50 min 52 s (`make test` 3013 s); that of f7db0c7, with the OTA's layout flow
(`flow_50`: 3 min 49 s; `flow_55`, with the amplifier's view ota in CI's short form: some 4 min)
and the low-current design's OTA laid out, 42 min 16 s (`make test` 2511 s; its sizing of
amp4 took 55.9 s: the machine was faster that hour).

## Gates

- `noble-settle check BLOCK` judges every row at every corner and view; a figure that is
  missing, unparsed or not a number is a failed row. A declared view whose sub-block's
  extraction does not exist (amp4's view ota before the OTA's layout) prints its rows NOT BUILT
  with the reason, counted apart, as a row NOT RUN is; once the extraction exists, the view's
  figures missing are failed rows. A bench run that ends without its figures
  (an ngspice stop, a figure missing) does not hide the others': `noble-settle bench` writes the
  figures of the runs that ended, lists the failed runs in `failed.txt` beside them and exits
  non-zero; the check fails each failed run as a row of its own (`run:ANALYSIS`) and judges
  every other row as it stands. The check also reads the switches' phases off the netlist
  (`switch_phases`, above). It also holds each figure against an
  independent simulation (tau from the step against 1/(2π f_u) of the loop gain; the phase
  margin of Tian's probe against that of Middlebrook's double injection at the same break, the
  gate of M2, both loading the break as the loop does; the operating-point supply current
  against the transient average). The unit tests hold the spine's loop gain at 1 kHz (`t_1k`)
  against the static loop gain of the settled transient (`t0_tran`), and the OTA's open-loop
  gain A (`a_ol`, DC) against the tool's A0 at tt.
- The unmet list (`noble-settle unmet`, from `spec/requirements.tcl`) holds every requirement
  of the specification, the spine issue and the amplifier's issue that is not built or not met,
  with its reason or worst figure; it prints the specification's own words; stretch rows are
  printed with their figure and gate nothing. `spec/met.txt` is the ledger of rows
  once met: `noble-settle unmet --gate` fails when one of them is missed.
- The planted fault of the specification on the amplifier (`tests/flow_40_amp4.test`): a
  deliberate-bug patch (`tests/cases/amp4/drop-cin.patch`) drops Cin from a copy of the tool's
  tau and feedback factor; the copy predicts the reference design's figures (`noble-settle
  predict`, from the design the sizing saved), and the spec check against the same design's
  measured figures must fail the feedback factor's agreement at every corner pair. The must-fail
  cases of every amp4 row (`tests/spec_amp4.test`): just past its limit at one corner pair
  alone, each side and each term, a figure removed, a garbled file. The same patch run
  again against the noise agreement passes it at every pair the noise bench ran (printed by the test; three in CI's short form): the noise
  model takes Cin from the figure the patch leaves, and Cin dropped from the noise model too
  moved the predicted noise by -10 % at tt_typ (the model run on the design of 2127d28 with Cp = Cx),
  inside the 20 % agreement; the feedback factor's 2 % agreement is the one that sees Cin.
- Damaged copies of the amplifier and designs from other requests (`tests/flow_45_amp4_cases.test`,
  each in a copy of the project with a build folder of its own; a fixed list): S2 of one side
  moved to PHI1 (the switches' check fails S2P alone), PHI1 and PHI2 swapped on one CMFB switch
  (SA1 alone, in the OTA's check and at the amplifier's OTA instance), one input device at half
  width (the nominal offset row fails at tt_typ, ss_wcs and ff_bcs), C1 at 3 units on one side
  (the noise bench completes at ff_bcs; the gain error row fails), the same with the noise deck
  stopped (the gain row is still judged; the failed run fails the check), and the design the tool
  chooses from `tests/cases/amp4/low-current.req` (its noise bench completes at ss_wcs and ff_bcs
  and meets the noise rows there).
- Planted faults on copies of the signed-off layout (`tests/flow_30_faults.test`): a spacing
  cut (DRC), a VOUT–X short and an open X via (LVS and the spec check), the tail device at half
  width (LVS, and tau_agree fails in the spec check), C_H's MIM cut to an L shape of 59 % of
  its area (the extraction check fails it: Magic still writes the whole square, `cap_cmim
  w=l=25.77u`, so the check holds each extracted MIM's w*l and 2(w+l) against the area and
  perimeter of the MIM polygon measured on the layout with KLayout, within 1e-4, and fails a
  MIM that is not a rectangle, a count that differs and a layout without the MIM layer;
  `lib/noble/extract.tcl` says how caps and polygons are paired). LVS alone also fails
  netlist copies with one W or L just past the deck's tolerance (both sides) and with two
  ports swapped in the subcircuit line (the project's pin-order check; the kit's deck
  matches pins by name). The substrate ring's right side removed with its contacts (DRC and
  LVS pass such a copy): the ring-and-dummy check fails it (the spine's spec declares its
  rings).
- Planted faults on copies of the OTA's layout (`tests/flow_50_fcota_layout.test`): a spacing
  cut (DRC fails M3.b alone), an OUTP–OUTN short and CC1's TopVia1 cuts removed (LVS), the
  tail M0 with half its fingers (LVS fails on M0's parameters; `tests/flow_55_fcota_ota.test`
  carries it through the extraction to the amplifier's rows: the loop gain misses the
  prediction; CC1's top plate left floating stops the gain bench, whose failed run fails the
  check), one device's W and L just past the LVS tolerance and two ports swapped (LVS
  alone), and the ring-and-dummy check's own: the pair's ring cut open (LVS stays clean), one
  of the pair's dummies removed, and the pair drawn A B / A B by a deliberate-bug patch to a
  copy of the layout script (`tests/cases/layout/fcota-pattern.patch`; DRC and LVS stay
  clean): the check alone fails each.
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
| `lib/noble/*.tcl` | the Tcl package `noble`, one concern a file, each with `tests/<concern>.test`; `lib/noble/rings.py`, the ring-and-dummy check's KLayout Python (`rings.tcl` runs it) |
| `requests/` | sizing requests (`amp4.req` is the default request; `spine.req` the spine's) |
| `benches/vcvs/` | the ideal-VCVS deck of the formula check |
| `blocks/<block>/` | one block: schematic and symbol, benches `<block>_tb-<analysis>.sch`, layout scripts, CACE datasheet, spec file, short reports |
| `spec/` | the requirements table behind the unmet list, and the ledger of rows once met |
| `reports/` | short reports of the tool itself (the tables' agreement), each naming the run that made it |
| `tests/` | `all.tcl` (exits non-zero on any failure, skip or error), `cases/` (inputs the project writes itself; `cases/faults` the deliberate-fault scripts), `fixtures/` (files from elsewhere), `damage.tcl` (the helpers that make the damaged copies: the product library holds no fault-making code) |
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
