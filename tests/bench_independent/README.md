# Independent bench

`bench.py` re-simulates cml_latch biased by bias_ref for the cross-check gate
(lodeslice/gates/crosscheck.py), sharing no code with the characterization (lodeslice/sim,
lodeslice/gates/measure.py): its own netlist preparation (GND renamed, the kit's subcircuit
models called as X), deck, stimulus and measurement. All figures, worst and least values included,
are ngspice `.meas` results; Python only reads them back. One ngspice thread per run, no random
numbers, the transient bounded by its step count (1 ps steps over 4.4 ns).

    .venv/bin/python tests/bench_independent/bench.py --corner typ --view pex --pex-dir build/pex --out /tmp/x

Its stimulus, sample times and measured quantities are in the module's docstring.
