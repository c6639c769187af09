# Stated Vce/Vbc (V) for the headroom gate's fixture tests, in the format of the template's
# headroom.devices; values from `python -m lodeslice.gates.headroom --write-stated` on
# tests/cases/headroom/op_pass.json (extracted cml_latch and bias_ref, 2026-12-17).
devices:
  cml_latch:
    QD1:
      vce: {typ: 0.608, slow: 0.510, fast: 0.675}
      vbc: {typ: 0.239, slow: 0.265, fast: 0.214}
    QD2:
      vce: {typ: 0.847, slow: 0.775, fast: 0.890}
      vbc: {typ: -0.250, slow: -0.250, fast: -0.250}
    QX1:
      vce: {typ: 0.358, slow: 0.261, fast: 0.425}
      vbc: {typ: 0.239, slow: 0.265, fast: 0.214}
    QX2:
      vce: {typ: 0.597, slow: 0.526, fast: 0.639}
      vbc: {typ: -0.239, slow: -0.265, fast: -0.214}
    QC1:
      vce: {typ: 0.826, slow: 0.747, fast: 0.874}
      vbc: {typ: 0.020, slow: 0.027, fast: 0.015}
    QC2:
      vce: {typ: 1.076, slow: 0.996, fast: 1.124}
      vbc: {typ: -0.479, slow: -0.471, fast: -0.484}
    QT:
      vce: {typ: 0.777, slow: 0.674, fast: 0.941}
      vbc: {typ: 0.022, slow: 0.037, fast: -0.088}
  bias_ref:
    QD:
      vce: {typ: 0.848, slow: 0.764, fast: 0.898}
      vbc: {typ: 0.000, slow: 0.000, fast: 0.000}
