# Cross-check fixtures (lodeslice/gates/crosscheck.py)

Written by `make_fixtures.py` beside this file from the characterization's own pre-layout output
(`python -m lodeslice.sim.runs tran|op --view pre`, then `python -m lodeslice.gates.measure
--view pre`); rerun it after the CDL, the bench conditions (`lodeslice/sim/bench.yaml`) or the
measurement change. Each folder holds `measure/cml_latch.json`, `measure/bias_ref.json`,
`sim/pre/tran.json` (cut down to the D->Q and CK->Q events), `sim/pre/op.json` (the operating
point the headroom gate reads, typ/slow/fast) and `verdicts/dcbias/bias_ref.json` (the dcbias
gate's verdict: `deviation_pct` per corner, `spread_pct`). The same script writes the headroom and
DC-test faults into `../crosscheck_headroom/` (its README lists them).

| folder | planted change | must |
|---|---|---|
| good | none | pass |
| delay_halved | cml_latch typ `delay_ps` halved | fail (value, and not the largest transition) |
| polarity_swapped | cml_latch slow `swing_diff_mv` with its sign exchanged | fail (opposite sign) |
| min_for_max | cml_latch typ `delay_ps` = least D->Q transition, not the largest | fail (extreme check) |
| power_doubled | bias_ref slow `power_mw` doubled | fail |
| tail_halved | cml_latch typ `tail_current_ua` halved | fail |

## Schema the gate reads (agreed with lodeslice/gates/measure.py as written)

`$(BUILD)/measure/<cell>.json`, cell in {cml_latch, bias_ref}:

    {"cell": "<cell>", "view": "pex" | "pre",
     "rows": [ {"corner": "typ" | "slow",
                "swing_se_mv": num, "swing_diff_mv": num, "tail_current_ua": num,
                "delay_ps": num, "ck_to_q_ps": num (cml_latch), "max_toggle_ghz": num | str,
                "power_mw": num, "run": {...}}, ...]}

* one row per corner of spec `signoff.function.corners` (typ, slow), each once;
* every column of spec `views.measured_table_columns` in every row; a string stands for "no
  figure" only where the gate's `ALLOWED_TEXT` allows it (cml_latch `max_toggle_ghz`: "not
  built..."; bias_ref swing, delay and toggle rate: "n/a...");
* units: mV, uA, ps, mW; `delay_ps` is the largest D->Q of the transparent transitions (both
  senses), `ck_to_q_ps` the largest CK->Q; `swing_se_mv` the least of Q's and QB's; `tail_current_ua`
  the latch's ground-pin current at D=1, CK=1; `power_mw` the latch's average supply current
  (bias_ref: its supply current at that point) times the corner's supply.

`$(BUILD)/sim/<view>/tran.json`: `{"view": ..., "corners": {<corner>: {"d_to_q": [{"delay_s":
s, ...}], "ck_to_q": [...]}}}` (the characterization's transitions; the gate checks that
`delay_ps` and `ck_to_q_ps` are their largest).

`$(BUILD)/sim/<view>/op.json` (lodeslice/sim/runs.py op): `{"kind": "op", "view": ..., "corners":
{<typ|slow|fast>: {"devices": {<cell>: {<CDL device>: {"v": {"c": V, "b": V, "e": V}, ...}}}}}}`;
the gate takes Vce = c - e and Vbc = b - c, as the headroom gate does, for every npn13G2 of both
CDLs, and fails a missing or extra device or corner.

`<verdicts>/dcbias/bias_ref.json` (lodeslice/gates/dcbias.py): `{"gate": "dcbias", "cell":
"bias_ref", "view": ..., "deviation_pct": {<corner>: percent}, "spread_pct": percent}`; the gate
compares each deviation with (I_bench - I_stated) / I_stated x 100 (I_stated from
cells/bias_ref/stated.yaml) and spread_pct with the largest |bench deviation|.
