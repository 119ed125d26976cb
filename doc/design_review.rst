Design review
=============

The rows below are the failing cases found against the plan, with the fix that the design carries and the test or run that covers each. R1 to R10 come from the review of the architecture. C1 to C3 come from a second reading of the plan and the specification, and each was checked against what is built here. D1 to D4 were found while the first cells were built, where the kit or ngspice did not behave as the plan assumed. E1 to E6 come from one fresh review of those departures, with its own simulations. F1 to F6 were found while the five other lpflow cells, the class statistics and the chain were built. G1 and G2 were found while the eight shift corners, the shift-physics check and its faults were built, and G3 to G6 come from one fresh review of that work, with its own solver and ngspice runs. H1 to H4 were found while dfxtp_1 was built at the nine corners, and H5 and H6 come from one fresh review of that work, with its own solver, ngspice and OpenSTA runs. L2, L3, P2 and P3 are the rows of the same names in the review of the plan's next steps that the speed repair answers. J1 to J7 are the departures of the speed repair from the plan, and K1 to K5 come from one fresh review of them, with its own solver and ngspice runs. L1, L4, P1 and P7 are the rows of the same names that the constraint repair answers, and it brings H5, C2, F5 and P2 up to date. M1 to M6 are the departures of that repair from the plan, and N1 to N6 come from one fresh review of it, with its own solver, ngspice and OpenSTA runs. P5 is the row of that name that the isolated counter answers, Q1 to Q7 are the counter's departures from the plan and what was found while building it, and S1 to S7 come from one fresh review of its path deck writer and gate, with its own solver, ngspice and OpenSTA runs. T1 is a false statement of the method note. A row whose part is not built yet names the pending row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Device tables too narrow for the flip-flop's off transmission gates (p·Vgs down to −1.88 V) and for bootstrapped or undershooting nodes of fast edges, so runs fail.
     - high
     - Axes p·Vgs −2.4 to 2.4 V, p·Vds 0 to 2.6 V, p·Vbs −2.6 to 0.6 V. A converged bias outside a table fails the run with the device and bias named.
     - ``tests/range.rs`` runs the seven combinational cells at the fastest slew and least load, and dfxtp_1's capture transient (both stored levels) and both CLK→Q edges at its fastest CLK slew and least load, at tt and ±80 mV inside the tables, and shows the failure outside them. ``register_special_nfets_get_their_own_tables`` in the same file. ``table_range_holds_the_stated_axes`` in ``tests/device.rs``.
   * - R2
     - A shift-physics rule that a PFET shift always slows the pull-up edge more fails correct multi-stage cells and slow-slew entries.
     - high
     - Edge rule on single-stage arcs at the fastest slew and middle load only. Multi-stage cells judged by the mean of rise and fall.
     - ``nuvtro physics`` (``make physics``) in CI on the nine libraries, its tests in ``src/physics.rs`` and ``tests/physics.rs``, and signoff's faults check with shift_wrong_device_type and shift_sign_inverted.
   * - R3
     - Solver error and Liberty interpolation error each took the whole 5 % or 2 ps, so a table could fail between grid points.
     - high
     - Solver gate at 2.5 % or 1 ps, midpoint refinement at 2 % or 0.8 ps, repeated for at most four passes.
     - ``nuvtro unseen`` on ``tests/cases/unseen_points.csv`` in CI, and signoff's arcs check between grid points.
   * - R4
     - CI budget on 2 cores was exceeded by per-fault re-characterisation.
     - high
     - Budget in core-minutes, heavy steps on the solver, ngspice on fixed samples only.
     - Wall time per step printed by ``make test`` on every CI run.
   * - R5
     - The 4mtf-to-2mtf fault could not fail the equation 1a check as first planned.
     - high
     - The check reads D_c = 1/(4nmf) − d_NAND/(2n).
     - Not built yet: ``rings:oscillators``, ``faults:ring_2mtf``.
   * - R6
     - The locked pending list, with no tt library, made signoff error, and a corner without a library left rows under which nothing failed.
     - medium
     - The first landing writes a tt library with cells. ``*/CORNER/present`` rows are dropped while their corner has no library, and are restored, narrowed to the cells still missing, once it has one. With dfxtp_1 built, no such row is left.
     - ``signoff run signoff/nuvtro.toml`` in CI.
   * - R7
     - The CI ring set left out the rings that the derate Tcl, sensitivities and ranking read.
     - medium
     - A fixed CI ring set matched to its readers.
     - Not built yet: ``rings:oscillators``, ``rings:derate_tcl``, ``chart:sensitivity_ranking``.
   * - R8
     - dfxtp_1 has no DC truth table, so its Liberty would lack the ff group and Yosys could not map the counter.
     - medium
     - The ff group and clock attributes are read from the shipped Liberty and checked with a capture transient at every corner.
     - ``yosys_maps_a_register_to_dfxtp_1_from_the_written_library`` in ``tests/liberty.rs``. The capture check in ``nuvtro axes`` and ``nuvtro characterise``, and its failures on edited netlists in ``tests/register.rs``. Not built yet: ``counter:mapped_and_timed``.
   * - R9
     - ngspice aborts aged benches at the stop time ("timestep too small") when TMAX is free.
     - medium
     - Every deck template sets TMAX (10 ps).
     - ``tests/tmax.rs`` runs one aged bench in ngspice over a range of stop times.
   * - R10
     - ngspice's BSIM4 charges are intrinsic only, so tables of them miss 29 % of the gate charge, and the default gmin shows as false leakage.
     - high
     - Terminal charges add the overlap charges and the integrated junction charges, with the PFET sign restored. Sweeps run with gmin 1e-15.
     - ``step_charges_match_ngspice`` in ``tests/device.rs`` (gate charge of clkinvkapwr_1 within 1 % of ngspice), and ``tests/charge.rs`` (input and ground charge of a step, solver against ngspice, within 1 %).
   * - C1
     - The derate Tcl gives nand2_1 and dfxtp_1 no value, so a register-to-register path keeps fresh delays and setup under the Tcl.
     - high
     - The Tcl must carry delay and check derates for every library cell, those of nand2_1 and dfxtp_1 taken from their aged and fresh tables and labelled so, and the counter must be timed with the Tcl as well as with the aged library.
     - Not built yet: ``rings:derate_tcl``, ``counter:mapped_and_timed``.
   * - C2
     - Aged setup, hold, pulse width, leakage and internal power have no independent check, so a swapped rise and fall constraint ships.
     - high
     - One ngspice comparison for each kind at one aged corner: setup and hold for both D edges, min_pulse_width, leakage and internal power.
     - ``nuvtro constraints`` (``make constraints``) runs setup and hold for both D edges and min_pulse_width high and low of dfxtp_1 at tt_vtp_p80 in ngspice, each at the middle of its table, and setup and hold of both D edges at one point between grid points, within 5 % or 2 ps. Its unit tests are in ``src/constraints.rs``. In the make test run of commit ab7f000 all ten were within, the largest error −0.444 ps (Method, Results). Not built yet: ``liberty:leakage_and_power``.
   * - C3
     - Device tables and libraries were reused after a kit or code change, because the cache key hashed the sweep deck alone and make targets ignored the code.
     - medium
     - The table key hashes the sweep deck, every model file that the tt section pulls in, the spinit, the ngspice version and the table code with its raw reader and quantity order. make results depend on one stamp of the sources' hash and ``nuvtro fingerprint`` (models, cell SPICE, tt Liberty, LEF, Verilog, ngspice version), rewritten only when it changes.
     - ``cache_key_follows_model_files_and_spinit`` in ``tests/device.rs``. The make stamp has no test of its own; a second ``make`` remade nothing and a touched source without a change remade only the binary.
   * - D1
     - The hvt PFET uses capmod 2 with cgsl and cgdl nonzero, so its overlap capacitance moves by 7 % over the sweep (6.15e-17 to 6.62e-17 F on the 0.84 µm device, in the first table sweep of ``make``, which then stopped on its constant-overlap check). A constant overlap charge would be wrong there.
     - high
     - Overlap and junction charges are integrated from ngspice's cgso, cgdo, cgbo, capbd and capbs over their own voltage, and each sweep point must match its profile.
     - ``step_charges_match_ngspice`` and the profile tests in ``src/device.rs``.
   * - D2
     - The kit's transistors have internal source and drain resistances, so the internal Vgs of a 0.65 µm NFET at 0.5 mA is 70 mV below the terminal value (ngspice operating point of that device during the sweep work). Overlap and junction charges taken at terminal voltages would be off at high current.
     - medium
     - The charges are evaluated at the internal biases that ngspice reports, and the profiles run 0.2 V past the table ranges.
     - ``step_charges_match_ngspice``.
   * - D3
     - A charge kink where the table's one-sided slopes meet at the drain and source exchange (p·Vds = 0) made the step-size control halve the step down to roundoff, so arc runs of clkinvkapwr_1 failed near the output's Miller bump.
     - high
     - The truncation-error test allows a charge floor of 1e-20 C besides the current-based tolerance, and lte_reltol is 1e-4.
     - ``time_step_error_is_small`` in ``src/solver.rs`` and the unseen-point gate.
   * - D4
     - ngspice's default chgtol of 1e-14 C is loose for femtocoulomb nodes. In ngspice runs of the clkinvkapwr_1 bench (16.7 ps input ramp, 1.3 fF), the falling transition was 14.5 ps with default options and 13.0 ps with reltol 1e-5, chgtol 1e-18 and trtol 0.5.
     - high
     - Every deck uses ``.options gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1`` and ``.temp 25``, which gave 13.02 ps and a delay within 0.01 ps of the tighter run in the same comparison.
     - The unseen-point gate compares against ngspice run with these options.
   * - E1
     - Each cell and shift is refined on its own, so the shift libraries get other axes (clkinvkapwr_1 A→Y is 13×15 at tt, 14×16 at tt_vtp_p80 and 13×14 at tt_vtn_p80 in the review's runs), and derates cannot divide entry by entry.
     - high
     - ``nuvtro axes`` refines each arc once over tt and the four ±80 mV corners together. A midpoint that misses at any of the five joins the axis of all, which gives the union of what each corner needs and also holds every midpoint at all five on the final grid. Every corner is then simulated on those axes. An axes miss leaves the cell out at every corner.
     - ``corners_refined_together_share_their_axes`` and ``worst_miss_names_its_corner_in_either_order`` in ``src/characterise.rs``, ``cell_whose_axes_missed_is_left_out_at_every_corner`` in ``src/flow.rs``, the axes test of ``nuvtro physics``, and signoff's arcs check at the nine corners in CI (891 of 891 items in the run of cb75fd5). The fresh review simulated every midpoint and centre of the written grids at the five refined corners (26,040 points), and none missed 2 % or 0.8 ps.
   * - E2
     - Characterisation costs more than the plan's 4 core-minutes: clkinvkapwr_1 took 10.8 to 20.7 CPU-seconds an arc and corner, nand2_1 29 s at tt, so eight cells at nine corners would pass the CI budget.
     - medium
     - The ±40 mV corners are simulated on the shared axes of E1 alone, and the five refined corners reuse the grid points that refinement made. Characterisation still costs far more than the plan's 4 core-minutes: 1135 s on 2 cores for seven cells at nine corners, and the whole CI 39 min, in the run of cb75fd5. The fresh review simulated every midpoint and centre of the written grids at the four ±40 mV corners (20,832 points). None missed 2 % or 0.8 ps, and the worst came to 0.970 of that bound.
     - CI step times printed by ``make test``, and signoff's arcs check between grid points at all nine corners.
   * - E3
     - Stamps named by the source hash piled up, so going back to earlier sources found an old stamp and kept results made by other sources.
     - medium
     - One stamp file, rewritten only when its content changes.
     - ``make`` runs after an edit and after a touch without a change.
   * - E4
     - The make stamp ignored the kit and ngspice, so a kit update at the same path kept the old libraries.
     - medium
     - ``nuvtro fingerprint`` joins the stamp.
     - As C3.
   * - E5
     - The table key hashed device.rs and the sweep template but not the raw reader or the quantity order, so a fix there would reuse old tables.
     - low
     - Both files join the table code hash.
     - As C3.
   * - E6
     - ngspice cost is set by sessions (8.8 CPU-seconds to load the models) more than by transients, so grouping the unseen points by cell, corner and output grows with the cells.
     - low
     - One session a cell, output and shifted type (27 for the 792 points, 81 before), whose shift sources are altered between corners once ``netlist::shift_sources`` finds that the two netlists differ in nothing else. Taken up with the speed repair, row J5.
     - Unseen-point timing line in CI, ``tests/unseen_sessions.rs``.
   * - F1
     - lpflow_isobufsrc_2 pulls X up through two PFETs in series (SLEEP, then the inverted A). The pull-up trace looked only at PFETs that touch the output, so the cell stopped with "no PFET connects X to a supply".
     - medium
     - The trace walks PFET channels from the output until it reaches a supply port, and fails when it reaches two.
     - ``pull_up_traced_through_a_series_stack`` and ``pull_up_from_two_supplies_fails`` in ``src/characterise.rs``. signoff's liberty check on isobufsrc_2 at tt.
   * - F2
     - The five-stage chain of ``tests/cases/chain`` misses ngspice per stage by up to +15.4 % in delay and −19.4 % in slew, with the signs alternating, although each arc alone matches ngspice within 0.7 % and the whole path within 2.9 %. rise_capacitance and fall_capacitance are equal to 0.02 % on clkinvkapwr_1 A.
     - medium
     - None within a single NLDM capacitance. Three per-edge definitions (charge in the input's 20 to 80 % window, charge up to its 50 % crossing, charge over the driver ramp) were tried against the whole-run charge, and each made the worst and the RMS stage delay error larger, so the whole-run charge stays. Stage 5 drives only its lumped 5 fF and still comes out 14.7 % short on its rising edge, because its input is a gate output and not the ramp the tables were made with. A receiver model with more than one capacitance would be the next step.
     - ``make chain`` in CI, a score and not a gate. The tables of every definition are in doc/method.md under Results.
   * - F3
     - The unseen report divided the error by the signed ngspice value, so a negative delay printed its relative error with the wrong sign.
     - low
     - The relative error divides by the magnitude.
     - ``relative_error_keeps_its_sign_on_a_negative_delay`` and ``report_columns_hold_their_own_figures`` in ``src/unseen.rs``.
   * - F4
     - With seven cells the whole tt library is 134 kB, too large for the committed sample to be read as a diff.
     - low
     - make merges the two sample cells (clkinvkapwr_1 and nand2_1) from their own fragments into ``build/lib/sample``, and [[rebuilt]] compares the committed sample with that merge.
     - signoff's rebuilt check in CI.
   * - F5
     - The class statistics read signoff's reference table, which a later characterisation leaves stale.
     - low
     - ``nuvtro reference`` fails when the library is newer than that table, and when the table is missing.
     - ``table_older_than_the_library_fails``, ``missing_table_or_library_fails`` and ``reference_command_refuses_a_stale_table_and_writes_nothing`` in ``tests/reference.rs``.
   * - F6
     - The unseen list grows from 198 to 726 points in 63 ngspice sessions (seven cells at nine shifts), so the gate is the largest step after the build.
     - low
     - No change, as for E6.
     - Unseen-point timing line in CI.
   * - G1
     - signoff's faults check copies the checkout, and make set ``CARGO_HOME`` inside the copy. cargo then saw every registry crate at a new path and rebuilt them all, 2 min 36 s for one fault on 6 cores.
     - medium
     - make and ``.ci/run`` export ``CARGO_HOME`` as the checkout's absolute path, and the copy inherits it, so only our crate is rebuilt (38 s on 2 cores). The README says to run signoff through make.
     - The faults step of signoff in CI (147 s for the three faults in the run of cb75fd5).
   * - G2
     - The single source stamp remakes every result in a fault copy, because the patch changes the sources, so each fault would characterise every cell again.
     - medium
     - A fault build holds the stamp old (``make -o build/stamp/inputs``) and deletes the one target it must remake. Results take the binary as an order-only prerequisite, so the patched binary is built before them.
     - signoff's faults check in CI. Each build log shows one cell at one corner remade.
   * - G3
     - The refined corners reused their grid points by the netlist's digest alone. A scratch patch that made every delay 1.5 times too long, built as a fault is, left clkinvkapwr_1 at tt_vtp_p80 byte-identical, so a fault in the solver, bench or measurement at tt or ±80 mV would have been hidden.
     - medium
     - The points file also carries the digest of the binary that made it, and points are reused only when both digests match.
     - ``points_read_back_to_the_same_bits`` and ``garbled_points_fail`` in ``src/axes.rs``. The pfet_arc_rise_fall_swapped build in CI simulates every point again under its patched binary.
   * - G4
     - A netlist writer that shifts only the transistors whose gate is a port passed the shift-physics check. clkbufkapwr_8 at tt_vtn_p80 got 2 sources of 10, with derates 1.1406 (rise) and 0.9981 (fall) against the correct 1.0971 and 1.0274. The writer's tests covered nand2_1, an inverter and a fixture only.
     - medium
     - A test over every cell of the library at every shift corner requires one source of the corner's value, oriented to weaken the device, on each transistor of the shifted type, and none on the other type.
     - ``every_transistor_of_the_shifted_type_gets_one_source`` in ``tests/netlist.rs``. It fails under both planted netlist faults and under the port-only writer, each tried once on a scratch edit.
   * - G5
     - The shift-physics rules break at slow slews and small loads of a correct build, where the tt delay is a few picoseconds or negative (80 edge-rule and 377 mean-rule entries over the whole grids; clkinvkapwr_4 at tt_vtn_p40, 1.5 ns and 0.5 fF, has a fall derate of −1.03). The middle point is taken on the refined axis, so a change of refinement moves the point that is judged.
     - low
     - None. The rules are judged where the plan places them, and hold there with the smallest margins 0.041 on the edge rule (clkinvkapwr_1 at tt_vtn_m40) and 0.0265 on the mean rule (clkbufkapwr_8 at tt_vtp_m40). Entries outside the derate Tcl's values belong to the study.
     - ``nuvtro physics`` in CI. The scan of every grid point was a scratch run of the review and was not kept.
   * - G6
     - The plan's edge rule names the inverters and nand2_1 at positive shifts. The check takes single-stage arcs from the netlist's channel-connected region, which adds lpflow_isobufsrc_2 SLEEP→X, and applies the mirrored rule (below 1 and below the other edge) at negative shifts.
     - low
     - Kept, because it judges more arcs and corners by the same physics. Every rule holds on all eleven arcs at the eight shift corners.
     - ``nuvtro physics`` in CI (128 rows in the run of cb75fd5). ``single_stage_arcs_of_kit_cells`` in ``tests/physics.rs`` and ``second_stage_is_not_single_stage`` in ``src/physics.rs``.
   * - H1
     - The flip-flop's DC point is bistable. With no initial condition the solver settled the same CLK→Q deck with Q low at tt and with Q high at tt_vtn_p80, so the level stored before the clock edge was chance.
     - medium
     - Every register run starts with CLK low and an ``.ic`` on the node that drives Q, read from the netlist, which ngspice reads from the same deck.
     - The capture check at every corner. The unseen CLK→Q points, whose ngspice waveforms all start at the other rail.
   * - H2
     - Arc runs ran to a stop sized for the largest load (12.1 ns for clkinvkapwr_1 at 10 ps and 0.191 pF, whose edge is measured by 1.6 ns), so characterisation took 19 to 22 of CI's 60 minutes on two cores before dfxtp_1 was added.
     - medium
     - The solver ends an arc run at the first kept point by which the input and the output's last slew threshold have been crossed. Its steps depend only on the past, so the kept points are those of the full run. A constraint run ends in the same way at the first kept point that shows Q's threshold crossing late or missing, where its verdict is already a failure. Pin capacitance runs and constraint runs that make their Q edge in time go to their stop.
     - ``tests/early_stop.rs`` (delay and transition of clkinvkapwr_1 bit for bit at the four corners of its grid) and the solver's own tests. The nine libraries of the seven combinational cells built with it were byte-identical to those built without it. ``probe_cut_at_its_deadline_keeps_the_verdict`` in ``tests/register.rs`` (dfxtp_1 at tt, setup and hold probes just inside and just past the limit, cut against full runs).
   * - H3
     - At slow CLK transitions the least working high pulse is shorter than the clock edge (186 ps at 0.5 ns and 216 ps at 1.5 ns at tt, against edges of 833 ps and 2.5 ns), and at tt_vtn_m80 the cell stored a 0 with a pulse of width 0, which peaks at half the swing. The search took that as a failure and stopped the flow.
     - medium
     - A pulse shorter than its edges is clipped to the lower edge. A width never goes below 0, and a level that is still stored at 0 takes 0.
     - Pulse tests in ``src/bench.rs``, ``floor_limits_the_search`` in ``src/register.rs``, and signoff's pulse items, which work at the table value and are disturbed 30 % short of it at the first CLK transition.
   * - H4
     - The capture check passes a netlist with one feedback transistor of the slave latch removed, because the floating slave node keeps its charge through the 1 ns that the check runs after the falling edge.
     - low
     - None. The check shows that the cell stores and holds over the length of its run. A dynamic hold would show only in runs of microseconds, and the kit's netlist has its feedback.
     - The probe was a scratch test and was not kept.
   * - H5
     - OpenSTA interpolates the constraint tables on the kit's three-point axes, and between points they grant less margin than the cell needs. At tt, setup_rising rise at CLK 1.0 ns and D 0.25 ns reads 57.62 ps against 67.00 ps searched there, and in the review's ngspice probes (scratch runs, not kept) the capture fails outright at 57.62 ps. min_pulse_width high at CLK 1.0 ns reads 201.09 ps against 215.47 ps.
     - high
     - Closed by L1: the constraint axes are refined (M1), and both cases are in the off-grid list, where they pass and their pending rows are gone.
     - ``nuvtro offgrid`` in CI. In the make test run of commit ab7f000 the setup case read 66.93 ps against 67.00 ps searched, and min_pulse_width high at CLK 1.0 ns, now a point of its refined axis, 216.00 ps against 216.00 ps.
   * - H6
     - A search result could be some zeptoseconds off zero, and the library printed it in full (hold_rising rise at tt_vtn_m80, −3.8e-21 s).
     - low
     - Constraint values are written to the attosecond.
     - ``constraint_values_to_the_attosecond`` in ``src/flow.rs``.
   * - L2
     - With EN low the solver found no DC point of a ring of 24 clkinvkapwr_4 stages plus nand2_1 in 5000 iterations, because it scaled the whole Newton update by its largest node step. ngspice's ``op`` solves it at once.
     - high
     - In DC each node's update is limited to 0.2 V on its own (the transient still scales the whole update). K1 adds adaptive gmin and source stepping.
     - ``tests/ring_dc.rs``: the rings of clkinvkapwr_4 at n = 12 FO1, clkbufkapwr_8 at 16 stages FO1 and clkbufkapwr_8 at n = 12 FO3 against ngspice's ``op`` on every node within 1 mV, and the DC point of all 36 rings of the six cells, three loads and n = 12 and 25 at tt.
   * - L3
     - The planned CI rings would take about 53 core-minutes in the solver against 10 in the plan, with 37 % of the steps rejected.
     - high
     - J1 to J3, and ``make bench``, which runs fixed arc, register and ring decks in the solver and in ngspice one transient at a time.
     - ``make bench`` (Method, Performance): the n = 12 FO1 rings of clkinvkapwr_1 and clkbufkapwr_8 took 4.17 s and 12.84 s against 32.82 s and 82.44 s on the solver of 469568f, with 14.6 % and 10.9 % of their steps rejected. CI step times on two cores.
   * - P2
     - The refined constraint axes need 1,400 to 1,750 searches at about 1.3 core-seconds each, four times the budget's constraint row.
     - high
     - Searches on a 0.5 ps grid from their neighbours' values with a 1 ps first step, probes steered by the push-out of working values, failing probes cut at their deadline (J4), and the solver of J1 to J3. Refinement at tt alone, the stated fallback (M1), midpoints searched from their interpolation, and the other corners from tt's values (M4).
     - The log lines of ``nuvtro constraint-axes`` and ``nuvtro characterise`` for dfxtp_1 give the searches and their CPU time. In the make test run of commit ab7f000 the refinement at tt took 1,802 searches at 0.202 CPU-seconds each, and each other corner 481 searches at 0.192 to 0.251 (Method, Performance). CI step times on two cores.
   * - P3
     - Fewer refinement points was named as a speed lever, but the midpoints and centres that are never written are the only proof of the 2 % or 0.8 ps interpolation share.
     - medium
     - None is dropped. The flow prints, and each axes file holds, the count of midpoints and centres held over the five refined corners for every arc.
     - ``every_midpoint_and_centre_of_the_final_grid_is_simulated_and_counted`` in ``src/characterise.rs`` and ``tests/axes_held.rs``, which holds the count in every cell's axes file against its final grid at five corners.
   * - L1
     - hold_rising fall_constraint of dfxtp_1 at tt, CLK 0.25 ns, D 0.01 ns, read between the kit's three points, gave −8.8 ps where the search gives +4.67 ps, so OpenSTA met a D edge at the clock edge that fails in ngspice. Most points between the grid missed 5 % or 2 ps at every corner probed, many on the optimistic side.
     - high
     - Each constraint table refined on its own axes by the arc rule, with the noise term of P1 (M1, M2). A fixed off-grid list at tt and the four ±80 mV corners, checked in CI, with the review's case and the two H5 cases in it. Tables that miss are left out.
     - ``nuvtro offgrid`` (``make offgrid``) in CI, its tests in ``src/offgrid.rs``, and ``committed_constraint_points_match_their_generator`` in ``tests/points.rs``. In the make test run of commit ab7f000 all 651 points were within the bound, the review's case read 3.93 ps against 4.00 ps searched, and the worst optimistic error was −5.00 ps (min_pulse_width low at tt_vtn_p80, against a bound of 22.4 ps).
   * - L4
     - A ``misses:`` row for a hold table with one entry doubled let ``nuvtro constraints`` and ``nuvtro pending`` pass while the table shipped.
     - medium
     - A ``misses:NAME`` row stands for the table that NAME names and is accepted only while the written library leaves that table out, in ``nuvtro constraints``, ``nuvtro offgrid`` and ``nuvtro pending``. A name that stands for no table fails.
     - ``listed_miss_whose_table_is_written_fails`` and ``table_left_out_passes_only_when_listed`` in ``src/constraints.rs``, ``listed_miss_with_its_table_written_fails`` and ``listed_miss_with_its_table_left_out_passes`` in ``src/pending.rs``, ``listed_miss_passes_only_with_its_table_left_out`` in ``src/offgrid.rs``.
   * - P1
     - A refinement at 2 % or 0.8 ps cannot settle where a roundoff-level change moves an entry by more than that, so noise alone would add points until the last pass.
     - high
     - Each table's shipped grid is searched again under a second step setting, and a midpoint joins its axis only past twice that noise (M2). The off-grid gate keeps 5 % or 2 ps.
     - The noise lines of ``nuvtro constraint-axes`` (0.5 ps, the resolution, for every table at tt in the make test run of commit ab7f000, where no value moved) and ``table_off_by_noise_alone_settles_in_one_pass`` in ``src/characterise.rs``.
   * - P7
     - Transition was the trip-point time times slew_derate_from_library, where Liberty divides. With both kits' derate of 1 no figure changed, and the test with a 0.5 derate asserted the wrong rule.
     - low
     - Divided, in the measurement and the chain. The driver ramp reads the normalized driver waveform, whose index is already in the library's units.
     - ``unsymmetric_header_thresholds_on_both_output_edges`` in ``tests/bench.rs`` with hand values for the 0.5 derate, ``transition_is_the_trip_point_time_over_the_derate`` in ``src/bench.rs``, and a nand2_1 library at tt that stayed the same byte for byte.
   * - M1
     - Refining the constraint tables over tt and the four ±80 mV corners together, as planned, takes about five times the 1,802 searches of tt, which CI on two cores does not afford beside the rest of the flow.
     - medium
     - The stated fallback. The tables are refined at tt, and each other corner is held to its part of the off-grid list while it is characterised. A table that misses there leaves the register out at that corner (N2).
     - The off-grid lines of ``nuvtro characterise`` at the eight corners that were not refined, and ``nuvtro offgrid`` in CI.
   * - M2
     - The second solver setting of the noise measure moves no constraint value at tt, because every value lies on the search's 0.5 ps grid, so a measured noise of 0 would leave the refinement with 0.8 ps against values that are rounded by up to 0.5 ps.
     - medium
     - The noise is the largest difference between the two settings, and never below the search's resolution. With twice 0.5 ps the bound's floor is 1 ps.
     - The noise lines of ``nuvtro constraint-axes``, and the refinement at tt, which settles every table within its four added passes.
   * - M3
     - Rise and fall tables of one timing group on shared axes grew to 13×12 at tt, because each table's misses add points to the other.
     - low
     - Each table has its own index, as Liberty allows. The 481 values a corner are the sum of the six grids.
     - ``nuvtro constraint-axes`` output and ``build/axes/sky130_fd_sc_hd__dfxtp_1.constraints``.
   * - M4
     - In a trial before this change, the 477 searches a corner from neighbours' values took 6.1 to 9.7 probes each at the eight corners that were not refined.
     - low
     - A corner that was not refined starts each search from tt's value plus the plane of the differences at its neighbours. That sets the cost and never the value.
     - ``guesses_from_another_corner_take_the_plane_of_the_differences`` in ``src/flow.rs``. 3.3 to 3.9 probes a value in the make test run of commit ab7f000.
   * - M5
     - A setup probe of dfxtp_1 at tt_vtp_p80 (212.5 ps, CLK 0.0406 ns, D 0.255 ns) failed the transient: its CLK and D corners fell 0.6 as apart, the step between them was too short for Newton to meet abstol against the companion currents' roundoff, and halving made it worse.
     - high
     - Source corners within 5e-5 of TMAX are one breakpoint, as in SPICE without code models.
     - ``corners_closer_than_the_merge_share_of_tmax_are_one`` in ``src/solver.rs``, and the characterisation at every corner.
   * - M6
     - The arc rule checks midpoints alone, which N1 showed too weak for a table over one axis.
     - medium
     - A pulse width table is also checked at the thirds of each interval. The two-axis tables keep the arc rule, and the review's scans along their grid lines at every corner held.
     - ``table_over_one_axis_that_bends_near_an_end_gains_points`` in ``src/characterise.rs``.
   * - N1
     - min_pulse_width low is flat up to about 0.04 ns and then straight, so its chord over 0.01 to 0.5 ns crossed it near the midpoint 0.255 ns, which held, while at CLK 0.0713 ns the table read 156.46 ps against 141.0 ps in ngspice at tt (+11.0 %, pessimistic), and out of bound at all nine corners. The off-grid list had no point in that stretch, and its last point lay a 48th of an interval from a grid point.
     - high
     - A table over one axis is also searched a third and two thirds into each interval, and a miss there adds the midpoint. The list takes a sixth and a third into the first interval and two thirds into the last, at all nine corners.
     - ``table_over_one_axis_that_bends_near_an_end_gains_points`` in ``src/characterise.rs``, ``positions_lie_a_third_into_every_halving`` in ``src/offgrid.rs``, and ``nuvtro offgrid`` in CI.
   * - N2
     - With hold_rising fall_constraint removed from the tt library, OpenSTA's ``report_checks -path_delay min`` on two flops in series found no path to the second D and listed it as unconstrained. A table left out would let a hold or setup check vanish without a word.
     - high
     - A register with a constraint table that misses is left out whole at that corner, as a cell whose arcs miss is, so a design that uses it fails to map or time. A written register must hold all six tables.
     - ``register_written_without_a_table_fails`` in ``src/offgrid.rs``, run by ``nuvtro offgrid`` on every library of the list.
   * - N3
     - The corners that were not refined are held to the whole 5 % or 2 ps against the solver, where the refinement keeps 2 % or 0.8 ps. At setup_rising fall, CLK 1.5 ns, D 0.3367 ns the interpolation error is −2.33 ps both at tt (−1.6 %) and at tt_vtn_p80, where the value is 49.5 ps (−4.7 %, optimistic, 0.94 of the bound).
     - medium
     - None. The off-grid check keeps the specification's bound, and the solver's own share is measured apart: the C2 comparison of the constraint searches against ngspice at tt_vtp_p80 agreed within 0.5 ps on and between grid points. Holding those corners to 2 % would leave the register out of most of them.
     - ``nuvtro offgrid`` and ``nuvtro constraints`` in CI.
   * - N4
     - The second setting of the noise measure moves nothing above the 0.5 ps resolution: at the L1 point the push-out was the same to four digits under step safeties of 0.8, 0.7, 0.5 and 0.3, and CLK→Q moved by at most 0.002 ps, so the noise figure is the resolution floor.
     - low
     - The flow prints how far the second setting moves CLK→Q, and the method note says that the figure is the floor. 148 searches at tt from the table value and from 0 agreed exactly, so the search does not depend on its guess either.
     - The noise and CLK→Q lines of ``nuvtro constraint-axes``.
   * - N5
     - ``nuvtro pending`` rejected every ``misses:`` row that names no constraint table, where the plan keeps other listed misses (ring Cin, ring against arcs, the random unseen draw).
     - low
     - Only rows named ``constraint_…`` are read against the libraries. The others are counted and left to their own checks.
     - ``misses_of_other_kinds_read_no_library`` and ``garbled_name_fails`` in ``src/pending.rs``.
   * - N6
     - Nothing was found wrong in the breakpoint merge (no merge in the 792 unseen transients or the 213 off-grid searches of the earlier list, the merge distance being 0.5 fs at TMAX 10 ps) or in the listed-miss names tried (a written table, upper case, a combined shift, a ±40 mV corner, two table labels in one name).
     - none
     - None needed.
     - The review's runs, not kept.
   * - J1
     - Departure: the plan factored up to 128 unknowns with nalgebra's dense LU and more with faer's sparse LU. LU was 22 to 51 % of a transient, and faer's crates 205 of the 325 s of compile CPU.
     - medium
     - Every system is factored by our planned LU: Markowitz's order with threshold pivoting (0.1), found once and reused while every pivot keeps at least 1e-3 of the largest entry below it and the factor stays within 1e6 of the matrix's largest entry, planned afresh otherwise. faer was dropped, and nalgebra's LU stays as the check.
     - ``src/lu.rs`` tests (a zero diagonal, reuse, a pivot just inside and just past 1e-3, growth, a singular matrix, an arrow's fill) and ``planned_path_matches_the_dense_path`` in ``src/solver.rs``. The unseen-point gate.
   * - J2
     - Departure detail: the plan left quiet devices unevaluated without a rule. A carried stamp leaves out half the charge's curvature times the square of the move, and at a limit of 190 µV that passed the 1e-20 C truncation floor and stopped a dfxtp_1 run on its halving limit.
     - medium
     - In a transient a transistor whose four terminals stay within 10 µV of its last evaluation is carried along its slopes. The limit may not exceed vntol. DC points evaluate every transistor.
     - ``quiet_transistor_is_carried_until_a_terminal_moves_past_the_limit`` (each terminal 0.99 and 1.01 times the limit, both signs), ``bypass_is_off_at_the_dc_point``, ``bypass_leaves_inverter_timing_within_a_femtosecond`` and the option checks in ``src/solver.rs``. The unseen-point gate runs with the bypass on.
   * - J3
     - Departure detail: halving on every rejected step left a step that grew straight back into the same rejection, so 16 to 38 % of the steps of the bench decks were rejected against ngspice's 9 to 30 %.
     - medium
     - A rejected step is retaken at 0.9·r^(−1/order), clamped to between a tenth and nine tenths. An accepted one grows to 0.8·r^(−1/order), at most twice, and not after a rejection. The acceptance test and every tolerance are unchanged.
     - ``make bench`` (rejections of every deck), the unseen-point gate, signoff's arcs check.
   * - J4
     - Departure detail, after H2: a constraint probe that fails ran to its stop.
     - low
     - ``solver::Options.deadline`` ends a run at the first kept point that shows a watched crossing late or missing, and failing constraint probes use it.
     - ``run_ends_at_a_missed_deadline`` and ``unusable_deadline_fails`` in ``src/solver.rs``, ``probe_cut_at_its_deadline_keeps_the_verdict`` in ``tests/register.rs``.
   * - J5
     - Departure: the unseen gate's ngspice ran one session a cell, corner and output, 81 sessions each loading the models for about 10 s.
     - medium
     - One session a cell, output and shifted type (27), whose shift sources are altered between corners after ``netlist::shift_sources`` finds the netlists otherwise equal, longest first. ngspice gets a larger allocator cache. All 792 results were identical to the per-corner sessions to 0.1 fs.
     - ``tests/unseen_sessions.rs`` (one point altered from tt_vtn_m20 against its own tt_vtn_p60 deck within 0.1 fs), the unit tests in ``src/netlist.rs`` and ``src/unseen.rs``, the unseen-point gate.
   * - J6
     - Departure: make ran the characterisation one process after another.
     - low
     - ``make test`` runs it with a job a core and two rayon threads a job. The gain was 7 % on two cores, because the serial make already kept 94 % of both busy.
     - CI step times.
   * - J7
     - Found while building: the DC iteration limit of 200 was too low for rings 100 gates deep, where one gmin stage of isobufsrc_2 at n = 25 needed more.
     - medium
     - 300 iterations a DC solve and 100 stepping stages a DC point, both counts, with the stepping of K1.
     - ``every_ring_finds_its_dc_point`` in ``tests/ring_dc.rs`` (largest count 585 over all stages).
   * - K1
     - With the per-node limit, four rings of the CI set (clkinvkapwr_4 at tt_vtn_m40 and tt_vtp_m10, isobufsrc_2 and inputiso1p_1 at tt_vtn_m80, n = 12 FO1) and ten more of ``make rings`` found no DC point: two nodes moved +0.2 V and −0.2 V every iteration, and gmin stepping in fixed tenfold steps and source stepping in fixed steps both ran out of iterations. ngspice's ``op`` solved all fourteen.
     - high
     - Gmin falls by a factor that is squared (up to ten) after a stage that converges and square-rooted after one that fails, which is retaken from the last point that converged. Source steps grow by half and halve after a failure.
     - ``every_ci_ring_finds_its_dc_point`` (the 78 n = 12 FO1 rings at the nine corners and ±10 mV), and the four rings against ngspice's ``op`` on every node in ``tests/ring_dc.rs``. In the review's scratch runs of a stepping of this kind (at 200 iterations a solve) all 348 rings of the ring plan found their DC point. The project's tests hold the 78 CI rings, the 36 rings at tt and the four against ngspice.
   * - K2
     - No test showed that the bypass evaluates a device again once a terminal moves past its limit.
     - medium
     - The tests of J2.
     - As J2.
   * - K3
     - ``Options.bypass`` was not checked: infinity froze an arc's output, and NaN or a negative value turned the bypass off silently.
     - low
     - A bypass limit must be positive and at most vntol.
     - ``unusable_options_fail`` in ``src/solver.rs`` (NaN, infinity, 0, a negative value and just past vntol fail, vntol passes).
   * - K4
     - A reused plan whose pivots each keep just over 1e-3 of the entry below can still compound: a constructed n = 6 matrix solved with a relative error of 0.157 and an n = 8 one of 138. On real decks the worst growth was 977 and the worst backward error 5.6e-17.
     - low
     - A reused plan whose factor holds an entry over 1e6 times the matrix's largest is planned afresh.
     - ``reused_plan_whose_factor_grows_is_planned_afresh`` in ``src/lu.rs`` (fails without the check).
   * - K5
     - A direct DC solve that cycles spent the whole iteration limit before gmin stepping began (1000 iterations on 154 of 334 rings).
     - low
     - The limit is 300 with the stepping of K1, which finds every ring at n = 12 and 25 at tt within 585 iterations each.
     - ``every_ring_finds_its_dc_point`` writes each ring's count to ``build/test/ring_dc/every/iterations.csv``.
   * - P5
     - The counter's path gate on the arrival at the endpoint would include the constraints' input delay: 0.5 ns of input delay on a path of 0.77 ns of cells lets 16.5 % through a 10 % bound.
     - medium
     - The gate holds OpenSTA's arrival at the endpoint less its arrival at the startpoint to the time from the startpoint's own threshold crossing to the endpoint's in ngspice. The worst path at tt has 0.7704 ns of path in an arrival of 1.2704 ns.
     - ``ten_percent_holds_on_both_sides`` in ``src/counter/gate.rs`` (OpenSTA just inside and just past the bound, slower and faster), ``arrival_is_the_start_and_the_stage_delays`` and ``kept_paths_parse`` in ``src/counter/report.rs``, and ``make counter`` in CI. The fresh review's trial with 1.0 ns of input delay, 0.35 ns of clock latency and a driving cell on sleep_b left the register path at 764.2 ps.
   * - Q1
     - The worst setup path of the counter starts at the input port sleep_b, so a gate on it alone would never run the launching register's part of the path deck.
     - medium
     - OpenSTA also reports the worst path from register to register at both corners, and it is held to the same gate.
     - ``register_path_starts_from_the_stored_level`` in ``src/counter/path.rs`` and ``make counter`` in CI.
   * - Q2
     - Departure: the plan does not say how the clock pins of registers on the path's nets are driven. A load register on the clock ramp would capture during the run, and OpenSTA's clock is ideal, so nothing it drives loads the launching register's clock.
     - low
     - A register that loads a net of the path has its CLK held low, so that its D pin sees the open master latch. With a register start, nothing but the launching register is on the clock ramp. In the fresh review's trial, holding the capturing register's clock high instead moved the end of the register path by −0.13 ps.
     - ``register_path_starts_from_the_stored_level`` in ``src/counter/path.rs``.
   * - Q3
     - Departure: the plan gives the loads' own side inputs "legal levels" without saying which. A level that blocks a load's arc removes the Miller part of its input capacitance, which the library's pin capacitance holds.
     - low
     - A load's other inputs are held at the level that sensitises its arc from its first input on the path, unless a cell of the path holds the same net, whose level then stands. A side input of the path that lies on the path, and one net needed at two levels by cells of the path, fail the step.
     - ``worst_path_holds_its_side_inputs_at_sensitising_levels`` and ``a_side_input_on_the_path_or_an_edge_against_the_arc_fails`` in ``src/counter/path.rs``.
   * - Q4
     - Found while building: Yosys 0.69 caches abc's converted copy of a library under the file's path, so a library rewritten in place with a broken function mapped with exit 0 from the old copy. abc also prints some library errors only on standard error.
     - medium
     - ``synth/counter.ys`` turns the cache off, the log check fails on a cached-library line, and Yosys's standard error is kept in its log. Any warning or error fails the map, save abc's line that its network is combinational.
     - The log and design checks' tests in ``src/counter/synth.rs``, ``tests/counter_map.rs``, and ``make counter`` in CI.
   * - Q5
     - Found while building: a malformed function (``(!A) |& (!B)``), an unknown group or attribute and a missing semicolon in a library all map without a word from Yosys.
     - low
     - None in the map. Our libraries are written by our Liberty writer from the kit's functions, and signoff reads every library with OpenSTA and Yosys.
     - signoff's library reading in CI.
   * - Q6
     - Departure: the plan does not say which map is timed at the aged corner.
     - low
     - The tt map is timed with the tt library and with the tt_vtp_p80 library, so the aged library times the same netlist, as an ageing sign-off does. The maps of all nine libraries are checked, and in the CI run of 39baf55 they are the same 41 cells.
     - ``make counter`` in CI.
   * - Q7
     - Departure: the issue gives the solver's limit on the path as the unseen-point limit, 2.5 % or 1 ps, per stage.
     - low
     - The solver's path delay must be within the larger of 2.5 % of ngspice's and 1 ps for each stage of the path.
     - ``solver_limit_is_a_percent_or_a_picosecond_a_stage`` in ``src/counter/gate.rs``.
   * - S1
     - The outputs of the load cells were left open. With each one's own fanout put on it as library pin capacitance (1.09 to 2.06 fF, and 8.15 fF on the capturing register's Q), ngspice ran about 1 % faster at tt (register path 772.04 to 765.05 ps, worst path 773.55 to 765.98 ps), so the reference was slow and OpenSTA looked optimistic by that much.
     - low
     - Each output of a load cell carries a capacitor of its own net's pin capacitances, the mean of rise and fall from the corner's library, plus the port load where the net is an output port.
     - ``worst_path_holds_its_side_inputs_at_sensitising_levels`` and ``register_path_starts_from_the_stored_level`` in ``src/counter/path.rs`` (hand sums), and ``make counter`` in CI.
   * - S2
     - The loads' own side inputs are held at the levels that let them switch. At their blocking levels ngspice ran 1.7 % (register path) and 2.7 % (worst path) faster at tt.
     - low
     - None. The library's pin capacitance is measured with the same side levels, so the deck matches what OpenSTA adds up, and it is the slower reference (Q3).
     - ``worst_path_holds_its_side_inputs_at_sensitising_levels`` in ``src/counter/path.rs``.
   * - S3
     - A path from a register back to its own D was refused, because D was held while it lay on the path. The counter's worst register path does not do this today, but a map whose worst path did would fail CI with no figure.
     - low
     - A launching register whose D lies on the path is not held there. Its D then takes its level from the path's start, and the switching check shows whether the register launches. The kept path from _67_ back to its own D cannot launch from a static state (with every side input at its sensitising level, D follows Q) and is refused by that check.
     - ``register_on_its_own_path_takes_d_from_the_path`` in ``src/counter/path.rs`` and ``register_that_cannot_launch_its_own_path_fails_the_check`` in ``tests/counter.rs``.
   * - S4
     - The deck's loads were never compared with OpenSTA's Fanout and Cap columns, so a load left out of the deck would have moved the reference instead of failing.
     - low
     - Each driven net of the path must hold the report's Fanout in the netlist, and the rise or fall pin capacitance of the net's edge plus any port load must match the report's Cap within its rounding of 0.05 fF. OpenSTA sums the capacitance of the net's edge, to seven places in a trial.
     - ``loads_must_agree_with_the_report`` in ``src/counter/path.rs`` (a load removed from the netlist, and an input 0.06 fF larger just past the rounding, both fail).
   * - S5
     - The reader of ``set_load`` had no tests.
     - low
     - Tests added.
     - ``set_load_reaches_every_named_port`` and ``garbled_set_load_fails_naming_its_line`` in ``src/counter/mod.rs``.
   * - S6
     - The specification words the bound against ngspice and the issue that set the gate against OpenSTA. With OpenSTA at 900 ps and ngspice at 1000 ps, the first reading gives −10.0 % and passes and the second 11.1 % and fails.
     - low
     - The two path delays must lie within 10 % of the smaller of them, which meets both readings and gives an optimistic OpenSTA no more room than a pessimistic one.
     - ``ten_percent_holds_on_both_sides`` in ``src/counter/gate.rs`` (910 ps passes and 908 ps fails against 1000 ps).
   * - S7
     - Seven other path shapes of the counter, timed in the fresh review at tt and tt_vtp_p80, all passed, the largest error +4.66 % (en to tc, rising, at tt). On that path single stages were off by up to +12.2 % in delay and +33 % in slew, errors that cancel along the path.
     - low
     - None in this part. The gate is on the path, as the specification words it, and ``build/counter/stages.csv`` and ``doc/method.md`` report every stage of the gated paths. The shape of a stage's input edge, which the tables cannot see (the chain of the pin capacitance section), is the first lever if a path misses.
     - ``make counter`` in CI (the gated paths only).
   * - T1
     - The method note called each library the shipped tt header, but its wire_load groups and default wire-load attributes are dropped, so OpenSTA's ``set_wire_load_model -name Small`` fails.
     - low
     - The sentence names what is left out.
     - ``written_header_holds_the_shipped_values`` in ``tests/liberty.rs``.
