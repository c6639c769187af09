"""lode-slice: full-custom CML slices for a retiming and clock-divide column in IHP SG13G2.

Everything that binds the kit is in the lode-slice specification (``spec/``, copied from the
shared specification by ``make spec``); the slice template (``template/slice.yaml``) fixes the
column's numbers (lode-slice specification, section 2).
"""
