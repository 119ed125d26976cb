Design review
=============

The rows below are the failing cases found against the plan, with the fix that the design carries and the test or run that covers each. R1 to R10 come from the review of the architecture. C1 to C3 come from a second reading of the plan and the specification, and each was checked against what is built here. D1 to D4 were found while the first cells were built, where the kit or ngspice did not behave as the plan assumed. E1 to E6 come from one fresh review of those departures, with its own simulations. F1 to F6 were found while the five other lpflow cells, the class statistics and the chain were built. A row whose part is not built yet names the pending row that stands for it.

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
     - ``tests/range.rs`` runs the seven combinational cells at the fastest slew and least load at tt and ±80 mV inside the tables, and shows the failure outside them. ``table_range_holds_the_stated_axes`` in ``tests/device.rs``. dfxtp_1 stands in ``nuvtro:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present``.
   * - R2
     - A shift-physics rule that a PFET shift always slows the pull-up edge more fails correct multi-stage cells and slow-slew entries.
     - high
     - Edge rule on single-stage arcs at the fastest slew and middle load only. Multi-stage cells judged by the mean of rise and fall.
     - Not built yet: ``faults:shift_wrong_device_type``, ``faults:shift_sign_inverted`` and the shift corner rows.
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
     - The first landing writes a tt library with cells. ``*/CORNER/present`` rows are dropped while their corner has no library.
     - ``signoff run signoff/nuvtro.toml`` in CI.
   * - R7
     - The CI ring set left out the rings that the derate Tcl, sensitivities and ranking read.
     - medium
     - A fixed CI ring set matched to its readers.
     - Not built yet: ``rings:oscillators``, ``rings:derate_tcl``, ``chart:sensitivity_ranking``.
   * - R8
     - dfxtp_1 has no DC truth table, so its Liberty would lack the ff group and Yosys could not map the counter.
     - medium
     - The ff group and clock attributes are read from the shipped Liberty and checked with a capture transient.
     - Not built yet: ``nuvtro:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present``, ``counter:mapped_and_timed``.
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
     - Not built yet: ``nuvtro:liberty:sky130_fd_sc_hd__dfxtp_1/tt/present``, ``liberty:leakage_and_power``.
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
     - Not built yet. Shift corners must refine once per cell over tt and the ±80 mV corners and run every shift on those axes, and a cell that misses at one corner is left out at every corner.
     - ``nuvtro:liberty:CORNER/present`` rows of the shift corners.
   * - E2
     - Characterisation costs more than the plan's 4 core-minutes: clkinvkapwr_1 took 10.8 to 20.7 CPU-seconds an arc and corner, nand2_1 29 s at tt, so eight cells at nine corners would pass the CI budget.
     - medium
     - Not built yet. Shift corners on the shared axes of E1 simulate only the grid, and the budget is recorded again from the per-step times that ``make test`` prints.
     - CI step times (characterisation 21 s on 2 cores for the two cells at tt).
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
     - No change yet: the gate takes 160 s on 2 cores for 18 sessions. One session a cell with the shift sources altered reproduced a separate corner exactly in the review, and is the way to grow.
     - Unseen-point timing line in CI.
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
     - ``make reference`` fails when the library is newer than that table, and when the table is missing.
     - The Makefile guard. It has no automated test of its own.
   * - F6
     - The unseen list grows from 198 to 726 points in 63 ngspice sessions (seven cells at nine shifts), so the gate is the largest step after the build.
     - low
     - No change. E6's one session a cell remains the way to grow, and the shift-corner work takes it up.
     - Unseen-point timing line in CI.
