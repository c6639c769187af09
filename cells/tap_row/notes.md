# tap_row notes

## What it is

The substrate and well ties of lode-slice's tapless row cells (lode-slice specification, section 2:
row cells carry no ties and the process kit has no tap cell). Generator:
`lodeslice/layout/tap_row.py`. It also holds the row frame (rails, NWell, pSD) that every row cell
draws.

## Layout

- 1 CoreSite: 0.48 x 3.78 um = 1.81 um2. The rails are as in the kit's LEF: Metal1 0.44 um wide,
  centred on the bottom (VSS) and top (VDD) edges, labelled VSS and VDD on 8/25 with the same shapes
  on 8/2.
- p+ tie: Activ 0.30 um tall across the site, centred under the VSS rail, with pSD 0.03 um above
  and below it and 0.11 um to each side. pSD.k asks for 0.25 um2 of pSD on a single site, and
  pSD.j keeps pSD 0.30 um from the NMOS gates across the rail, so it cannot grow in y. One Cont to
  the rail.
- n+ tie: Activ 0.30 um tall under the VDD rail, no pSD, inside the row's NWell (NW.e 0.24 um), one
  Cont to the rail.

## How the kit's LVS treats the ties, and the CDL

`libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs`: a tie becomes a device only when
marked. ptap1 needs a text matching "sub!" on TEXT (63/0) over the substrate marker (40/0). ntap1
needs a text "well" on TEXT over the NWell. Without those marks the deck draws p+ Activ in the
p-well ("ptap") and n+ Activ in the NWell ("ntap") as plain connections: p-well to Cont to VSS, and
NWell to Cont to VDD. The kit's standard cells tie their wells the same way. tap_row draws no such
texts, so it has no devices and `tap_row.cdl` (an empty `.SUBCKT tap_row VDD VSS`) agrees. The
ties' work shows in a row: tap_row + capture_ff + tap_row matches `capture_ff.cdl`, whose bodies
are on VSS and VDD, only because these connections tie the wells.

Alone, tap_row cannot pass an LVS. The kit's deck writes an empty extracted netlist with no
`.SUBCKT tap_row`, stores no cross-reference and logs "Netlists don't match". The project's LVS
gate also refuses a comparison without devices. Drawing ptap1/ntap1 would give devices, but it
would also cut the p-well from VSS in every row LVS and break the row match above, so it was not
done.

## Tap spacing (latch-up rule LU.b)

The kit's rule is in `libs.tech/klayout/tech/drc/rule_decks/feol/7_2_latchup.drc`: "LU.b : Max.
space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20 um". The deck grows the
p+ ties (Activ and pSD in the p-well) by 20 um in 0.5 um octagon steps. It then flags every N+Activ
polygon in the p-well that does not touch the grown region, so a polygon passes when its nearest
edge is within reach.

`lodeslice/layout/rowcases.py` (`lu_b_spacing`) repeats that derivation on a row tap_row + n
capture_ff + tap_row:
- n = 8 flags nothing. The worst N+Activ polygon's nearest edge is 18.18 um from a tie.
- n = 9 flags one polygon, at 20.43 um.

So the row array puts 8 capture_ff between taps, one tap per 8 capture_ff. That is 0.23 um2 of tap
per capture_ff, 18.37 um2 in all, against 26.3 um2, half of sg13g2_dfrbp_1. Between two taps at 8
capture_ff, LU.a (the n-well ties, "any portion" of P+Activ within 20 um) also passes. At 9 it fails
together with LU.b.

## A tie without its contact (the DRC gate's tie-contact check)

Each tie has one Cont. If it is removed, neither of the kit's decks fails:
- LVS: in the row case and the row array the p-well and the n-well are one net each, tied to VSS
  and VDD through the other taps, so the netlists still match.
- DRC: the kit derives its ties from the diffusion alone (`ihp-sg13g2.drc`: ptap = Activ and pSD
  in the p-well; ntap = Activ without pSD or nSD.block, in NWell). LU.b counts an uncontacted
  p+ tie as a tie. In the row array, with the middle tap's p+ tie of the lowest row uncontacted,
  the capture_ff beside it are past LU.b's 20 um from any contacted p+ tie (the report of this
  blind spot measured about 35 um), and nothing fails.
  On these layouts the maximal deck's LU.a counts an n+ tie only where it covers a Cont (its
  `ntap`). It flagged 16 P+Activ polygons when the contact of the array's first n+ tie was removed
  (a run of the fault test), but nothing in the row case, where the other tap is near enough.

So the DRC gate (`lodeslice/gates/drc.py`, `tie_check`) derives the ties as the kit's main deck
does, with layer numbers from the kit's `sg13g2.lyp`. It fails any layout with a merged tie
polygon that no Cont under Metal1 overlaps, and lists each such tie with its kind and box. It runs
on every layout the gate judges. The kit's LU.a and LU.b results are trusted only when this check
passes, because only then is every tie they count contacted.

The planted fault `only_contact_removed` on tap_row (tests/faults/table.yaml) removes, in copies
of tap_row alone, the row case and the row array, the Cont of the first p+ tie and, in another
copy, of the first n+ tie. The DRC gate must fail on each, naming that tie. tests/test_drc.py
runs the check on more ties: the other tap of the row case, the middle tap, ties of the flipped
row, the top row. It also moves a contact off its tie and cuts Metal1 over it, 5 nm either side
of the limit.
