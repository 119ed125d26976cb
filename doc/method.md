# Method

We characterise the kit's transistor netlists with our own transient solver, which plays the transistors back from tables that ngspice sweeps. ngspice 45 with `libs.tech/combined/sky130.lib.spice` at tt, 25 °C and 1.8 V is the reference for every number.

## Aged netlists

`nuvtro netlist` reads the cell from the kit's `sky130_fd_sc_hd.spice` and writes `build/netlist/CORNER/CELL.spice` with the kit's subcircuit name and port order. A shift places one DC source in series with the gate of every transistor of the shifted type:

| Device | Source | Internal gate |
|---|---|---|
| NFET | `Vvt_Xk G G_vtXk DC dVtn` | V(G) − dVtn |
| PFET | `Vvt_Xk G_vtXk G DC dVtp` | V(G) + dVtp |

A positive shift weakens either type. tt is written by the same code with no sources. Corner names follow the shift, for example tt_vtn_p80 or tt_vtp_m20.

## Device tables

Each transistor geometry (model, w, l) is swept once in one ngspice session (`spice/sweep.sp`). The axes are folded so that NFET and PFET share the code:

| Axis | Range | Step |
|---|---|---|
| p·Vgs | −2.4 to 2.4 V | 100 mV below −0.5 V, 20 mV above |
| p·Vds | 0 to 2.6 V | 20 mV |
| p·Vbs | −2.6 to 0.6 V | 100 mV |

Each point stores the DC drain, source and body currents read from the sweep's own sources, and the four terminal charges. ngspice's BSIM4 charges are intrinsic only, so the overlap charges and the junction charges are added. The hvt PFET has bias-dependent overlap (capmod 2 with cgsl and cgdl set), so every overlap and junction term is integrated from ngspice's own capacitance over its voltage, at the internal biases behind the kit's source and drain resistances. A negative p·Vds is handled by exchanging drain and source.

Every deck, sweeps and benches alike, uses `.temp 25` and `.options gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1`. ngspice's default chgtol is too loose for femtocoulomb nodes.

The tables are interpolated by tensor-product cubic Hermite, with derivatives, and cached as `build/devices/HASH.tbl`. The key hashes the sweep deck, every model file of the tt section, the spinit, the ngspice version and the table code. A truncated table or one with another key is an error.

## Solver

The solver reads the bench deck with our own SPICE parser. It uses modified nodal analysis, trapezoidal integration on charges (backward Euler after each breakpoint) and Newton with a 0.2 V update limit. The step follows the truncation error of the charges and lands on every PWL corner. Every limit is a count (100 Newton iterations a point, 20 halvings in a row, 500,000 steps, 300 Newton iterations a DC solve and 100 stepping stages a DC point).

Note that the truncation-error test allows a charge error of 1e-20 C a step besides its current-based tolerance. Without this floor, a kink in a charge at the drain and source exchange drives the step down to roundoff.

- **Planned LU.** Every system is factored by our own sparse LU (`src/lu.rs`). Its pivot order and fill are found once per run from the first matrix, by Markowitz's rule taking only pivots of at least 0.1 of their column's largest entry. The elimination is then a fixed list of multiply-adds on the factor's slots. A pivot that falls below 1e-3 of the largest entry under it, which is ngspice's pivrel, drops the plan and the matrix is planned afresh from its own values. nalgebra's dense LU stays as the reference that the tests compare it with. faer's sparse LU was dropped. On the n = 12 FO1 ring of clkinvkapwr_1 the solver took 15.1 s with faer against 7.4 s with the planned LU (at df11ed3), and on that of clkbufkapwr_8 18.4 s against 12.0 s (at 460fd1f), one run each on a shared machine. faer's crates were also 205 of the 325 s of compile CPU in the architecture's budget.
- **Bypass.** In a transient a transistor whose four terminals all lie within 10 µV of where it was last evaluated is not evaluated again. Its currents and charges are carried from that evaluation along their slopes. The charge this leaves out is half the charge's curvature times the square of the move, below 1e-22 C at 10 µV against the 1e-20 C floor. A limit of 190 µV (reltol of the rail plus vntol) broke that floor and stopped a dfxtp_1 run on its halving limit.
- **Step control.** A step whose truncation error is r times its tolerance is rejected when r > 1 and retaken at 0.9·r^(−1/order) of its length, clamped to between a tenth and nine tenths of it. An accepted step grows to 0.8·r^(−1/order), at most twice its length, and not at all after a rejection. Halving on every rejection left a step that grew straight back into the same rejection, so a quarter of all steps were rejected. The tolerance itself is unchanged.
- **DC point.** In DC each node's Newton update is limited to 0.2 V on its own, and the bypass is off. Scaling the whole update by its largest node step does not find the DC point of a ring with EN low. Where a plain Newton solve fails, gmin stepping follows from 1e-3 S. gmin falls by a factor that is squared, up to ten, after a stage that converges and square-rooted after one that fails, which is retaken from the last point that converged, until it is below 1e-13 S and then 0. Source stepping comes last, from a twentieth of the sources, with steps that grow by half and halve after a failure. Fixed tenfold gmin steps left two nodes of some aged rings moving by +0.2 V and −0.2 V in turn until the iteration limit.

## Characterisation

- The truth table comes from DC runs of the solver and must equal the kit's Verilog model. Each arc takes the one side-input state that sensitises it, and its timing_sense follows from the table.
- Input edges follow the header's `normalized_driver_waveform`. Delay runs between the 50 % crossings, and transition is the output's 20 to 80 % time divided by `slew_derate_from_library`, all read from the shipped tt header. Liberty defines the derate so that a table value times the derate is the time between the trip points. The kit's header sets it to 1. The driver waveform is indexed by the library's own transition value, so no derate applies to it.
- An arc's run ends at the first point by which the input has crossed its 50 % threshold and the output its last slew threshold (80 % rising, 20 % falling), both after the edge start. The step control looks only back and at the next PWL corner, so the points kept are the first points of the full run and the figures do not change. A point just after a corner can still be taken again, so the run waits for the point after it. Pin capacitance takes the charge of the whole run and runs to the stop time.
- The index grids start from the shipped cell_rise index of the same arc. Every interval midpoint along each axis and every centre is simulated. A midpoint that misses bilinear interpolation by more than 2 % or 0.8 ps joins its axis, for at most four added passes. A centre miss refines only an axis that its neighbours do not already refine.
- The grids are refined once per cell, over tt and the four ±80 mV corners together (`nuvtro axes`). A midpoint that misses at any of the five corners joins the axis of all of them, and the axes go to `build/axes/CELL.axes`. Every corner of the cell is then simulated on exactly those axes, so a derate divides entry by entry. The ±40 mV corners are simulated on the grid alone, and the five refined corners reuse the grid points that refinement left in `build/axes/CELL/CORNER.points` when these come from the same netlist. An arc that still misses after the last pass leaves its cell out at every corner, with its error in `CELL.miss`.
- Pin capacitance is measured on each edge of the pin, as described below. `capacitance` is the mean of rise_capacitance and fall_capacitance.
- Non-numeric attributes (pg_pin groups, always_on, cell_footprint, power_down_function, function, is_isolation_cell, isolation_cell_enable_pin and isolation_cell_data_pin) are read from the shipped Liberty. The pull-up of each output is traced through the PFET channels of the netlist, series stacks included, to one supply port, which must be its related_power_pin. No table, capacitance or power value is taken from a shipped file.

make merges the header and the cell fragments of each corner into one library, `build/lib/nuvtro_tt_025C_1v80.lib` at tt and `build/lib/nuvtro_tt_025C_1v80_vtn_m80.lib` and so on at the eight shift corners. Each library is the shipped tt header under its own library name, without its wire_load groups and default wire-load attributes, so that timing sees pin loads only, and without its table templates other than the driver waveform's, since each table names a template of its own. Each (cell, corner) is a make target of its own.

| Corner | Shift | Library |
|---|---|---|
| tt | none | nuvtro_tt_025C_1v80 |
| tt_vtn_m80, tt_vtn_m40, tt_vtn_p40, tt_vtn_p80 | NFET −80, −40, +40, +80 mV | nuvtro_tt_025C_1v80_vtn_m80 and so on |
| tt_vtp_m80, tt_vtp_m40, tt_vtp_p40, tt_vtp_p80 | PFET \|Vt\| −80, −40, +40, +80 mV | nuvtro_tt_025C_1v80_vtp_m80 and so on |

## Pin capacitance

rise_capacitance is measured on a rising input edge and fall_capacitance on a falling one, each at the middle slew and load of the pin's own arc, with the side inputs that sensitise the arc. The charge that the input source delivers over the whole run is divided by the 1.8 V swing. The run starts and ends settled, so the two edges move nearly the same charge. They agree within 0.02 % on clkinvkapwr_1 A and nand2_1 A, and differ by 1.5 % on nand2_1 B.

One capacitance per edge cannot serve delay and slew at once. The charge taken up to the receiver's 50 % crossing sets the driver's delay. The Miller charge that arrives later, while the receiver's own output is still moving, slows the end of the edge. We tried four definitions against the five-stage chain described under Verification.

| Definition | Charge | Divided by |
|---|---|---|
| whole (kept) | over the whole run | 1.8 V |
| window | while the input passes its 20 % and 80 % thresholds | 1.08 V |
| threshold | from the start of the run to the input's 50 % crossing | 0.9 V |
| ramp | over the driver ramp, from its start to its end | 1.8 V |

We kept the whole-run charge because it gives the smallest worst stage delay error on the chain, and also the smallest RMS of the stage delay and slew errors (figures under Results). The charge to the 50 % crossing does better on stage 1, which is the only stage driven by the library's own ramp. There it brings both delays within 1.2 %. It leaves out the late charge, though, so the falling slews of stages 1 to 4 come out 14 to 25 % fast, and each fast slew shortens the next stage's delay.

From stage 2 on, every stage is driven by a real gate output, and OpenSTA comes out short even where the load is exact. Stage 5 drives only the lumped 5 fF, and with the whole-run charge its input slew agrees with ngspice within 0.4 %. Its rising delay is still 14.7 % short. That part comes from the shape of the input edge, which the tables cannot see because they are characterised on a ramp, and no pin capacitance can remove it. In a scratch ngspice run of stage 5 alone (its deck was not kept), a ramp input with the chain's own 20 to 80 % slew gave a rising delay of 48.60 ps against OpenSTA's 48.44 ps, where the real waveform of stage 4 gives 56.77 ps. The whole-run charge overstates the load on falling edges (stage 1 falls 12.9 % slow), and on this chain that partly offsets the short delays.

## Register

sky130_fd_sc_hd__dfxtp_1 has no DC truth table, so its function is read from the shipped Liberty: the `ff ("IQ","IQ_N")` group with clocked_on and next_state, `clock` on each input and `function : "IQ"` on Q. The clock, data and output pins follow from that group. The node that stores the inverse of Q is the one gate node of the transistors that drive Q (`a_1059_315#`, the slave latch). Every register run starts with CLK low, so the master latch follows D at the DC point, and an `.ic` on that node sets the level that the slave holds. The same deck runs in the solver and in ngspice.

Before any table is made, a capture transient at every corner must show that the cell stores a 0 and a 1 on the rising CLK edge and holds each through the falling edge while D moves away. Q must be within 10 % of its rail before D moves and at the end of the run. The flow stops with the level and the corner named where it does not.

CLK→Q delay and transition are tabled over CLK transition and Q load, starting from the shipped rising_edge grid and refined over the five outer corners as the other arcs are. Q starts at the other level and D is already at the new one.

Setup, hold and min_pulse_width use one criterion. The cell works at a value when Q makes one clean edge to the right level, crossing its 50 % threshold no later than 10 % after CLK→Q with ample margin (taken at the same CLK transition and Q load), and ends within 10 % of that rail. A capture that fails therefore counts as pushed out. The written value is the least value at which the cell works.

| Check | Value | Run | Q edge |
|---|---|---|---|
| setup_rising | D 50 % to CLK 50 % | D moves to the new level before CLK rises | to the new level |
| hold_rising | CLK 50 % to D 50 % | D moves away from the captured level after CLK rises | to the captured level |
| min_pulse_width, rise_constraint | CLK high, 50 % to 50 % | CLK pulses high with D steady | to D, for both levels |
| min_pulse_width, fall_constraint | CLK low, 50 % to 50 % | CLK rises, D moves while CLK is high, then CLK pulses low | to the new level, for both levels |

rise_constraint of setup and hold is a rising D and fall_constraint a falling one. A pulse width is the larger of the two levels' values. Storing a 1 is searched first, and storing a 0 is tried at that width and searched above it only where it fails there. A pulse shorter than its edges is clipped to the lower of the two edges, so it does not reach the far rail. A width is never below 0, where the two edges cross at half the swing. A level that is still stored at that width takes 0, which can happen at slow CLK transitions, where the clipped pulse stays near half the swing for a long time. Every search runs at the least Q load of the CLK→Q axes.

Every value tried is a whole multiple of 0.5 ps, and the written value is the least multiple at which the cell works, with the one below it failing. A check that flips once therefore gives the same value from any guess, and the guess only sets the cost. The search starts from its guess and steps away from it, doubling the step until the cell works on one side and fails on the other, for at most 12 steps, and then narrows the bracket to 0.5 ps, for at most 18 halvings. The first step is 1 ps from a guess made from neighbouring values and 20 ps from any other. A search that never brackets, or that is still too wide after its halvings, fails the flow.

A working probe also gives the push-out of its Q edge. Near the limit the inverse of the push-out runs almost straight with the value, so two working values, the lower one pushed out by at least 5 %, predict by a straight line through their inverse push-outs where the push-out reaches 10 %. Where that lies inside the bracket, or nearer than the next step, the next probe goes to the multiple of 0.5 ps just below it instead, for at most six such probes a search. The line tends to fall short of the limit because the push-out steepens toward it, hence the value below. A probe that fails ends at the first solver point that shows Q's 50 % crossing late or missing, since the rest of the run cannot change the verdict. `tests/register.rs` compares such cut runs with full runs on each side of a setup and a hold limit.

The first search of a table starts from 0 with the large step. Inside a table the guess is the plane through the three neighbours at the lower CLK and D transitions. Along the first CLK transition a value can move by up to 320 ps from one D transition to the next, so those searches start from the neighbour with the large step, as do those along the first D transition. Hold of a D edge is searched after setup of the same edge, and where the two tables share their axes its guesses are made on the sum of the two, which moves by tens of picoseconds over a table where each moves by hundreds. A pulse width starts from its neighbour at the CLK transition before, with the large step.

### Constraint axes

OpenSTA reads the constraint tables between their points, and on the kit's three-point axes (0.01, 0.5 and 1.5 ns) the interpolation missed by up to 17 ps, optimistic for hold. Each of the six tables (setup and hold of a rising and a falling D, and the two pulse widths) is therefore refined on its own axes by the rule of the arc axes. Every interval midpoint and centre is searched, and a midpoint joins its axis when bilinear interpolation misses its search by more than the larger of 2 %, 0.8 ps and twice the table's noise, for at most four added passes. A Liberty table holds its own index, so the rise and fall tables of one timing group need not share axes, and refining them apart keeps each grid to the points it needs. A pulse width has CLK transitions alone, and its table is also searched a third and two thirds into each interval, where a miss adds the interval's midpoint. min_pulse_width low is flat up to about 0.04 ns and then straight, so its chord over 0.01 to 0.5 ns crosses it near the midpoint, which held while the point at 0.07 ns was 11 % off. A midpoint is searched from the interpolation of its grid with the small step.

`nuvtro constraint-axes` refines the tables at tt alone. Over the five outer corners together the refinement would take about five times the 1,802 searches of tt, which CI on two cores cannot afford with the rest of the flow (design review P2). The other eight corners search the tt axes, each search starting from tt's value plus the plane of the differences at its neighbours. Each of them is then held to its part of the off-grid list as it is characterised. OpenSTA checks nothing where a constraint table is missing, so a table that misses 5 % or 2 ps there, or one that still misses after the refinement's last pass, leaves the whole register out of that corner's library, with a line in `build/lib/CORNER/CELL.miss`. A design that uses the cell then fails to map or to time, where a missing table would let a setup or hold check vanish without a word.

The noise of a table is measured before it is refined. Its shipped grid is searched a second time under another solver setting, with each accepted step grown to 0.7 instead of 0.8 of what the truncation estimate allows. Every step still meets the same tolerances, on another sequence of steps. The noise is the largest difference between the two searches over the grid, and never less than the search's 0.5 ps resolution, because a value is known only to within one step of its grid. At the 42 grid points of tt no value moved, so each table's noise is the resolution, and the refinement's bound is the larger of 2 % or 1 ps. The flow prints how far the second setting moved CLK→Q at the shipped CLK transitions, to show that the two settings do differ. A trial of the same grids at tt and tt_vtp_p80 with the LU's dense solve instead of the planned one, and with the bypass off, moved CLK→Q by at most 0.001 and 0.04 ps and no constraint value. A trial before the speed repair had seen a hold entry move by 10.6 ps for 0.4 ps of CLK→Q under a change of the LU's pivot order. The present step control grows a step by at most twice and by a smooth factor, so a change at roundoff level no longer turns into another sequence of rejected steps. A fresh review found the push-out at the L1 point the same to four digits under step safeties of 0.8, 0.7, 0.5 and 0.3, and 148 searches at tt the same from the table value and from 0 with the large step. Below the resolution the 10 % push-out criterion is not conditioned further.

The off-grid list `tests/cases/constraint_points.csv` is written by `nuvtro constraint-points` from the shipped grids, and a test compares the file with what the generator writes. On each axis it takes a sixth and a third of the way into the first interval, where the tables bend most, a third of the way into the interval after the middle point, and two thirds of the way into the last interval. Any interval that halving a shipped interval once or more makes holds such a point a third or two thirds of the way in, so no point of the list is ever a grid point. Every table at each of the nine corners takes the sixteen combinations (four for a pulse width), 648 points, and three named cases follow at tt: setup_rising rise at CLK 1.0 ns and D 0.25 ns and min_pulse_width high at CLK 1.0 ns (the two cases that stood in the pending list), and hold_rising fall at CLK 0.25 ns and D 0.01 ns (design review L1).

The push-out rule starts setup and hold from opposite stored levels, so setup plus hold can fall just below zero. For a rising D at CLK 1.5 ns and D 0.01 ns it was −1.0 ps at tt and −0.5 ps at tt_vtn_m80, tt_vtn_m40, tt_vtp_m40 and tt_vtp_p40 in the run of commit 214b5ae.

rise_capacitance and fall_capacitance of CLK and D are the charge of one pulse on the pin over the swing, each edge from its start to the start of the next edge or the end of the run. CLK is taken at the middle slew of the shipped CLK→Q grid and D at the middle D transition of the shipped setup grid, both with Q at the middle shipped load. D is pulsed with CLK low.

## Counter and timed paths

The isolated counter of `tests/cases/counter/counter.v` is a four-bit counter with enable and synchronous clear. en enters through lpflow_inputiso0n_1 and clr through lpflow_inputiso1p_1, and the terminal count leaves through lpflow_isobufsrc_2. The three isolation cells are instantiated in the RTL, with SLEEP on the port sleep and SLEEP_B on the port sleep_b. `tests/cases/counter/counter.sdc` holds its constraints.

| Constraint | Value |
|---|---|
| clock period | 2.0 ns |
| clock transition | 0.1 ns |
| input transition of en, clr, sleep and sleep_b | 0.1 ns |
| input and output delay | 0.5 ns |
| load of count and tc | 5 fF |

`nuvtro map` fills `synth/counter.ys` for each of the nine libraries and runs Yosys on it. The script maps the registers with `dfflibmap` and the logic with `abc`, with the three isolation cells as `-dont_use`, because abc would otherwise build ordinary logic from them. abc refuses a library of fewer than three cell classes, and the clock buffer keeps ours at three. The script also turns off Yosys's cache of abc's library, which is keyed on the file's path and mapped a library rewritten in place from its old copy. A map fails on any warning or error in Yosys's log, save abc's line that its network is combinational, which is about abc's own network. It also fails on a cell that is not in the library, on logic that Yosys left unmapped, and on a missing isolation cell or one that abc used as logic. Each map goes to `build/counter/map/CORNER/`, and the cell counts of all nine to `build/counter/map/cells.md`.

`nuvtro counter` times the tt map with `sta/worst_path.tcl` on the tt library and on the tt_vtp_p80 library, so the aged library times the same netlist, as an ageing sign-off does. OpenSTA reports the worst setup path and the worst path from register to register, which starts at a register's CLK pin. The worst setup path starts at an input port, so without the second path no timed path would start at a register. Each report is read back in full, and a line that cannot be read fails the step.

Each reported path is written as a SPICE deck from `spice/path.sp`, on the corner's netlists (plain at tt, aged at tt_vtp_p80).

| Part of the deck | What it holds |
|---|---|
| path | every cell of the path at transistor level |
| loads | every other cell with an input on a net of the path, each of its outputs loaded by a capacitor of its own net's pin capacitances and port load, from the library |
| side inputs of the path | held by one ideal source a net, at the level that sensitises the arc that OpenSTA reported, from the kit's Verilog model as in the characterisation |
| side inputs of the loads | held at the level that sensitises the load's own arc from its first input on the path, unless a cell of the path holds the same net |
| start at an input port | a ramp of the reported input transition, following the library header's driver waveform |
| start at a register | CLK driven by a ramp of the reported clock transition, D held at the new level of Q unless D is on the path, and Q started at the old one by an `.ic` on the node that drives it, as in the register's own decks |
| clock of a load register | held low, so that its D pin sees the open master latch |
| output ports on the path | the constraints' load |

OpenSTA's clock is ideal, so with a register start nothing but the launching register sits on the clock ramp. A side input that lies on the path, a net that two cells of the path need at different levels, and reported edges that go against the arc's sense all fail the step. Each net that the report shows driven (the input port and every output pin of the path) must hold as many loads in the netlist as the report's Fanout, and their rise or fall pin capacitance, by the net's edge, plus any port load must match the report's Cap within its rounding of 0.05 fF. A load that the deck leaves out therefore fails the step instead of moving the reference.

The same deck runs in ngspice and in the solver. Every net of the path must cross mid-swing exactly once, in the reported direction, and never back, or the step fails, because a net that does not switch shows that the held inputs do not sensitise the path. Each stage's delay runs between the library's input and output thresholds of its input and output nets, and its slew is the output's trip-point time divided by `slew_derate_from_library`. The path delay runs from the startpoint's own threshold crossing (the launching CLK pin, or the input port) to the endpoint's. The figure it is held to is OpenSTA's arrival at the endpoint less its arrival at the startpoint, so the 0.5 ns input delay of the constraints does not dilute the bound (design review P5). OpenSTA's and ngspice's path delays must lie within 10 % of the smaller of the two. Either run may then be read as the reference, and a path where OpenSTA is optimistic gets no more room than one where it is pessimistic. The solver's path delay must lie within 2.5 % of ngspice's or 1 ps for each stage of the path, whichever is larger. This is an accuracy gate, so a miss fails CI. The per-stage table of both paths at both corners goes to `build/counter/stages.csv` and the summary to `build/counter/summary.md`.

## Verification

- `nuvtro unseen` runs the fixed list `tests/cases/unseen_points.csv` (792 points over the eleven arcs of the seven combinational cells and CLK to Q of dfxtp_1, every arc and edge, the first, a middle and the last interval of each axis, shifts of 0, ±20 and ±60 mV) in ngspice and in the solver on the same deck. The worst delay and transition error must be within 2.5 % or 1 ps, which is half the specification's 5 % or 2 ps, because interpolation takes the rest. `--seed N` adds a random draw that is scored and never gates. A CLK to Q point starts with Q at the other level, set by a `.ic` on the node that drives Q, holds D at the new level and is timed from the rising CLK. ngspice runs one session for each cell, output and shifted device type (tt, the NFET shifts, the PFET shifts), 27 in all. Loading the kit's models takes about 10 s a session, so the number of sessions sets the step's time more than the transients do. A session loads the deck of its first corner, and between points it alters the input sources, the load and, where the corner changes, the DC value of every shift source (`alter @v.xdut.vvt_x0[dc]`). The corners of one shifted type have netlists that differ in those values alone, and the gate compares the netlists line by line and fails on any other difference. A point altered to its corner gives the figures of that corner's own deck. In a run of all 792 points, every delay and transition in the report was the same to 0.1 fs as with one session a corner, and 765 of the 792 waveforms were the same bit for bit. The other 27 are the first points after a change of corner, and they moved by at most 1.1 µV, and their time points by at most 0.5 fs. An alter alone does this: altering the shift sources of a deck to the values it already holds moved a dfxtp_1 waveform by 5 nV. `tests/unseen_sessions.rs` runs one point both ways. ngspice cannot alter a `.ic`, so the register's points also get one session per Q edge. The sessions run longest first on as many workers as the thread pool has, one ngspice process each, and the solver's points queue behind them to fill the workers that the last sessions leave idle. `make unseen` gives ngspice a larger glibc allocator cache (`GLIBC_TUNABLES`), which cuts a model load from about 10 s to 8 s and left all 792 waveforms the same bit for bit.
- `nuvtro constraints` (`make constraints`) compares the written setup, hold and pulse widths of dfxtp_1 at tt_vtp_p80 with the same searches run in ngspice. Each table is taken at its middle grid point (index n/2 of each index, 0.5 ns here): setup_rising and hold_rising for a rising and a falling D, and min_pulse_width high and low. Setup and hold of both D edges are also taken between grid points, a third of the way along the interval below the middle in both the CLK and the D transition (0.1733 ns on the kit's axes), where the written value is read by bilinear interpolation as OpenSTA reads it. A third of an interval is never a point that halving intervals can add, so this point stays off the grid when the axes are refined. These four are named `constraint_between_grid_KIND_tt_vtp_p80`, and the grid points `constraint_KIND_tt_vtp_p80`. Each ngspice search starts from the written value and uses the characterisation's deck, pass rule, steps and counts. Its CLK→Q with ample margin comes from ngspice's own runs at the same CLK transition and at the least Q load of the axes, which must equal the least load of the written CLK→Q tables. Each search runs in one ngspice session in pipe mode, which loads the deck that the solver reads for the first probe and then alters its sources, runs `tran` and writes time, CLK and Q for every probe. Loading the kit's models takes about 11 s and a probe a fraction of a second, so one batch process a probe took 402 s in CI (run of commit 6dff60b) where the sessions take about a minute. ngspice cannot alter a `.ic`, and the probes of one search all start from the same stored level. A pulse width is the larger of its two levels, as in the library. The written value must be within 5 % or 2 ps of ngspice's, the specification's bound. On a grid point no interpolation enters, so a miss there is the search's own, and between grid points the interpolation's error adds to it. A `misses:NAME` row of `signoff/pending` stands for the table that NAME names, read as constraint_[CASE_]KIND_CORNER (`constraint_hold_fall_tt_vtp_p80` and `constraint_between_grid_hold_fall_tt_vtp_p80` both stand for hold_rising fall_constraint at tt_vtp_p80). Such a row holds a table open only while the library leaves the table out. A table that the library does not hold cannot be compared, so its comparisons are reported as left out, and they pass only when a row stands for the table. A comparison whose table is written fails when a row stands for it, within the bound or not, because a listed miss must never ship. A missing library or index, a library written on other axes, a garbled pending list, a failed ngspice run or one that stops short, and a search that never brackets all fail. The table goes to `build/constraints/report.csv`, with every figure of a compared row and only the name, verdict and standing rows of one left out.
- `nuvtro offgrid` (`make offgrid`) searches every point of `tests/cases/constraint_points.csv` in the solver, at the point's corner and at the least Q load of the written CLK→Q tables, each search starting from the written table read between its points as OpenSTA reads it. The written value must be within 5 % or 2 ps of the search. The error is the table less the search, so a negative error lets a D edge or pulse pass with less margin than the cell needs and is optimistic, for setup, hold and pulse width alike. The check prints the signed error farthest from zero of each table at each corner and fails CI on any point outside the bound. A written register must hold all six constraint tables. A register left out of a library passes only where a `misses:` row stands for each of its tables there, and a table that a row stands for fails while it is still written. A garbled list, a missing library or table index, and a search that fails or never brackets fail. The report goes to `build/offgrid/report.csv`.
- `nuvtro pending` (`make pending`, the last step of `make test`) prints the pending list and fails on any row that holds an accuracy check open. It also reads the written libraries (`--lib-dir build/lib --library nuvtro_tt_025C_1v80`) and fails on every `misses:constraint_…` row whose name stands for no constraint table, whose corner has no library that can be read, or whose table is still written in that library. Each failure names its line and row. Misses of other kinds name no table of these libraries, and their own checks judge them.
- `make counter` maps the isolated counter with each of the nine libraries (`nuvtro map`) and times the worst setup path and the worst register-to-register path of the tt map at tt and at tt_vtp_p80 (`nuvtro counter`). Each path's deck runs in ngspice and in the solver, as the section on the counter describes. The step fails on any map that does not pass its checks, any report line it cannot read, any net of a path that does not switch once as reported, loads that disagree with the report, OpenSTA and ngspice path delays apart by more than 10 % of the smaller, and a solver path delay outside 2.5 % or 1 ps a stage of ngspice's. `wrong_side_level_fails_the_path_check` in `tests/counter.rs` runs the kept worst path of `tests/cases/counter/` in the solver, once as written and once with count[3] held at its controlling level, where the switching check must fail. `register_that_cannot_launch_its_own_path_fails_the_check` runs the kept path from _67_ back to its own D, which cannot launch from a static state, and the switching check must refuse it.
- `signoff run signoff/nuvtro.toml` reads the library with OpenSTA and Yosys, checks the logic, simulates arcs again on and between grid points, and takes the median error against the kit's tt tables.
- `nuvtro physics` (`make physics`) reads the nine libraries and forms each derate as a shifted cell_rise or cell_fall entry over the same entry at tt. An arc is single-stage when its input drives a gate in the channel-connected region of its output, which holds for the two inverters, both inputs of nand2_1 and SLEEP of isobufsrc_2. On those arcs, at the fastest slew and the middle load, the edge pulled by the shifted type (fall for the NFET, rise for the PFET) must have a derate above 1 and above the other edge's at a positive shift, and below 1 and below the other edge's at a negative one. On every arc, at the middle slew and load, the mean of the rise and fall derates must be above 1 at a positive shift and below 1 at a negative one, and rise strictly from −80 through −40, tt and +40 to +80 mV for each type. The middle of an axis of n points is index n/2. A missing library or cell, axes that differ between corners, and a tt entry that is not positive fail the check. It writes `build/physics/derates.csv` and fails CI on any broken rule. `reported_derate_matches_ngspice` in `tests/derate.rs` compares the reported rise and fall derates of clkinvkapwr_1 at tt_vtn_p80 with the ratio of two ngspice runs at the same point.
- signoff's faults check plants three patches from `tests/faults/` in a copy of the checkout. Each build holds make's stamp old (`make -o build/stamp/inputs`) and remakes one cell at one corner. shift_wrong_device_type and shift_sign_inverted remake clkinvkapwr_1 at tt_vtn_p40 and are caught by the shift-physics check. pfet_arc_rise_fall_swapped remakes clkinvkapwr_1 at tt_vtp_p80 and is caught by signoff's arcs item on its rising delay.
- `make chain` times the chain of `tests/cases/chain` in OpenSTA on the built library and in ngspice on the plain netlists, and writes `build/chain/chain.csv`. The chain is clkinvkapwr_1, nand2_1 through A, clkinvkapwr_1, nand2_1 through B and clkinvkapwr_1, with the side inputs tied high. Each of the four internal nets also drives one clkinvkapwr_1 whose output is open. The input follows the header's driver waveform at 0.1 ns, and the output carries 5 fF. Each stage's delay runs between the 50 % crossings of its input and output, and its slew is the output's 20 to 80 % time divided by `slew_derate_from_library`, in both tools. The chain is a score. It fails on a tool that crashes, a line it cannot read or a missing stage, and never on its errors. The cargo test `chain_ngspice_figures_match_the_solver` in `tests/chain.rs` runs the same chain deck, filled from the kit's tt header, in ngspice through the path that `make chain` uses and again in the solver, and requires every stage's ngspice delay and slew on both output edges to agree with the solver's within the unseen-point limit.
- `cargo test` holds the unit and integration tests, among them the hand calculations, the gate and output charges against ngspice, every written pin capacitance of the eight cells read back from `build/lib` against ngspice (1 %), the shift sources of every cell's aged netlist at every shift corner, the table range, TMAX, and every bad-input case.

## Performance

`make bench` runs fixed decks at tt in the solver and in ngspice in one run, one transient at a time on one thread, and writes `build/bench/bench.csv`. ngspice's time is its own analysis time with the models already loaded. The arcs run at the middle of the kit's tt grid (0.1225 ns, and 9.78 fF, 9.13 fF and 21.8 fF for clkinvkapwr_1, nand2_1 and clkbufkapwr_8), CLK→Q at 0.1225 ns and 9.00 fF, the setup probe with D rising 76.5 ps ahead of CLK at 0.5 ns on both pins and Q at 0.5 fF, and the rings for 14 ns. The table holds the run of 15ac64b beside the same bench on the solver of 469568f, both on cores shared with other jobs, so a time can be off by a third. Steps are accepted, then rejected with their share of all steps.

| Deck | Solver at 469568f: steps | Newton | s | Solver at 15ac64b: steps | Newton | s | ngspice: steps | Newton | s | Solver over ngspice |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinvkapwr_1 A→Y rise | 312, 58 (15.7 %) | 798 | 0.0071 | 303, 10 (3.2 %) | 680 | 0.0047 | 214, 27 (11.2 %) | 714 | 0.0108 | 0.44 |
| clkinvkapwr_1 A→Y fall | 347, 130 (27.3 %) | 1024 | 0.0074 | 310, 11 (3.4 %) | 707 | 0.0055 | 224, 24 (9.7 %) | 742 | 0.0124 | 0.45 |
| nand2_1 A→Y rise | 290, 52 (15.2 %) | 752 | 0.0051 | 283, 10 (3.4 %) | 647 | 0.0063 | 208, 21 (9.2 %) | 681 | 0.0191 | 0.33 |
| nand2_1 A→Y fall | 333, 121 (26.7 %) | 966 | 0.0091 | 302, 12 (3.8 %) | 680 | 0.0066 | 220, 23 (9.5 %) | 732 | 0.0144 | 0.46 |
| clkbufkapwr_8 A→X rise | 552, 150 (21.4 %) | 1525 | 0.0437 | 519, 24 (4.4 %) | 1176 | 0.0311 | 345, 52 (13.1 %) | 1190 | 0.0989 | 0.31 |
| clkbufkapwr_8 A→X fall | 553, 177 (24.2 %) | 1579 | 0.0239 | 509, 23 (4.3 %) | 1167 | 0.0333 | 336, 33 (8.9 %) | 1116 | 0.1204 | 0.28 |
| dfxtp_1 CLK→Q rise | 523, 257 (32.9 %) | 1901 | 0.092 | 450, 35 (7.2 %) | 1220 | 0.035 | 318, 70 (18.0 %) | 1222 | 0.1304 | 0.27 |
| dfxtp_1 CLK→Q fall | 585, 268 (31.4 %) | 2311 | 0.0586 | 508, 57 (10.1 %) | 1736 | 0.0535 | 358, 78 (17.9 %) | 1363 | 0.1215 | 0.44 |
| dfxtp_1 setup D rise | 540, 224 (29.3 %) | 2028 | 0.0714 | 480, 45 (8.6 %) | 1380 | 0.0776 | 374, 93 (19.9 %) | 1467 | 0.146 | 0.53 |
| clkinvkapwr_1 ring n=12 FO1 | 34718, 21350 (38.1 %) | 126573 | 32.82 | 28890, 4872 (14.4 %) | 78404 | 4.419 | 16067, 6739 (29.5 %) | 76200 | 28.35 | 0.16 |
| clkbufkapwr_8 ring n=12 FO1 | 23124, 12172 (34.5 %) | 90581 | 82.44 | 19832, 2429 (10.9 %) | 58475 | 12.29 | 12547, 5023 (28.6 %) | 58915 | 269.5 | 0.05 |

- The n = 12 FO1 rings are 7.4 and 6.7 times faster than on the solver of 469568f, with 14.4 % and 10.9 % of their steps rejected against 38.1 % and 34.5 %. The review of the landed solver measured 6.5 s and 65 s for these rings on decks of its own, which are not the decks of this table. A deck of ours without the 24 stage meters took 13.4 s against 40.3 s with them, both on the solver of 469568f.
- The solver takes about 1.3 to 1.8 times ngspice's accepted steps and about the same Newton iterations. It rejects 3 to 14 % of its steps against ngspice's 9 to 30 %.
- A combinational arc takes 0.28 to 0.46 of ngspice's time, a register deck 0.27 to 0.53, and the two rings 0.16 and 0.05.

### CI steps

The CI run of b3d5d7f on a clean clone (`HOME` empty, `taskset -c 0,1 bash .ci/run`) passed, with `SIGNOFF PASS nuvtro: 6 passed` as the last line of signoff. Its step times in wall seconds on two cores sit beside the architecture's Budgets table, whose measured column is the run of 1209838. Scratch ngspice runs on the other cores overlapped the unit and integration tests, so that step is slower than a quiet run would be.

| Step | Measured at 1209838 | Target | b3d5d7f |
|---|---|---|---|
| install matplotlib | 23 s | | 30 s |
| build | 300 s | 300 s | 136 s |
| device sweeps | 184 s | 184 s | 177 s |
| characterisation | 931 s | 310 s | 467 s |
| unit and integration tests | 227 s | 227 s | 542 s |
| unseen points | 332 s | 150 s | 171 s |
| constraint comparisons | 46 s | 480 s with the off-grid check | 57 s |
| shift physics and chain score | 10 s | | 11 s |
| signoff, faults included | 210 s | 210 s | 287 s |
| reference histograms | 8 s | | 10 s |
| make test | 2248 s | | 1858 s |

- The build lost faer's crates. The characterisation took half of its earlier time, against a target of a third. Its 94 % use of both cores before the change left little for make to gain, and the rest is solver time. A Newton iteration of the clkinvkapwr_1 arc deck still cost about 8 µs in a loop of 200 runs at fa39190, a quarter of it in the device tables and a fifth in the factorisation.
- The unit and integration tests gained the ring DC tests (125 s, 114 rings and seven ngspice `op` runs) and the unseen session test (24 s).
- The unseen gate's 27 sessions took 327 s of the two workers' time, and the solver's 792 transients 9 s.
- signoff's three fault builds, which compile our crate again, took 192 s of its 287 s.
- Refinement held 26,840 midpoints and centres over the five refined corners, which `tests/axes_held.rs` holds against the twelve final grids.


The CI runs of fabf896, 7efb871 and 39baf55 on clean clones (two cores, as above) passed with `SIGNOFF PASS nuvtro: 7 passed`, in 2,931 s, 2,570 s and 2,546 s. fabf896 had the off-grid list of 213 points and no thirds, and a make test of the next commits ran on six other cores of the machine from its unit and integration tests to its end, so those steps are slower than a quiet run would be. 7efb871 has the list of 651 points, and the machine was otherwise quiet. 39baf55 adds the counter, and the machine was otherwise quiet.

| Step | Target | fabf896 | 7efb871 | 39baf55 |
|---|---|---|---|---|
| install matplotlib | | 32 s | 28 s | 28 s |
| build | 300 s | 155 s | 148 s | 150 s |
| device sweeps | 184 s | 251 s | 208 s | 216 s |
| characterisation | 310 s | 1033 s | 978 s | 1003 s |
| unit and integration tests | 227 s | 592 s | 484 s | 474 s |
| unseen points | 150 s | 196 s | 179 s | 143 s |
| constraint comparisons and off-grid check | 480 s | 152 s and 37 s | 106 s and 92 s | 91 s and 88 s |
| counter | 120 s | | | 30 s |
| shift physics and chain score | | 19 s | 11 s | 11 s |
| signoff, faults included | 210 s | 451 s | 325 s | 304 s |
| reference histograms | | 12 s | 10 s | 7 s |
| make test | | 2899 s | 2542 s | 2518 s |

- The characterisation grew by about 500 s over b3d5d7f. dfxtp_1's constraint tables now take about 1,200 CPU seconds: the refinement at tt (1,802 searches at 0.18 s) and 481 values at each of the eight other corners (0.16 to 0.21 s each), with the 72 off-grid points of each. The Budgets row puts this work under the constraint step, 480 s, and here it runs inside the characterisation, which misses its 310 s target by 668 s.
- The off-grid points of the eight corners other than tt are searched twice, once as each corner is characterised and again by `nuvtro offgrid` against the written library, about 110 CPU seconds of repeated work.
- The counter step took 30 s of its 120 s share. The nine Yosys maps took 3 s in a trial of fdd78d2 on two cores, and the rest is the two OpenSTA runs and the four path decks in ngspice and in the solver, two at a time.

### Constraint searches

`nuvtro characterise` prints the probes and CPU time of each corner's constraint searches of dfxtp_1. In the CI run of b3d5d7f the 42 values of a corner took 320 to 342 probes (7.6 to 8.1 a value) and 0.430 to 0.541 CPU seconds a value, 0.475 s on average over the nine corners. tt_vtn_p40 (0.502 s) and tt_vtn_p80 (0.541 s) are above the target of 0.5 s. The searches of the four tasks of a corner run two at a time, on two cores shared with the other make job, so these CPU times include some contention.

The solver's changes moved the constraint tables more than the search's did. Against the libraries of 1209838, 99 entries over the nine corners moved by more than 0.5 ps, most of them on hold_rising fall_constraint and setup_rising fall_constraint, and the largest by 11.0 ps. The old values were searched on a 0.3125 ps grid and the new on 0.5 ps, which accounts for moves under 0.5 ps. We searched six of the largest moves again in ngspice on the same decks, each from its new value:

| Corner | Table | CLK, D | 1209838 | b3d5d7f | ngspice |
|---|---|---|---|---|---|
| tt_vtn_p40 | hold_rising fall | 1.5 ns, 1.5 ns | −350.000 ps | −361.000 ps | −361.000 ps |
| tt_vtn_p40 | hold_rising fall | 0.5 ns, 0.5 ns | −147.500 ps | −153.000 ps | −153.000 ps |
| tt_vtp_m40 | hold_rising fall | 1.5 ns, 1.5 ns | −358.750 ps | −364.000 ps | −364.500 ps |
| tt_vtp_p40 | setup_rising fall | 1.5 ns, 1.5 ns | 511.875 ps | 521.000 ps | 521.000 ps |
| tt_vtp_p40 | setup_rising fall | 0.5 ns, 0.01 ns | 15.625 ps | 20.000 ps | 20.000 ps |
| tt_vtp_p80 | hold_rising fall | 1.5 ns, 1.5 ns | −499.375 ps | −510.000 ps | −510.000 ps |

Every new value lies on ngspice's value or within one 0.5 ps step of it, and every old one up to 11 ps from it, so the moves are corrections. The six searches ran once each on a scratch program outside the repository, at the least Q load (0.5 fF).

## Error by arc class

`nuvtro reference` reads the table that signoff's reference check leaves in `build/signoff/nuvtro/models/reference.tt.csv`. It fails when that table is missing or older than our library, because a characterisation after the last signoff run leaves the table stale, and signoff must then run again. Each of its rows pairs one value of our tt tables with the kit's value at the same index point, so we compare nothing ourselves. The signed error of a row is (own − kit) / kit in percent.

A row takes the class of its arc in our library `build/lib/nuvtro_tt_025C_1v80.lib`. A rising_edge arc is a register arc. Otherwise the marks on the related pin decide first, and timing_sense decides where there are none:

| Class | Rule | Cells |
|---|---|---|
| single-stage inverting | negative_unate | clkinvkapwr_1, clkinvkapwr_4, nand2_1 |
| buffer | positive_unate | clkbufkapwr_8 |
| isolation data | related pin has `isolation_cell_data_pin : "true"` | A of isobufsrc_2, inputiso1p_1, inputiso0n_1 |
| isolation enable | related pin has `isolation_cell_enable_pin : "true"` | SLEEP or SLEEP_B of the same cells |
| register clock to output | timing_type rising_edge | CLK→Q of dfxtp_1 |

Every negative-unate cell of this set is a single stage, which the rule relies on. Each class is split by quantity (delay from cell_rise and cell_fall, transition from rise_transition and fall_transition) and by output edge, which gives 20 classes. A row is an error, never a skip, when its cell, arc or table is not in our library, when its related pin carries both marks, or when its timing_sense is neither of the two. A missing column, a row with the wrong number of fields, a value that is not a number, a kit value that is not positive and a repeated table point also fail, naming the line.

Signoff's table also holds the constraint rows of dfxtp_1 (setup, hold and pulse width). They hold no delay or transition, and the kit's values can be zero or negative, so they are counted in the report and not classed. For each class and for all rows together we give the count, the median signed error, and the median and 90th percentile of |error|. A percentile p of n values sorted as x[0] to x[n−1] is linear between order statistics: with h = (n − 1)·p it is x[⌊h⌋] + (h − ⌊h⌋)·(x[⌊h⌋+1] − x[⌊h⌋]). The median is p = 0.5, which is the mean of the two middle values for even n. A class with no rows is listed with count 0 and no figures.

`make reference` writes `build/reference/errors.csv` (one row per table point with its class and error), `build/reference/classes.csv` and the committed report `doc/reference.md`. `plots/histograms.py` then reads errors.csv alone and draws one histogram per class into `build/plots/reference_histograms.png`.

## Results

These figures come from `.ci/run` in a clean clone of commit 6dff60b, held to two cores with taskset, unless a paragraph names another run. That run passed every step up to signoff and then failed in the reference histograms, on the constraint rows of signoff's table, which are now counted apart.

The figures of the seven combinational cells are those of the earlier run of commit 5d6cc60 to the last digit.

| Cell | Output edge | Unseen points | Worst delay error | Worst transition error |
|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | fall | 33 | −0.090 ps (−0.45 %) | −0.194 ps (−0.13 %) |
| lpflow_clkinvkapwr_1 | rise | 33 | −0.183 ps (−0.11 %) | −0.205 ps (−0.14 %) |
| lpflow_clkinvkapwr_4 | fall | 33 | −0.089 ps (−0.11 %) | −0.212 ps (−0.20 %) |
| lpflow_clkinvkapwr_4 | rise | 33 | −0.184 ps (−0.12 %) | −0.307 ps (−0.29 %) |
| lpflow_clkbufkapwr_8 | fall | 33 | −0.150 ps (−0.07 %) | −0.168 ps (−0.21 %) |
| lpflow_clkbufkapwr_8 | rise | 33 | −0.181 ps (−0.06 %) | −0.092 ps (−0.10 %) |
| lpflow_isobufsrc_2 | fall | 66 | −0.191 ps (−0.08 %) | −0.229 ps (−0.25 %) |
| lpflow_isobufsrc_2 | rise | 66 | −0.230 ps (−0.13 %) | +0.088 ps (+0.26 %) |
| lpflow_inputiso1p_1 | fall | 66 | −0.233 ps (−0.09 %) | −0.195 ps (−0.17 %) |
| lpflow_inputiso1p_1 | rise | 66 | −0.174 ps (−0.08 %) | −0.124 ps (−0.34 %) |
| lpflow_inputiso0n_1 | fall | 66 | −0.194 ps (−0.04 %) | −0.176 ps (−0.17 %) |
| lpflow_inputiso0n_1 | rise | 66 | −0.174 ps (−0.02 %) | −0.140 ps (−0.38 %) |
| nand2_1 | fall | 66 | −0.119 ps (−0.07 %) | −0.197 ps (−0.13 %) |
| nand2_1 | rise | 66 | −0.163 ps (−0.62 %) | −0.206 ps (−0.16 %) |
| dfxtp_1, CLK→Q | fall | 33 | −0.240 ps (−0.04 %) | −0.105 ps (−0.12 %) |
| dfxtp_1, CLK→Q | rise | 33 | −0.807 ps (−0.29 %) | +0.068 ps (+0.34 %) |

All 792 points were within the limit. The axes refined over tt and the four ±80 mV corners (slews by loads), shared by all nine libraries, were:

| Cell | Arc | Grid | Passes |
|---|---|---|---|
| lpflow_clkinvkapwr_1 | A→Y | 14×17 | 3 |
| lpflow_clkinvkapwr_4 | A→Y | 15×20 | 3 |
| lpflow_clkbufkapwr_8 | A→X | 11×10 | 3 |
| lpflow_isobufsrc_2 | A→X | 10×7 | 2 |
| lpflow_isobufsrc_2 | SLEEP→X | 16×16 | 4 |
| lpflow_inputiso1p_1 | A→X | 14×10 | 3 |
| lpflow_inputiso1p_1 | SLEEP→X | 13×9 | 3 |
| lpflow_inputiso0n_1 | A→X | 12×10 | 3 |
| lpflow_inputiso0n_1 | SLEEP_B→X | 12×8 | 3 |
| nand2_1 | A→Y | 14×17 | 3 |
| nand2_1 | B→Y | 14×17 | 3 |
| dfxtp_1 | CLK→Q | 8×7 | 2 |

The 66 CLK to Q points of dfxtp_1 came later. They were run alone with `nuvtro unseen` at commit b97df7d, from a scratch list holding the header, the first line and the dfxtp_1 rows of the committed list, on two cores. ngspice took 85.1 s and the solver 5.4 s.

| Cell | Output edge | Unseen points | Worst delay error | Worst transition error |
|---|---|---|---|---|
| dfxtp_1 | fall | 33 | −0.240 ps (−0.04 %) | −0.105 ps (−0.12 %) |
| dfxtp_1 | rise | 33 | −0.807 ps (−0.29 %) | +0.068 ps (+0.34 %) |

All 66 points were within the limit.

signoff passed its liberty (252 of 252 items), logic (72 of 72), arcs (1035 of 1035), reference, rebuilt (both samples) and faults (3 of 3) checks, and its verdict was SIGNOFF PASS. The median error of the tt library against the kit's tables was 10.38 % over 7916 entries. dfxtp_1 is furthest from the kit, at 24.6 % for the cell, because the kit's tables come from extracted netlists (CLK→Q is 30 to 38 % faster here at the median). The error by arc class is in `doc/reference.md`. The arcs items at each corner, with the one nearest its bound of 5 % or 2 ps:

| Corner | Items passed | Worst item | Table | ngspice |
|---|---|---|---|---|
| tt | 115 of 115 | inputiso1p_1 delay SLEEP→X rise, between points | 121.7 ps | 123.1 ps (−1.15 %) |
| tt_vtn_m80 | 115 of 115 | clkbufkapwr_8 slew A→X fall, between points | 36.69 ps | 37.31 ps (−1.66 %) |
| tt_vtn_m40 | 115 of 115 | clkbufkapwr_8 slew A→X rise, between points | 28.13 ps | 28.65 ps (−1.81 %) |
| tt_vtn_p40 | 115 of 115 | nand2_1 slew B→Y fall, between points | 40.91 ps | 41.42 ps (−1.23 %) |
| tt_vtn_p80 | 115 of 115 | isobufsrc_2 slew SLEEP→X rise, between points | 89.03 ps | 90.16 ps (−1.25 %) |
| tt_vtp_m80 | 115 of 115 | clkbufkapwr_8 slew A→X rise, between points | 50.94 ps | 51.73 ps (−1.52 %) |
| tt_vtp_m40 | 115 of 115 | isobufsrc_2 slew SLEEP→X rise, between points | 48.92 ps | 49.61 ps (−1.38 %) |
| tt_vtp_p40 | 115 of 115 | isobufsrc_2 delay SLEEP→X fall, between points | 95.51 ps | 96.61 ps (−1.14 %) |
| tt_vtp_p80 | 115 of 115 | nand2_1 delay B→Y fall | 48.59 ps | 47.79 ps (+1.67 %) |

The shift-physics check held every rule on all 136 rows. Its rise and fall derates at the middle slew and load of each arc at ±80 mV were:

| Cell | Arc | Stage | tt_vtn_m80 rise / fall | tt_vtn_p80 rise / fall | tt_vtp_m80 rise / fall | tt_vtp_p80 rise / fall |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_1 | A→Y | single | 1.0094 / 0.7891 | 0.9957 / 1.2175 | 0.8304 / 1.0143 | 1.1747 / 0.9922 |
| lpflow_clkinvkapwr_4 | A→Y | single | 1.0051 / 0.8133 | 0.9982 / 1.1906 | 0.8530 / 1.0082 | 1.1502 / 0.9956 |
| dfxtp_1 | CLK→Q | multi | 0.9016 / 0.8900 | 1.0966 / 1.1154 | 0.9474 / 0.9669 | 1.0680 / 1.0422 |
| lpflow_clkbufkapwr_8 | A→X | multi | 0.9041 / 0.9758 | 1.0971 / 1.0274 | 0.9674 / 0.9285 | 1.0406 / 1.0727 |
| lpflow_isobufsrc_2 | A→X | multi | 0.8964 / 0.9766 | 1.1047 / 1.0259 | 0.9445 / 0.9306 | 1.0714 / 1.0738 |
| lpflow_isobufsrc_2 | SLEEP→X | single | 1.0004 / 0.7169 | 1.0008 / 1.2874 | 0.8621 / 1.0158 | 1.1459 / 0.9868 |
| lpflow_inputiso1p_1 | A→X | multi | 0.8214 / 0.9790 | 1.1814 / 1.0259 | 0.9605 / 0.9186 | 1.0523 / 1.0861 |
| lpflow_inputiso1p_1 | SLEEP→X | multi | 0.8406 / 0.9702 | 1.1609 / 1.0313 | 0.9727 / 0.9024 | 1.0357 / 1.1060 |
| lpflow_inputiso0n_1 | A→X | multi | 0.8538 / 0.9805 | 1.1501 / 1.0231 | 0.9686 / 0.9115 | 1.0407 / 1.0905 |
| lpflow_inputiso0n_1 | SLEEP_B→X | multi | 0.8296 / 0.9890 | 1.1740 / 1.0148 | 0.9574 / 0.9045 | 1.0555 / 1.0984 |
| nand2_1 | A→Y | single | 1.0059 / 0.7854 | 0.9973 / 1.2203 | 0.8757 / 1.0079 | 1.1274 / 0.9960 |
| nand2_1 | B→Y | single | 1.0060 / 0.7675 | 0.9956 / 1.2363 | 0.8823 / 1.0032 | 1.1203 / 0.9990 |

At the middle point of a single-stage arc the edge that the unshifted type pulls moves by 1.6 % at most, and mostly the other way, because its shifted partner fights it for a shorter or a longer time. In the two-stage cells the first stage pulls the opposite output edge, so both edges move in the direction of the shift.

Wall time of each step on two cores, in the run of 6dff60b, in the run of 173badd (constraint searches in ngspice sessions) and in the earlier run of cb75fd5, before dfxtp_1. The run of 173badd failed in the reference histograms too, because the plot had no panel for the register class. Its `doc/reference.md` is the one committed.

| Step | 6dff60b | 173badd | cb75fd5 |
|---|---|---|---|
| install matplotlib | 28 s | 24 s | 27 s |
| build | 333 s | 313 s | 308 s |
| device tables | 182 s | 214 s | 120 s |
| characterisation | 1264 s | 1099 s | 1135 s |
| unit and integration tests | 266 s | 261 s | 257 s |
| unseen points | 420 s | 290 s | 281 s |
| constraint comparisons | 402 s | 37 s | |
| shift physics | 1 s | 0 s | 1 s |
| chain score | 10 s | 7 s | 8 s |
| signoff, faults included | 309 s | 206 s | 192 s |
| whole run | 3215 s | 2453 s | 2335 s |

### Register

The arcs items of dfxtp_1 passed at every corner, 16 of 16, among them one setup, hold and pulse width item of each sense, which work at the table value and are disturbed 30 % short of it. The item nearest its bound was CLK→Q rising between points at tt_vtp_p80, 277.5 ps in the table against 281.5 ps in ngspice (−1.41 %, 0.28 of the bound). Setup and hold at the middle grid point (CLK and D at 0.5 ns), and the pulse widths at CLK 0.01, 0.5 and 1.5 ns:

| Corner | Setup, D rise | Setup, D fall | Hold, D rise | Hold, D fall | Pulse high | Pulse low |
|---|---|---|---|---|---|---|
| tt | 75.94 ps | 214.38 ps | −64.69 ps | −169.69 ps | 96.25, 186.56, 215.62 ps | 128.75, 348.44, 657.19 ps |
| tt_vtp_p80 | 79.69 ps | 252.19 ps | −66.88 ps | −198.75 ps | 104.06, 184.06, 199.06 ps | 140.62, 407.81, 808.75 ps |
| tt_vtn_p80 | 84.38 ps | 183.12 ps | −70.94 ps | −135.94 ps | 105.00, 253.44, 397.81 ps | 140.62, 344.69, 609.69 ps |

Pin capacitance at tt is 1.3305 fF on CLK (1.3301 rising, 1.3309 falling) and 1.0902 fF on D (1.0901 and 1.0903). `written_register_capacitance_matches_ngspice` in `tests/charge.rs` reads them back within 0.08 % of ngspice on the same pulse deck.

### Constraints of dfxtp_1

`nuvtro constraints` gave the figures below in the CI run of 6dff60b, and the same figures at commit d5a61dd, against a library of dfxtp_1 alone at tt_vtp_p80. Every table point is at 0.5 ns CLK (and D) transition and 0.5 fF on Q. ngspice's CLK→Q there was 265.98 ps rising and 241.06 ps falling.

| Comparison | Table | ngspice | Error | Bound |
|---|---|---|---|---|
| setup, D rise | 79.688 ps | 79.688 ps | 0.000 ps | 3.984 ps |
| setup, D fall | 252.188 ps | 252.500 ps | −0.312 ps (−0.12 %) | 12.625 ps |
| hold, D rise | −66.875 ps | −66.875 ps | 0.000 ps | 3.344 ps |
| hold, D fall | −198.750 ps | −204.063 ps | +5.313 ps (+2.60 %) | 10.203 ps |
| min_pulse_width high | 184.062 ps | 185.000 ps (levels 1 and 0: 185.000, 156.562) | −0.937 ps (−0.51 %) | 9.250 ps |
| min_pulse_width low | 407.813 ps | 407.813 ps (levels 1 and 0: 407.813, 401.563) | 0.000 ps | 20.391 ps |

All six were within the bound. In the CI run the 68 probes ran as batch processes and took 401 s. With one session a search they gave the same six figures in about a minute on two cores, outside CI. Each search starts from the written value, so its bisection lands on that value plus or minus a multiple of 0.3125 ps (20 ps halved six times). An error of zero means that ngspice's threshold lies within 0.3125 ps below the written value, not that the two agree exactly.

The same comparison at commit 214b5ae, after the search moved to a 0.5 ps grid, gave the figures below, on a library of all eight cells at tt_vtp_p80. Every ngspice search started from the written value with the 1 ps step. Each one took 3 runs, except the narrower pulse levels (storing a 0), which took 9 and 7. The 36 runs took 56 s on two cores, outside CI. The CI run of b3d5d7f, on the faster solver, gave the same six figures in 56 s. On this grid an error of 0.5 ps means that the two thresholds lie in neighbouring 0.5 ps steps.

| Comparison | Table | ngspice | Error | Bound |
|---|---|---|---|---|
| setup, D rise | 79.500 ps | 80.000 ps | −0.500 ps (−0.62 %) | 4.000 ps |
| setup, D fall | 252.500 ps | 252.500 ps | 0.000 ps | 12.625 ps |
| hold, D rise | −66.500 ps | −67.000 ps | +0.500 ps (+0.75 %) | 3.350 ps |
| hold, D fall | −204.000 ps | −204.000 ps | 0.000 ps | 10.200 ps |
| min_pulse_width high | 185.000 ps | 185.000 ps (levels 1 and 0: 185.000, 156.500) | 0.000 ps | 9.250 ps |
| min_pulse_width low | 408.000 ps | 408.000 ps (levels 1 and 0: 408.000, 401.500) | 0.000 ps | 20.400 ps |

The run of commit da17bf2 added the four points between grid points, at 0.1733 ns CLK and D transition, on the nine libraries that make's input stamp dates to the sources of ce15f73, which still have the kit's three-point constraint axes. The six grid figures were those of 214b5ae above. ngspice's CLK→Q at 0.1733 ns was 226.79 ps rising and 205.41 ps falling. Three of the four points miss the bound, so the check fails:

| Comparison | Table | ngspice | Error | Bound | Verdict |
|---|---|---|---|---|---|
| setup, D rise | 55.056 ps | 54.500 ps | +0.556 ps (+1.02 %) | 2.725 ps | within |
| setup, D fall | 145.833 ps | 132.500 ps | +13.333 ps (+10.06 %) | 6.625 ps | outside, pessimistic |
| hold, D rise | −38.056 ps | −42.000 ps | +3.944 ps (+9.39 %) | 2.100 ps | outside, pessimistic |
| hold, D fall | −97.556 ps | −91.000 ps | −6.556 ps (−7.20 %) | 4.550 ps | outside, optimistic |

A table value above ngspice's asks for more setup or hold than the cell needs, so it is pessimistic, and one below is optimistic. The 61 ngspice runs (four CLK→Q runs and 57 probes in twelve sessions) took 89.8 s on two cores, outside CI, where the six grid points alone took 56 s.

With the refined constraint axes, the make test run of commit ab7f000 (six cores, outside CI) and the CI run of 7efb871 gave the figures below at tt_vtp_p80. The middle index of each refined axis is no longer 0.5 ns, so the grid points moved, and the points between grid points lie a third of the way along the interval below the middle. ngspice's CLK→Q at the 0.5 fF load was 240.40 ps rising and 217.96 ps falling at 0.255 ns CLK transition, and 255.21 and 231.50 ps at 0.3775 ns.

| Comparison | CLK, D | Table | ngspice | Error | Bound |
|---|---|---|---|---|---|
| setup, D rise | 0.3775, 0.3775 ns | 71.500 ps | 71.500 ps | 0.000 ps | 3.575 ps |
| setup, D rise, between | 0.2958, 0.2958 ns | 65.278 ps | 65.500 ps | −0.222 ps (−0.34 %) | 3.275 ps |
| setup, D fall | 0.3775, 0.255 ns | 153.000 ps | 153.000 ps | 0.000 ps | 7.650 ps |
| setup, D fall, between | 0.2958, 0.1733 ns | 119.556 ps | 119.500 ps | +0.056 ps (+0.05 %) | 5.975 ps |
| hold, D rise | 0.3775, 0.3775 ns | −58.500 ps | −58.500 ps | 0.000 ps | 2.925 ps |
| hold, D rise, between | 0.2958, 0.2958 ns | −52.167 ps | −52.500 ps | +0.333 ps (+0.63 %) | 2.625 ps |
| hold, D fall | 0.3775, 0.255 ns | −111.000 ps | −111.000 ps | 0.000 ps | 5.550 ps |
| hold, D fall, between | 0.2958, 0.2142 ns | −98.444 ps | −98.000 ps | −0.444 ps (−0.45 %) | 4.900 ps |
| min_pulse_width high | 0.255 ns | 149.500 ps | 149.500 ps (levels 1 and 0: 149.500, 130.000) | 0.000 ps | 7.475 ps |
| min_pulse_width low | 0.255 ns | 274.500 ps | 274.500 ps (levels 1 and 0: 274.500, 273.500) | 0.000 ps | 13.725 ps |

All ten were within the bound. The 47 ngspice runs took 106.7 s on six cores. The run of d6d404a, before min_pulse_width low gained its points at the thirds, gave the same nine other figures.

### Constraint axes and the off-grid list

The same run refined the six tables at tt as below. Each table's noise was 0.5 ps, the resolution, because no value of the 42 grid points moved under the second setting, which moved CLK→Q by at most 0.0014 ps.

| Table | Grid | Passes | Points checked against interpolation |
|---|---|---|---|
| setup_rising rise | 10×10 | 5 | 261 |
| setup_rising fall | 13×8 | 5 | 271 |
| hold_rising rise | 10×12 | 5 | 317 |
| hold_rising fall | 14×10 | 5 | 373 |
| min_pulse_width high | 9 | 5 | 24 |
| min_pulse_width low | 8 | 5 | 21 |

No table missed, so the register is in all nine libraries. None of the 576 off-grid points that the eight other corners searched while they were characterised was outside 5 % or 2 ps, and `nuvtro offgrid` then found all 651 points of the list within the bound, with the same figures in the CI run of 7efb871. The error farthest from zero of each table at each corner, in ps, the table less the search, negative where it is optimistic (of two of one size to within a femtosecond, the optimistic one):

| Table | tt | tt_vtn_m80 | tt_vtn_m40 | tt_vtn_p40 | tt_vtn_p80 | tt_vtp_m80 | tt_vtp_m40 | tt_vtp_p40 | tt_vtp_p80 |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising rise | −0.833 | −0.833 | −1.056 | −0.889 | −0.722 | −0.833 | −1.000 | −0.889 | −1.167 |
| setup_rising fall | −4.000 | −3.445 | −3.611 | −4.167 | −3.778 | −3.445 | −3.500 | −3.833 | −4.167 |
| hold_rising rise | −0.667 | −0.333 | +0.444 | −0.556 | −0.611 | −0.500 | +0.500 | −0.333 | −0.667 |
| hold_rising fall | +3.667 | +3.222 | +3.278 | +3.667 | +3.833 | +3.167 | +3.500 | +4.000 | +4.167 |
| min_pulse_width high | −2.000 | −1.833 | −2.000 | −2.500 | −2.667 | −2.167 | −2.167 | −2.333 | −2.500 |
| min_pulse_width low | −4.167 | −3.333 | −3.833 | −4.333 | −5.000 | −3.167 | −3.833 | −4.167 | −4.500 |

The largest against its bound was min_pulse_width high at tt_vtn_m80 and CLK 1.1667 ns, 1.833 ps below the search against a bound of 4.075 ps (0.45 of it). The three named cases at tt read 66.929 ps against 67.000 ps (setup_rising rise at CLK 1.0 ns and D 0.25 ns), 216.000 ps against 216.000 ps (min_pulse_width high at CLK 1.0 ns, now a point of its refined axis) and 3.929 ps against 4.000 ps (hold_rising fall at CLK 0.25 ns and D 0.01 ns).

The refinement took 1,802 searches at tt: 42 on the shipped grid (0.437 CPU seconds each, from neighbours), 42 again under the second setting (0.188 s each, from their values) and 1,718 points checked against interpolation (0.196 s each, from their interpolation), 0.202 s a search in all. Each of the other eight corners searched 481 values at 0.192 to 0.251 s each, 3.3 to 3.9 probes a value, and 72 off-grid points.

### Cost of the constraint searches

We counted the probes of the constraint searches of dfxtp_1 and their CPU time, read from each thread's scheduler statistics, before and after the search moved to the 0.5 ps grid. The earlier search (commit 469568f) ran with a counter added and wrote the same library as without it. Each row is one `nuvtro characterise` at the corner on the same axes. At tt_vtp_p80 it ran on one thread held to one core, twice, alternating with the other search. At tt it ran once on two threads and two cores. The machine was shared with other jobs, so the same run varied by about 10 % in CPU time.

| Corner | Search | Searches | Probes | Solver steps | CPU time |
|---|---|---|---|---|---|
| tt_vtp_p80 | 469568f | 48 | 528 | 485,278 | 89.2 s, 96.9 s |
| tt_vtp_p80 | 214b5ae | 42 | 332 | 291,190 | 55.3 s, 59.0 s |
| tt | 469568f | 48 | 522 | | 43.8 s |
| tt | 214b5ae | 42 | 327 | | 25.9 s |

Both write 42 table values a corner. The earlier search searched both stored levels of each pulse in full, hence 48 searches. Solver steps are accepted and rejected steps together. On the solver of 469568f a value costs 1.32 to 1.40 CPU seconds at tt_vtp_p80 with the new search (1.86 to 2.02 s a search before), and at tt 0.62 s (0.91 s). The figures on the faster solver are in Performance. A probe at tt_vtp_p80 takes about twice the CPU time of one at tt. At tt_vtp_p80 the 22 searches that start with the large step took 6 to 18 probes (9.9 on average), and the 20 that start near took 3 to 10 (5.7). No table value moved by more than 0.375 ps at either corner, so no value needed an ngspice search of its own.

### Counter

`make counter` in the CI run of 39baf55 mapped the counter with each of the nine libraries to the same 41 cells. abc printed its combinational-network line twice for each library and nothing else.

| Corner | dfxtp_1 | lpflow_clkinvkapwr_1 | lpflow_inputiso0n_1 | lpflow_inputiso1p_1 | lpflow_isobufsrc_2 | nand2_1 | Total |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtn_m80 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtn_m40 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtn_p40 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtn_p80 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtp_m80 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtp_m40 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtp_p40 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |
| tt_vtp_p80 | 4 | 18 | 1 | 1 | 1 | 16 | 41 |

The timed paths of the tt map at tt and at tt_vtp_p80, in the same run. OpenSTA's figure is its arrival at the endpoint less its arrival at the startpoint. The worst path arrives at tc at 1.2704 ns at tt and 1.3307 ns at tt_vtp_p80, 0.5 ns of which is the input delay. The register path starts at the rising CLK of _68_ (count[0]) and ends at D of _70_ (count[3]). Every error is OpenSTA against ngspice, and a positive one is pessimistic.

| Corner | Path | Startpoint | Endpoint | OpenSTA | ngspice | Error | Solver | Solver error |
|---|---|---|---|---|---|---|---|---|
| tt | worst | sleep_b | tc | 770.40 ps | 763.56 ps | +0.90 % | 762.81 ps | -0.749 ps |
| tt | register_to_register | _68_ | _70_ | 764.20 ps | 763.28 ps | +0.12 % | 762.61 ps | -0.666 ps |
| tt_vtp_p80 | worst | sleep_b | tc | 830.70 ps | 822.70 ps | +0.97 % | 821.94 ps | -0.754 ps |
| tt_vtp_p80 | register_to_register | _68_ | _70_ | 816.10 ps | 814.55 ps | +0.19 % | 813.86 ps | -0.688 ps |

The aged library slows the worst path by 60.3 ps (7.8 %) in OpenSTA and by 59.1 ps (7.7 %) in ngspice, and the register path by 51.9 ps (6.8 %) and 51.3 ps (6.7 %).

Every stage of the four paths, in the same run. A stage's delay runs from its input's threshold crossing to its output's, and its slew is its output's.

Worst path at tt:

| Stage | Arc | Output | OpenSTA delay | ngspice delay | Error | OpenSTA slew | ngspice slew | Error | Solver delay |
|---|---|---|---|---|---|---|---|---|---|
| iso_en lpflow_inputiso0n_1 | SLEEP_B->X | fall | 151.10 ps | 146.60 ps | +3.1 % | 32.40 ps | 31.42 ps | +3.1 % | 146.48 ps |
| _39_ nand2_1 | B->Y | rise | 83.80 ps | 86.35 ps | -3.0 % | 84.00 ps | 86.59 ps | -3.0 % | 86.26 ps |
| _40_ lpflow_clkinvkapwr_1 | A->Y | fall | 45.50 ps | 43.74 ps | +4.0 % | 28.60 ps | 29.17 ps | -2.0 % | 43.73 ps |
| _41_ nand2_1 | B->Y | rise | 82.30 ps | 82.67 ps | -0.4 % | 84.20 ps | 84.39 ps | -0.2 % | 82.59 ps |
| _42_ lpflow_clkinvkapwr_1 | A->Y | fall | 45.60 ps | 43.00 ps | +6.0 % | 28.70 ps | 28.87 ps | -0.6 % | 42.97 ps |
| _43_ nand2_1 | B->Y | rise | 82.30 ps | 82.67 ps | -0.4 % | 84.20 ps | 84.42 ps | -0.3 % | 82.58 ps |
| _44_ lpflow_clkinvkapwr_1 | A->Y | fall | 45.60 ps | 42.98 ps | +6.1 % | 28.70 ps | 28.86 ps | -0.6 % | 42.95 ps |
| _45_ nand2_1 | B->Y | rise | 67.10 ps | 67.79 ps | -1.0 % | 62.90 ps | 62.34 ps | +0.9 % | 67.70 ps |
| _46_ lpflow_clkinvkapwr_1 | A->Y | fall | 33.10 ps | 31.47 ps | +5.2 % | 19.20 ps | 18.71 ps | +2.6 % | 31.45 ps |
| iso_tc lpflow_isobufsrc_2 | A->X | fall | 134.20 ps | 136.30 ps | -1.5 % | 34.00 ps | 34.38 ps | -1.1 % | 136.09 ps |

Register to register path at tt:

| Stage | Arc | Output | OpenSTA delay | ngspice delay | Error | OpenSTA slew | ngspice slew | Error | Solver delay |
|---|---|---|---|---|---|---|---|---|---|
| _68_ dfxtp_1 | CLK->Q | fall | 217.60 ps | 214.79 ps | +1.3 % | 47.30 ps | 45.35 ps | +4.3 % | 214.63 ps |
| _39_ nand2_1 | A->Y | rise | 82.60 ps | 86.68 ps | -4.7 % | 84.00 ps | 81.26 ps | +3.4 % | 86.60 ps |
| _40_ lpflow_clkinvkapwr_1 | A->Y | fall | 45.50 ps | 43.46 ps | +4.7 % | 28.60 ps | 28.76 ps | -0.5 % | 43.45 ps |
| _41_ nand2_1 | B->Y | rise | 82.30 ps | 82.55 ps | -0.3 % | 84.20 ps | 84.38 ps | -0.2 % | 82.47 ps |
| _42_ lpflow_clkinvkapwr_1 | A->Y | fall | 45.60 ps | 43.00 ps | +6.1 % | 28.70 ps | 28.86 ps | -0.6 % | 42.97 ps |
| _43_ nand2_1 | B->Y | rise | 82.30 ps | 82.64 ps | -0.4 % | 84.20 ps | 84.19 ps | +0.0 % | 82.55 ps |
| _47_ nand2_1 | B->Y | fall | 47.20 ps | 44.86 ps | +5.2 % | 27.40 ps | 26.89 ps | +1.9 % | 44.85 ps |
| _48_ nand2_1 | B->Y | rise | 50.90 ps | 54.99 ps | -7.4 % | 41.30 ps | 42.17 ps | -2.1 % | 54.90 ps |
| _49_ lpflow_clkinvkapwr_1 | A->Y | fall | 34.30 ps | 32.61 ps | +5.2 % | 19.80 ps | 21.22 ps | -6.7 % | 32.59 ps |
| _50_ nand2_1 | B->Y | rise | 47.60 ps | 50.46 ps | -5.7 % | 41.20 ps | 41.84 ps | -1.5 % | 50.38 ps |
| _51_ lpflow_clkinvkapwr_1 | A->Y | fall | 28.40 ps | 27.24 ps | +4.3 % | 15.10 ps | 15.59 ps | -3.1 % | 27.22 ps |

Worst path at tt_vtp_p80:

| Stage | Arc | Output | OpenSTA delay | ngspice delay | Error | OpenSTA slew | ngspice slew | Error | Solver delay |
|---|---|---|---|---|---|---|---|---|---|
| iso_en lpflow_inputiso0n_1 | SLEEP_B->X | fall | 162.00 ps | 157.40 ps | +2.9 % | 33.00 ps | 31.75 ps | +3.9 % | 157.27 ps |
| _39_ nand2_1 | B->Y | rise | 92.40 ps | 95.73 ps | -3.5 % | 91.90 ps | 94.27 ps | -2.5 % | 95.64 ps |
| _40_ lpflow_clkinvkapwr_1 | A->Y | fall | 46.70 ps | 44.32 ps | +5.4 % | 30.00 ps | 29.79 ps | +0.7 % | 44.31 ps |
| _41_ nand2_1 | B->Y | rise | 91.20 ps | 91.74 ps | -0.6 % | 92.20 ps | 92.18 ps | +0.0 % | 91.65 ps |
| _42_ lpflow_clkinvkapwr_1 | A->Y | fall | 46.80 ps | 43.57 ps | +7.4 % | 30.10 ps | 29.50 ps | +2.0 % | 43.55 ps |
| _43_ nand2_1 | B->Y | rise | 91.20 ps | 91.76 ps | -0.6 % | 92.20 ps | 92.21 ps | -0.0 % | 91.66 ps |
| _44_ lpflow_clkinvkapwr_1 | A->Y | fall | 46.80 ps | 43.54 ps | +7.5 % | 30.10 ps | 29.51 ps | +2.0 % | 43.53 ps |
| _45_ nand2_1 | B->Y | rise | 74.40 ps | 75.18 ps | -1.0 % | 68.80 ps | 68.06 ps | +1.1 % | 75.09 ps |
| _46_ lpflow_clkinvkapwr_1 | A->Y | fall | 33.90 ps | 31.94 ps | +6.1 % | 20.20 ps | 19.23 ps | +5.0 % | 31.93 ps |
| iso_tc lpflow_isobufsrc_2 | A->X | fall | 145.20 ps | 147.51 ps | -1.6 % | 35.50 ps | 35.89 ps | -1.1 % | 147.32 ps |

Register to register path at tt_vtp_p80:

| Stage | Arc | Output | OpenSTA delay | ngspice delay | Error | OpenSTA slew | ngspice slew | Error | Solver delay |
|---|---|---|---|---|---|---|---|---|---|
| _68_ dfxtp_1 | CLK->Q | fall | 227.80 ps | 224.97 ps | +1.3 % | 47.50 ps | 45.34 ps | +4.8 % | 224.81 ps |
| _39_ nand2_1 | A->Y | rise | 90.50 ps | 95.46 ps | -5.2 % | 91.90 ps | 87.84 ps | +4.6 % | 95.38 ps |
| _40_ lpflow_clkinvkapwr_1 | A->Y | fall | 46.70 ps | 44.05 ps | +6.0 % | 30.00 ps | 29.30 ps | +2.4 % | 44.04 ps |
| _41_ nand2_1 | B->Y | rise | 91.20 ps | 91.59 ps | -0.4 % | 92.20 ps | 92.17 ps | +0.0 % | 91.50 ps |
| _42_ lpflow_clkinvkapwr_1 | A->Y | fall | 46.80 ps | 43.57 ps | +7.4 % | 30.10 ps | 29.50 ps | +2.0 % | 43.55 ps |
| _43_ nand2_1 | B->Y | rise | 91.20 ps | 91.71 ps | -0.6 % | 92.20 ps | 91.96 ps | +0.3 % | 91.63 ps |
| _47_ nand2_1 | B->Y | fall | 48.40 ps | 45.65 ps | +6.0 % | 28.20 ps | 27.23 ps | +3.6 % | 45.63 ps |
| _48_ nand2_1 | B->Y | rise | 56.30 ps | 61.00 ps | -7.7 % | 45.10 ps | 45.51 ps | -0.9 % | 60.92 ps |
| _49_ lpflow_clkinvkapwr_1 | A->Y | fall | 35.30 ps | 33.05 ps | +6.8 % | 20.40 ps | 21.32 ps | -4.3 % | 33.03 ps |
| _50_ nand2_1 | B->Y | rise | 52.60 ps | 55.79 ps | -5.7 % | 45.10 ps | 45.43 ps | -0.7 % | 55.71 ps |
| _51_ lpflow_clkinvkapwr_1 | A->Y | fall | 29.20 ps | 27.70 ps | +5.4 % | 15.80 ps | 15.86 ps | -0.4 % | 27.69 ps |

- The stage delays are off by up to 7.7 % and the stage slews by up to 6.7 %. OpenSTA is pessimistic on the inverters and the NANDs' falling outputs, by up to 7.5 %, and optimistic on the NANDs' rising outputs, by up to 7.7 % (_48_ B->Y at tt_vtp_p80). These cancel along each path to within 1 %.
- The solver's path delays are 0.67 to 0.75 ps short of ngspice's, against the gate's 10 or 11 ps (1 ps a stage).
- The loads' outputs carry their own nets' pin capacitance (design review S1). With them open, in a trial of 0aa2817 on libraries with the same tables, ngspice ran 1.1 to 1.4 % slower on the four paths and the NANDs' rising slews up to 8.5 % slower.

### Chain and pin capacitance

The four definitions were run at commit fcf27da, which carried them behind a `--capacitance` option of `nuvtro characterise` that the next commit removed. Each was built and timed with `make BUILD=build/cap/DEF CAPACITANCE=DEF chain`, with `build/cap/DEF/devices` linked to the device-table cache. The timing tables of the four libraries are identical, and only their capacitance lines differ. `make chain` at commit a6ac526, which holds the kept definition only, gives the whole column again to the last digit.

Capacitances written to the library, in fF:

| Pin | Edge | whole | window | threshold | ramp |
|---|---|---|---|---|---|
| clkinvkapwr_1 A | rise | 2.4527 | 2.3265 | 2.5580 | 2.2798 |
| clkinvkapwr_1 A | fall | 2.4524 | 2.1332 | 1.7672 | 2.1206 |
| nand2_1 A | rise | 2.0567 | 1.7904 | 1.8965 | 1.7728 |
| nand2_1 A | fall | 2.0567 | 1.7937 | 1.6276 | 1.7655 |
| nand2_1 B | rise | 2.0294 | 2.0099 | 1.9503 | 1.9233 |
| nand2_1 B | fall | 1.9989 | 1.7830 | 1.6372 | 1.7572 |

Stage errors of OpenSTA against ngspice, in %, delay and slew for each definition. The edge is the stage's output edge.

| Stage | Cell and pin | Edge | whole delay | whole slew | window delay | window slew | threshold delay | threshold slew | ramp delay | ramp slew |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | clkinvkapwr_1 A | fall | +12.91 | −2.15 | +6.42 | −8.48 | +0.05 | −14.37 | +5.97 | −8.92 |
| 1 | clkinvkapwr_1 A | rise | +1.57 | +1.42 | −1.63 | −2.58 | +1.12 | +0.86 | −2.15 | −3.23 |
| 2 | nand2_1 A | fall | +15.40 | −3.16 | +6.25 | −12.96 | −1.70 | −23.75 | +5.73 | −13.37 |
| 2 | nand2_1 A | rise | −7.12 | −7.38 | −11.39 | −11.41 | −8.21 | −3.99 | −12.46 | −12.90 |
| 3 | clkinvkapwr_1 A | fall | +2.54 | −11.47 | −4.70 | −20.10 | −7.32 | −24.67 | −5.69 | −21.09 |
| 3 | clkinvkapwr_1 A | rise | −12.20 | −19.39 | −17.17 | −22.01 | −19.84 | −20.27 | −18.46 | −23.90 |
| 4 | nand2_1 B | fall | +9.74 | −0.33 | +1.56 | −11.00 | −6.58 | −23.11 | +0.78 | −11.48 |
| 4 | nand2_1 B | rise | −11.18 | −5.11 | −15.42 | −8.87 | −12.25 | −1.98 | −16.49 | −10.26 |
| 5 | clkinvkapwr_1 A | fall | −6.38 | −9.84 | −7.86 | −10.77 | −5.14 | −9.06 | −8.40 | −11.11 |
| 5 | clkinvkapwr_1 A | rise | −14.69 | −15.40 | −18.31 | −15.85 | −22.43 | −16.36 | −18.48 | −15.87 |

The choice goes to the smallest worst stage delay error, then to the smallest RMS of the stage delay errors. The slew figures and the path are shown for comparison.

| Figure | whole | window | threshold | ramp |
|---|---|---|---|---|
| worst stage delay error | +15.40 % | −18.31 % | −22.43 % | −18.48 % |
| RMS stage delay error | 10.43 % | 10.80 % | 11.14 % | 11.34 % |
| worst stage slew error | −19.39 % | −22.01 % | −24.67 % | −23.90 % |
| RMS stage slew error | 9.69 % | 13.54 % | 16.42 % | 14.37 % |
| path, input rising (ngspice 335.33 ps) | 325.74 ps | 310.33 ps | 311.85 ps | 307.48 ps |
| path, input falling (ngspice 271.13 ps) | 268.88 ps | 254.04 ps | 244.87 ps | 252.30 ps |

`cargo test --release --locked --test charge` at commit bf583e8, with the seven-cell library that `make` built there, read back the rise and fall capacitance of all eleven input pins within 0.05 % of ngspice's charge over swing on the same deck. The largest differences were −0.042 % on inputiso0n_1 SLEEP_B rising (1.0716 fF written, 1.0720 fF in ngspice) and +0.037 % on isobufsrc_2 A falling (1.0905 fF written, 1.0901 fF in ngspice).
