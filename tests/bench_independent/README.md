# Independent bench

`bench.py` re-simulates cml_latch biased by bias_ref for the cross-check gate
(lodeslice/gates/crosscheck.py), sharing no code with the characterization (lodeslice/sim,
lodeslice/gates/measure.py): its own netlist preparation (GND renamed, the kit's subcircuit
models called as X), deck, stimulus and measurement. All figures, worst and least values included,
are ngspice `.meas` results; Python only reads them back. One ngspice thread per run, no random
numbers, the transient bounded by its step count (1 ps steps over 4.4 ns).

    .venv/bin/python tests/bench_independent/bench.py --corner typ --view pex --pex-dir build/pex --out /tmp/x
    .venv/bin/python tests/bench_independent/bench.py --corner fast --view pex --pex-dir build/pex --out /tmp/x --dc-only

At the DC point (D=1, CK=1, the bench conditions of lodeslice/sim/bench.yaml) it also measures
Vce = V(c) - V(e) and Vbc = V(b) - V(c) of every npn13G2 of cml_latch and bias_ref (`headroom` in
bench_<corner>.json), each device named by the hand-written CDL and found in the run netlist by its
own reading of both texts: terminal nets (c, b, e), one to one, never by order. `--dc-only` runs
the DC deck alone (the gate uses it at fast, where only the tail current and headroom are
cross-checked). Each deck's `.spiceinit` is the kit's with `set num_threads=1` appended.

Its stimulus, sample times and measured quantities are in the module's docstring.
