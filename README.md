# nuvtro

nuvtro writes threshold-shift ageing views of the sky130_fd_sc_hd lpflow cells, for signing off the aged timing of an always-on domain. The kit ships no ageing data, so every table here comes from our own ngspice runs of the kit's transistor netlists at tt (25 °C, 1.8 V).

A shift is a DC source in series with the gate of each transistor of one type. ngspice and our own transient solver read the very same aged netlist. The solver plays the kit's transistors back from tables that ngspice sweeps once per geometry, and it characterises every timing arc into NLDM Liberty, one library per shift. Ring oscillators built from each cell will give per-cell derates for OpenSTA (Ring Oscillators for CMOS Process Tuning and Variability Control, Section II).

## Set-up and use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the tool, sweeps the device tables, writes the aged netlists and characterises the cells into one library per corner, `build/lib/nuvtro_tt_025C_1v80.lib` at tt and `build/lib/nuvtro_tt_025C_1v80_vtn_p80.lib` and so on at the eight shift corners |
| `make test` | the above, then the unit and integration tests, the unseen-point gate against ngspice, the constraint comparisons of dfxtp_1 on and between grid points against ngspice (`make constraints`), the written constraint tables against solver searches at the fixed off-grid list (`make offgrid`), the isolated counter mapped by Yosys with every library and its worst paths timed by OpenSTA at tt and tt_vtp_p80 against ngspice runs of the same paths (`make counter`), the shift-physics check (`make physics`), the five-stage chain score of OpenSTA against ngspice (`make chain`), `signoff run signoff/nuvtro.toml` with its faults, the error histograms and the pending list with its misses rows against the written libraries (`make pending`) |

`make samples` renews the committed samples under `lib/`, which hold two cells at tt and at tt_vtp_p80. `.ci/run` installs what the tests use and calls `make test`.

`make bench` runs fixed arc, register and ring decks at tt in the solver and in ngspice, one transient at a time, and writes the accepted and rejected steps, Newton iterations and seconds of each to `build/bench/bench.csv`. It is a benchmark, so neither `make test` nor CI runs it.

`make reference` runs after signoff and draws the error histograms per arc class into `build/plots/` with matplotlib. matplotlib is installed by pip into `.venv` in the checkout (`make venv`, which `make test` and `.ci/run` call), without a cache, so it needs no HOME.

## Tools

The machine must provide ngspice 45, OpenSTA (`sta`), Yosys, a Rust toolchain, the sky130A kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off and is required: it reads the libraries with OpenSTA and Yosys, compares the tt library with the kit's tables and simulates the arcs again in ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`.

Run signoff through `make signoff` or `make test`. Its faults check copies the checkout, and make exports `CARGO_HOME` as the checkout's own absolute path, so each copy rebuilds only our crate. A copy that takes a `CARGO_HOME` inside itself rebuilds every dependency, which takes minutes per fault.

## Status

The libraries of all nine corners hold eight cells: sky130_fd_sc_hd__lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkbufkapwr_8, lpflow_isobufsrc_2, lpflow_inputiso1p_1, lpflow_inputiso0n_1, nand2_1 and the register dfxtp_1, with its CLK→Q arc, setup and hold of both D edges and CLK pulse widths. Every corner of a cell shares its index axes, so a derate is one table entry over the same entry at tt. Each constraint table of dfxtp_1 has its own axes, refined at tt. The isolated counter of `tests/cases/counter/` maps to each library, and its timed paths are held to ngspice. The committed samples under `lib/` hold clkinvkapwr_1 and nand2_1 only. Everything not built yet stands in `signoff/pending`. The design is in `doc/`, and the error against the kit's tables by arc class is in `doc/reference.md`.
