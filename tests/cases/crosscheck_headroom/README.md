# Cross-check fixtures: headroom and the DC test (lodeslice/gates/crosscheck.py, checks 4-6)

Written by `../crosscheck/make_fixtures.py` (with the fixtures there, in the same run: see "This
set" in `../crosscheck/README.md`; extracted netlists whose inner nets are numbered, the figures
as in the previous set). Each folder is an overlay on
`../crosscheck/good/` (extracted view): the one file it changes, `sim/pex/<cell>/op.json` or
`verdicts/dcbias/bias_ref.json`, with one planted change; everything else, at every other device
and corner, as measured. Each must fail the gate on exactly the checks named
(tests/test_crosscheck.py `test_headroom_fixture_fails_only_where_planted`).

| folder | planted change | fails |
|---|---|---|
| vce_doubled_one | fast, cml_latch QT: Vce doubled (emitter moved), Vbc as measured | cml_latch fast QT vce ("twice the bench's value") |
| vce_vbc_exchanged | slow, cml_latch QX1: Vce and Vbc exchanged (0.2609 / 0.2648 V: the closest pair, 4 mV apart) | cml_latch slow QX1 vce and vbc ("Vce and Vbc exchanged") |
| vbc_sign_flipped | fast, cml_latch QC1: Vbc's sign flipped (14.9 mV, the smallest Vbc a sign flip moves past 1 mV) | cml_latch fast QC1 vbc ("sign flipped") |
| devices_swapped | typ, cml_latch: QD1's and QD2's terminal voltages exchanged | cml_latch typ QD1, QD2 vce and vbc ("another device's value") |
| dc_vce_halved | slow, bias_ref QD: Vce halved (emitter moved) | bias_ref slow QD vce ("half the bench's value") |
| fast_tail_doubled | dcbias deviation_pct at fast as if the tail current were doubled | bias_ref fast tail deviation ("2 x the bench's") |
| dev_sign_flipped | dcbias deviation_pct at typ with its sign flipped (-0.25 % -> +0.25 %) | bias_ref typ tail deviation ("opposite sign") |
