# alder-flops

Graded layout labs of SKY130 standard cells, drawn in Python over `klayout.db`
from one rule table, signed off with the kit's own decks, characterised with our
own ngspice runs, and routed in a real OpenROAD block beside the kit's
`sky130_fd_sc_hd` cells.

## Set up on a fresh machine

Tools on PATH: magic, netgen, klayout, ngspice, iverilog, openroad, sta, yosys;
ngspice's shared library (libngspice, the same build as the program) where the loader finds it;
`PDK_ROOT` pointing at the folder that holds `sky130A`; ORFS in `FLOW_HOME`.

```
make library     # build the library: every cell, its views and reports, and the routed block
make test        # run the tests on every usable core (what CI runs: .ci/run; see Tests and CI)
```

Both install the Python packages the project imports (`requirements.txt`) first.
Without a kit every command stops with a message starting `nokit`.

## Layout of the repository

| where | what |
|---|---|
| `tech/sky130_rules.py` | the ONE rule table: kit rule names, widths, spacings, enclosures, GDS layers |
| `alder/` | the flow: template, DRC, LVS, extraction, simulation, LEF, Liberty, grader, block |
| `cells/<cell>/` | hand schematic `<cell>.spice`, reference layout script `<cell>.py`, Verilog model `<cell>.v` |
| `tests/cases/<cell>.stim` | the cell's stimulus. Combinational: all vectors, and for each input's rise and fall every output edge that input alone can cause. Flop: starts with a reset, the clock changes alone, and every state of the model reachable by single-input steps and every allowed step from it is visited (`alder/sim.py` coverage) |
| `views/<cell>/` | committed views: LEF, Liberty (tt, ss), Verilog with specify, datasheet |
| `labs/L<n>/` | the student stub and the lab's note |
| `block/` | the OpenROAD-flow-scripts block using every row cell; `block/spec.json`: its constraints' specification, compared with OpenSTA's view of `6_final.sdc` |
| `build/` | everything built (GDS, .mag, extraction, runs); never committed |
| `GAPS.md` | the one list of figures not yet met (CI prints it) |
| `PARTS.md` | the specification's parts (cells, labs, faults, block, corners, next release) and what makes each built; `python3 -m alder gaps` (tests/test_gaps.py) holds GAPS.md's "Not built yet" table to it |

## Per-cell steps

```
make CELL=al_maj3_1 gds mag drc lvs pex sim xor lef lib verilog datasheet xcheck
make CELL=al_maj3_1 views        # after a layout/netlist change: refresh views/ from a fresh build
make CELL=al_dfrbp2h_1 strike    # a flop: single-event strike suite (Qcrit of every net)
make grade LAB=L1 SRC=labs/L1/al_maj3_1.py
make grade LAB=L3 SRC=labs/L3/al_dfrbp2h_1.py
make grade LAB=L5 SRC=labs/L5/al_dfbbp2h_1.py
make block
```

- `drc`: Magic `drc(full)` (flattened) and the kit's KLayout deck `sky130A_mr.drc`
  with feol, beol and offgrid on, on the cell between kit tap cells (a stack of
  two each side for a double-height cell, the upper mirrored) and in a two-row
  abutment array (row 1 mirrored: sharing VPWR, or VGND for double height) where
  the cell abuts itself and kit cells that draw npc up to their edges
  (clkdlybuf4s50_1, mux2_2, dfrtp_1) on both sides, in both X orientations and
  in both halves.  Kit cells are only referenced; the placement files with the
  kit GDS resolved are check-only files in `build/`.  Also our npc edge rule:
  every npc shape touches the cell edge or stays at least npc.2 (0.27) inside.
- `lvs`: Magic extraction against the hand schematic with netgen, judged on the
  whole report (final line, property errors, JSON counts), plus our own check that
  no signal label sits on two unconnected pieces; the schematic's `.subckt` port
  order must be the project's (the model's inputs, VGND VNB VPB VPWR, the model's
  outputs: netgen matches top-level pins by name, instances connect by position),
  and every device model must have its W and L tolerance in the kit's netgen setup
  file (read there: 1% today; tests/test_lvs_faults.py: W or L 1.2 x the
  tolerance off fails, 0.8 x passes, on every cell).
- `pex`: the R+C netlist takes its resistors from Magic's `extresist` and its
  capacitors from a plain C-only extraction (extresist counts coupling twice,
  Magic issue 550); each net's total must equal the plain one within 2%.
- `sim`: Magic R+C extraction; ngspice at tt (1.80 V, 25 C) and ss (1.60 V, 100 C)
  runs every stimulus vector; the outputs must equal the Verilog model's (iverilog),
  an output between 20% and 80% of VDD counting as wrong.  Each run also reports
  the corner it used, read back from ngspice: the temperature (a probe
  resistor's operating temperature, which ngspice sets from the analysis's
  circuit temperature) and the least and greatest VPWR over the whole
  transient.  Both must equal the corner table's (`alder/sim.py` CORNERS) and
  the kit Liberty's `nom_temperature` / `nom_voltage` within 0.01 C and 1 mV,
  else the corner fails naming the deck (a run without those lines fails too;
  ff, with no kit Liberty among the kit files `alder/kit.py` names, cannot be
  confirmed and fails).
- `xor`: diff and poly against every kit cell of the same size, four orientations
  (met1 reported); a double-height cell also half by half (the upper half
  mirrored back) against every kit cell of its width.
- `lef`: Magic `lef write -toplayer`; the committed LEF must equal a fresh one,
  each pin must lie on its own net's shapes, and the frame must fit the cell's
  height: SITE unithd (2.72) or, double height, SITE alder2h (0.46 x 5.44,
  declared in the LEF before the MACRO), VGND/VPWR met1 rails on the row edges.
- `lib`: NLDM tables on the kit's slew x load grid from our ngspice runs (delays,
  transitions and pin capacitances of the worst state, energies the mean; leakage
  per state read twice in a 1 s transient, taken only when both readings agree);
  every number of the committed Liberty must lie within 1% of a fresh run (the runs
  are deterministic; a flop's constraints by a bracket, below), every text attribute equal, and the same kind of netlist
  (product or development); OpenSTA reads it with no warning; an off-grid point is
  predicted within 5% or 2 ps; every cell_rise / cell_fall / rise_transition /
  fall_transition row rises with load, or is listed with the reason it does not in
  `cells/<cell>/<cell>.monotone` (`alder/char/monotone.py`; none today: the
  two-stage rise of al_dfbbp2h_1's SET_B->Q at the slowest slew,
  `cells/al_dfbbp2h_1/monotone-study.md`, is now under its RESET_B-held state).  A flop (its model holds one, `alder/seq.py`) is
  characterised from that description alone, in the kit's dfrbp_1 conventions:
  `ff`, clock arcs, clear/preset arcs, setup/hold, recovery/removal and min pulse
  widths searched inside the deck on the grid of a 17-step bisection (at most 0.087 ps a step;
  until issue 25 12 steps, up to 2.8 ps, which left 23 committed values outside the bracket; clock->output
  pushed out by 10%; setup and hold from a value clocked in; `alder/char/search.py`:
  each search ends with a failing grid point beside a passing one, both simulated,
  starting from its neighbours' values and stepping in by secant on the push-out
  margin: on the 12-step grid 6 to 8 transients a search on average instead of 13: 1172 for
  al_dfrbp2h_1's 156 searches, 2039 for al_dfbbp2h_1's 324, tt and ss, from the
  `run.profile` that `make CELL=<flop> lib` writes, in issue 14's runs), clear/preset arcs with two controls
  also after a pulse of the other one (the floating nodes keep the history), and for the
  one that wins while both are active its forcing edge and its release with the
  other held (the release moves the outputs back: the arc's other tables, as the
  kit's dfbbp_1 writes them; the release also from the DC state with both held long;
  the whole sequence of states runs once per corner and each arc is simulated
  on the grid from its saved state, `.ic` of every node: `alder/char/arcstate.py`),
  pin power and capacitance, leakage per state; with both a clear and a preset
  (al_dfbbp2h_1, the kit's dfbbp_1 conventions) also `clear_preset_var1/2` and
  the non-seq setup/hold between the two controls (which release wins when both
  are released close together, in all four CLK/D states, the worst written; the
  output must not glitch by 10% of VDD, the convention `alder/char/race.py`
  explains, not the header's 10% push-out: each non_seq timing group says so in a
  comment, `race.CRITERION`, and so does the datasheet); its check adds consistency with
  the model (every edge the model's walk shows has its delay, transition and
  energy tables) and OpenSTA setup, hold, recovery and removal paths through two of
  our flops, and (`make lib`, `make views`) each constraint table must hold the values of the searches of the
  kind its label names (`alder/char/seqlabels.py`: a recovery table the recovery
  searches', never the removal's; in CI the bracket probes each table with its
  label's decks, so a swapped label misses there).  The committed constraints
  are checked without searching again (`alder/char/bracket.py`,
  `core.characterise_many(cell, corners, committed={corner: path})`): each table
  point f, with t = max(1% of |f|, 0.5 ps), must pass at f + t in every state that
  feeds it and fail at f - t in at least one (a pulse on its full-swing floor: the
  floor passes in every state); two probes that agree are a miss naming the point,
  its state and both runs; every other figure is simulated again as before.  The code is `alder/char/` (one module per measured quantity;
  `alder/liberty.py` is its facade).  Until a cell has a layout,
  `ALDER_CHAR_NETLIST=cells/<cell>/<cell>.spice make CELL=<cell> lib` (or `views`)
  characterises another netlist; the Liberty header then says "development
  netlist", and a product run refuses it.  `ALDER_JOBS` sets the ngspice
  processes (default: one per core this process may use, up to 8; on a Dask
  cluster, below, the cluster's worker threads instead).  Every deck
  loads a subset of the kit's model library holding only the devices its
  netlists use, built at run time from the kit's own files (`alder/models.py`;
  tests/test_models.py compares it with the full library on a fixed deck).  A run
  shows its progress (decks done, CPU so far, an estimate of what remains: a bar
  on a terminal, plain lines in a log) and reports its cost, the CPU of its
  ngspice processes, per measured quantity (`run.profile` in
  `build/<cell>/lib/<cell>__<corner>.json`).
- `xcheck`: the independent cross-check (`alder/xcheck/`, liberty-parser, own decks,
  waveforms measured in Python; no code shared with `alder/liberty.py`, `alder/char/`). Every entry
  type of every committed Liberty file (delay, transition, internal power, input-pin
  power, pin capacitance, leakage per state, cell leakage, max_capacitance, the
  function) at tt and ss, at two grid points and one off-grid point per table, and
  every figure the specify block and the datasheet quote.  A figure that a search
  made (constraints, max_capacitance) is bracketed at its own tolerance t, never
  searched again: the run at f + t (a constraint; max_capacitance at L x 0.98)
  must pass in every state that feeds the point, the run at f - t (L x 1.02) must
  fail in at least one; the push-out criterion keeps 10% +- 0.005 in the figure's
  favour; a pulse on its floor: the floor probe passes; two runs that agree are a
  miss naming both; off the grid the table's own value is bracketed at the off-grid
  tolerance with no interpolation allowance (a row that misses is listed in
  GAPS.md); a quoted constraint or max_capacitance figure must equal the Liberty's
  within its rounding. For a flop, read from the
  Liberty's own `ff` group, not the model: clock and clear/preset arcs in every
  CLK/D state, each reached two ways (a clear/preset pulse, the value clocked in), setup, hold, recovery, removal and min pulse widths by its own
  probes on the clock->output push-out criterion, clock-pin power, pin
  capacitance in the quiet states, leakage per `when`.  With a clear and a
  preset (al_dfbbp2h_1): both controls' arcs, checks and pulses, the state
  `clear_preset_var` gives while both are active, every edge the `ff` group
  shows (the winner's release with the other held, from the DC state and just
  asserted; a missing table fails), and the non-seq setup/hold
  of their releases in all four CLK/D states (which one wins: the final state, reached cleanly in the
  10%-of-VDD band, by its own probes; `alder/xcheck/nonseq.py`).  What is simulated never follows
  a label: an arc is driven as the `function` (a gate) or the `ff` group (a flop's clear/preset)
  makes it move, its timing_sense and timing_type judged by a `function` row; the releases under
  a held pin run once the leakage run shows the state `clear_preset_var` gives; a flop arc's
  off-grid point has the interpolation allowance (the grid points around it simulated) only where
  its table passes at its grid points (and, a clear/preset arc, the leakage run confirms
  `clear_preset_var`); a gate's decks take their points from the grid most of its
  tables share, a table on another grid failing as such. Tolerances per type are in
  `alder/xcheck/__init__.py` (TOL) and the flop modules; the report is
  `build/<cell>/xcheck/report.txt`. `ALDER_XCHECK_POOL` sets its ngspice processes.
- `strike` (a flop): the single-event strike suite (`alder/strike/`). Every
  storage net and every clock net (the local clock inverters' outputs, found
  from the netlist) of the extracted R+C netlist is struck in turn with a
  double-exponential current (ngspice EXP, TD2 = TD1, tau 5/100 ps; 2/20 and
  10/200 for the worst nets) behind a series ammeter, with clamp diodes to both
  rails and a largest time step of tau1/2; one ngspice session per clock phase
  (held after the edge, or back) and stored value: reset, capture, D changes,
  strike 0.4 ns later.  Q is read once the cell has settled: 1 ns after the
  strike's current has fallen below 1 uA (1 ns after the strike at least) and
  again 0.3 ns earlier, both within 10% of VDD of one rail, else the probe runs
  5 ns longer and, still unsettled, the suite fails (until issue 16 Q was read
  0.95 ns after the strike whatever the charge, and a large charge that holds
  its net at the clamp for most of a nanosecond read as a hold where the cell
  flipped later).  Every net is struck at every charge of a grid from 0.5 fC to
  10 pC (neighbours at most sqrt(2) apart, 30 charges), then Qcrit by a 6-step
  geometric bisection in the deck between the highest charge that held below the
  lowest that flipped and that one; a net that holds again above its lowest flip
  is reported (`*`). Each probe is accepted only if the ammeter's charge is
  within 1% of the request, with the polarity the net's own value asks for (a
  floating stack node between 25% and 75% of VDD both ways), and the strike
  moved the net toward the other rail (1 mV at least against the unstruck run,
  31 ps after the strike), and the run reports the corner's temperature and
  supply (as `sim`). Extracted nets are named as in the hand schematic by
  matching devices. `alder.strike.suite.hold_scan` strikes every net at every
  charge of the same grid (for hardened cells: a flip window narrower than a
  factor sqrt(2) could lie between two charges; a scan of both flops at 1.1x
  steps, every net, phase and value, found no net whose flips are not one
  unbroken range up to 10 pC, see the issue 16 note). A scan's deck runs once to a pause 4 time
  steps (tau1/2) before the strike, and each probe goes on in a fork of it
  (`alder/strike/forkhost.py`, ngspice's shared library): the time before the strike is
  simulated once per session, not once per probe. The kit's dfrtp_1 and dfxtp_1
  (schematic netlists read from the kit at run time) and the kit dfrtp_1's GDS
  through our own extraction are struck by the same harness; our worst storage
  net must reach 0.9 x the last one's. `make views` writes
  `views/<cell>/<cell>.strike.md` and, for al_dfrbp2h_1, the test charge
  `tests/cases/strike_charge.txt` (10 x its worst Qcrit); `make CELL=<cell> strike`
  compares the committed report with a fresh run.  CI (`alder/strike/committed.py`,
  `tests/test_strike.py`, both flops' reports and the kit tables) strikes each
  committed figure instead of searching again: each Qcrit q at 0.99 q (holds) and
  1.01 q (flips), each `-` at the grid's charges from the test charge to 10 pC
  (`suite.hold_scan`, which fails on a missing result, net or charge), a `*` net over
  the whole grid, in decks carrying every net's source and clamps as the suite's
  do; the test charge file must name the least Qcrit of the storage nets and be
  10 x it.  The datasheet quotes the worst storage and clock nets beside the kit's.
- `verilog`: the specify delays must equal the tt Liberty's at the stated point
  (a flop: path delays, `$setuphold`, `$recrem`, `$width`), and iverilog
  `-gspecify` must apply the path delays.

## Kit calibration

`make calibrate` (`python3 -m alder calibrate`) runs our characteriser
(`alder.char.core.characterise_many`, the code that writes our Liberty) on the
kit's own `sky130_fd_sc_hd__dfrbp_1` and `dfbbp_1` at tt (`alder/calib.py`):
each is a characterisable cell (`KitCell`: pins and flop from the kit
Liberty's `ff` group, the kit's own grids, its area from the kit LEF), its
layout (the kit's `.mag`) extracted at run time by our R+C recipe into
`build/calib/<cell>/`.  `alder/calibcmp.py` compares our Liberty with the kit's
entry by entry (ratios for delays, transitions, energies, capacitances,
leakage; differences for constraints and near-zero energies; whatever is not
compared listed by name) and writes `build/calib/kit_calibration.md`, copied to
`views/calibration/` (hand-written findings beside it: `findings.md`), with our
Liberty of each kit flop (`views/calibration/<kit cell>__ours__tt_025C_1v80.lib`).
`tests/test_calibration.py` searches nothing: it checks that committed Liberty by
the bracket mode of the freshness gate (`calib.bracket`: every figure but the
constraints simulated again, each constraint bracketed at f +- t) and recomputes
the report's ranges and lists from it against the kit Liberty
(`calib.check_committed`), which must equal the committed report's.  `python3 -m alder calibrate --leakage
ss_100C_1v60` runs our leakage deck on each kit twin's schematic and
extracted netlists and writes `views/calibration/kit_leakage__ss_100C_1v60.md`
beside the kit Liberty's figures (in that report the kit's ss leakage, 21.5 nW
for dfrbp_1, is not what its own netlists give: 0.014 and 0.033 nW); the datasheets quote it
under their ss tables.

## Library runs on a cluster (Dask)

Every ngspice deck of a characterisation (`lib`'s fresh run and off-grid
point, the Liberty step of `views`; not the cross-check's or the strike
suite's own pools) runs through one pool (`alder/char/pool.py`).  By
default that is local processes; with `ALDER_DASK_SCHEDULER` set to a Dask scheduler's address the
decks run on that cluster instead:

```
dask scheduler                                   # on one machine: listens on tcp://<host>:8786
dask worker tcp://<host>:8786 --nthreads 1       # on each machine, once per ngspice process wanted
ALDER_DASK_SCHEDULER=tcp://<host>:8786 make CELL=al_dfrbp2h_1 lib
```

- `--nthreads 1`: a worker thread runs one ngspice process; add workers
  (`--nworkers N`), not threads.  `ALDER_JOBS` does not apply there.
- Each worker needs ngspice 45 on PATH and Python with the same `dask` and
  `distributed` as this machine (`requirements.txt`); not the kit, the build
  folder or this repository.  A task carries the deck, the bytes of the files
  it names (the model subset from `build/models`, sent once per run, and the
  R+C netlist) and the task's own code (`alder/char/ngtask.py`, the same
  function the local pool runs).  It runs in a scratch folder in the worker's
  temporary folder with the project's `.spiceinit` and returns stdout, the
  process's CPU seconds and the files the deck wrote (a flop's `prep_*.raw`).
  The client writes the `.sp`, `.log` and those files into
  `build/<cell>/lib/run/` as a local run does; the Liberty and figures are
  the same bytes.
- No silent fallback to local: a scheduler not reached within 20 s, no worker
  within 60 s, a worker that dies running a deck, a deck the cluster drops,
  or no worker for 120 s while decks wait stops the run with an error naming
  the scheduler and the deck.
- Test (a local cluster on 127.0.0.1; al_maj3_1 both corners, local and Dask,
  the same bytes; the failures): `PYTHONPATH=. python3 -m pytest -q -p no:cacheprovider tests/test_pool.py`.

## Tests and CI

`make test` runs `pytest -n <usable cores> --dist loadscope` (pytest-xdist;
`TEST_JOBS=n` other worker counts).  The usable cores are the ones this
process may run on (`alder.cores.usable()`: `os.sched_getaffinity`, so
`taskset` and cgroup cpusets count, not `os.cpu_count()`); every ngspice
pool sizes from them (up to 8; `ALDER_JOBS`, `ALDER_XCHECK_POOL` still
override).  loadscope keeps each test module on one worker, so its module
fixtures are computed once as before; modules start costliest first
(`tests/conftest.py` ORDER).  The session's controller (`tests/ciplugin.py`):

- makes `$ALDER_SLOTS`, one lock file per usable core; every heavy
  subprocess (ngspice, Magic, netgen, KLayout, OpenROAD, sta, yosys,
  iverilog/vvp, a layout script; the block flow holds NUM_CORES slots) holds
  one while it runs (`alder.cores.slot`), so workers x internal pools never
  run more of them than there are cores.  Set `ALDER_SLOTS` yourself (a
  folder made by `alder.cores.make_slots`) to run on fewer.  Each such run
  also stops at its tool's time-out (`alder.cores.CEILING_S`: 30 minutes to
  4 hours, far above any normal run here), killed with what it started, and
  its check fails naming the tool and its input instead of hanging CI
  (`tests/test_timeouts.py`: a stand-in per kind of launch);
- sets a run id: `conftest.once(key, fn)` computes what several modules
  share (`conftest.built(cell)`: a cell's GDS and R+C netlist in
  build/<cell>; the maj3 characterisation; the flops' clean cross-check)
  once per run across workers, under a file lock in `build/ci/once/<run>`;
- records per test phase its CPU (RUSAGE_SELF + RUSAGE_CHILDREN) in
  `build/ci/cost/<worker>.jsonl`, and the build/ files each scope writes;
  two scopes (or once() computations) that write the same file, or into a
  folder the other runs a tool in, FAIL the run (they could run at once);
  `build/models` is left out (alder.models writes each subset whole, named
  by its content, and renames it into place).

Every committed Liberty file is rebuilt from the layout in every run: each
cell under `cells/` is built (GDS, R+C netlist) and characterised once per
run and corner (`conftest.fresh_figs`, key `fresh-<cell>-<corner>`, shared by every test that needs
fresh figures; a flop's constraints bracketed around the committed values, not searched),
and `tests/test_fresh_views.py` holds each committed
`views/<cell>/<cell>__<corner>.lib` against it at 1% (a figure 1.2% off
either way fails, 0.8% passes; a constraint 1.2 t off either way fails, 0.8 t passes;
one corner, one port or one state off alone fails; a
file cut short or missing fails).  CI confirms a committed search result by
the two runs that decide it, never by the search: the full searches run only
in `make views`, `make lib` and `make calibrate`.  A module of `tests/ciplugin.py`
SPLIT runs as one scope per cell (and corner) its tests name, so one cell's
checks run beside another's.

`.ci/run`: checks the EDA tools it cannot install (`.ci/tools`: a missing
one stops it, named), installs what it uses (apt: make, util-linux;
`pip install -r requirements.txt`), runs `make test`, prints the cost table
(`python3 -m alder.costs build/ci/cost`: CPU per cell and kind, the run's
wall time and utilisation, a projection to the 17-cell library on 2 and 8
cores, its rule in the footer) and GAPS.md; its exit code is the tests'.

## The block

`make block` runs OpenROAD-flow-scripts from scratch in `build/block`
(`block/config.mk`) on `al_tmr_reg`: 24 hand-instanced `al_dfrbp2h_1` on
double-height `alder2h` rows (`ADDITIONAL_SITES`; the site is declared in the
flops' LEFs) and 8 `al_maj3_1` voters, plus a shadow of the voted value in 8
hand-instanced `al_dfbbp2h_1` (preset from port `pre_n`, clear from `clr_n`),
then signs it off (`alder/block.py`):
the rail check (`block/rails.tcl`) on the floorplan and final databases, route
and antenna, GDS merge, KLayout and Magic DRC of the merged GDS, Magic +
netgen LVS against our hand schematics (no black boxes), constraints against
`block/spec.json`, and OpenSTA with reg-to-reg, recovery and removal paths
through every flop (recovery and removal at each control: `RESET_B`, and
`SET_B` of `al_dfbbp2h_1`).  pdngen as installed puts VDD on the VGND rails between
`alder2h` rows; `block/scripts/pre_pdn.tcl` and `post_pdn.tcl` hide those
rows from it, and the rail check fails on the unfixed PDN (tested).  The
block uses the committed views (`views/<cell>/`, `build/<cell>/<cell>.gds`);
for development only, `ALDER_BLOCK_STANDIN=1 python3 -m alder.block` (or a
list of cells, kinds or cell:kind, e.g. `=al_dfbbp2h_1` or `=lib`; pytest of
`tests/test_block.py` reads the same variable) swaps in our flops' generated
stand-ins (`alder/standin.py`), and the run then fails its views check.

## Adding a cell

A new cell needs `cells/<cell>/<cell>.spice`, `<cell>.py`, `<cell>.v` and
`tests/cases/<cell>.stim`; then `make CELL=<cell> views` writes its views.
A flop needs nothing more: its storage element (clock, edge, data, asynchronous
clear and/or preset, which wins while both are active, which output is IQ and
which IQ_N) is read off its Verilog model by yosys (`alder/seq.py`: one control
is an `$adff`, two a `$dffsr` whose set/clear cones are evaluated for every
level of their pins), and the stimulus rules, the sequential Liberty
(`ff` group, arcs, constraints), the cross-check and the specify block follow
from it. A double-height cell is `Cell(name, sites, rows=2)` in its layout
script (5.44 um: VGND rails at both edges, VPWR shared in the middle; draw the
upper half in lower-half coordinates inside `with cell.upper():`);
a model whose outputs depend on the order two controls are released in (a set
released while the reset is still held hands over to the reset) states that
order in an extra `always` block outside `ifndef SYNTHESIS`, as
`cells/al_dfbbp2h_1/al_dfbbp2h_1.v` does, so iverilog sees it and yosys does not;
`alder/strips.py` holds the numbers and helpers of its two transistor strips
per half (supply and signal contacts, met1 wires), shared by the flops.
