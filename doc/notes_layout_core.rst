Core layout: failures while drawing
===================================

Each was found by ``make layout`` (Magic's DRC in the script) or by ``signoff extract
signoff/kaytrim_core.toml kaytrim_core`` (Magic's extraction and Netgen's match), while the script
was written.

ntrim shorted to vss by its own shields
---------------------------------------

LVS reported 69 nfet_01v8 groups in the layout against 70 in the schematic, and ntrim unmatched, its
gates on vss. ntrim runs down from the bias and turns west along the DAC's top dummy row, a right
turn. The script drew the shield on the west side of the vertical run into the south line of the
horizontal run, so that the west shield's vertical crossed ntrim's horizontal run on the same
metal3. Fix: on a right turn the west side becomes the north side, so the west shield now turns
along y 108.8 above ntrim and the east shield along y 107.2 below it.

A floating piece of pren's outer shield
---------------------------------------

The first outer shield of the pair stopped 0.3 um short of pren's arm to the latch's inn and went on
above it, which left its upper piece, about 13 um up to the DAC, tied to nothing. LVS passed, since a
floating wire carries no device, but the extraction named a net net_76_36_39_215_m4 with 1.31 fF to
pren. Fix: the shield steps round the end of the arm and stays one piece; prep's inner shield does
the same round prep's matching arm.

Metal5 notches at the spur ends
-------------------------------

The first supply spurs ended at the via4 centres, so the via's own 1.44 um of metal5 stood out of
the 1.6 um spur in a notch, 14 width errors in Magic's DRC. Fix: each spur runs 0.8 um past its end
vias.

Magic's own DRC count in the script
-----------------------------------

The script ends with Magic's interactive DRC of the whole hierarchy, which prints 200 errors of
mcon.spacing, the same count that the trim DAC's own script prints for the DAC alone. The sign-off's
DRC of the flattened core (the kit's KLayout deck and Magic's full rules) passes with zero errors in
signoff/kaytrim_core.toml, as it does for the DAC in signoff/kaytrim_trimdac.toml. The count was not
traced further.
