"""lode-slice's simulation kit: ngspice decks (deck), CDL to SPICE (cdl), netlists read by name
(netlist), the runner (runner), loud parsers (parse, report), the benches (bench, bench.yaml),
the Verilog model runner (verilog) and the runs behind the gates (runs)."""
