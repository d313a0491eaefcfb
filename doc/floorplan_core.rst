Core floorplan and straps
=========================

layout/kaytrim_core.tcl draws kaytrim_core as one layout: it places the five drawn cells from their
own scripts' .mag files and draws the straps between them. The core is 94.66 by 167.965 um, 15,899.6
um2 against the budget of 16,000 um2 (the sign-off's kaytrim_core.area_um2 rounds it to 15,900). The
bias is at the top with its pins on its bottom edge, the trim DAC below it, and the preamplifier,
latch and input switches share the bottom row. signoff/kaytrim_core.toml runs DRC, LVS, the LEF check
and one row on the core alone; signoff/kaytrim.toml simulates the core's flat extraction, with the
straps, in every bench. The plot doc/layout_kaytrim_core.png is written from the GDS by
doc/plots/layout_png.py.

Cells
-----

Each size is the bounding box of the cell's GDS from ``make layout`` at commit 33ae13b, read with the klayout module,
and includes the guard rings and wells that stand out of the device frames.

=================  =========  ==========  ===========
Cell               Width      Height      Area (um2)
=================  =========  ==========  ===========
kaytrim_bias       94.50      57.275      5,412.5
kaytrim_trimdac    94.66      62.10       5,878.4
kaytrim_preamp     37.32      46.19       1,723.8
kaytrim_latch      34.21      10.285      351.9
kaytrim_inswitch   4.09       25.86       105.8
=================  =========  ==========  ===========

The five boxes add up to 13,472.4 um2, 85 % of the core's box.

Placement
---------

Coordinates are in um from the lower left corner of the core's bounding box, and each is the lower
left corner of the cell's bounding box after its orientation.

=================  ===============  ===========  ===========  ====================================
Cell               Orientation      x            y            Neighbours
=================  ===============  ===========  ===========  ====================================
kaytrim_inswitch   as drawn         14.50        0            left free column, bottom edge
kaytrim_preamp     turned 180 deg   20.00        0            bottom row, left of channel C
kaytrim_latch      as drawn         60.45        35.905       bottom row, top right corner
kaytrim_trimdac    as drawn         0            47.59        above channel B
kaytrim_bias       as drawn         0            110.69       above channel A, top edge
=================  ===============  ===========  ===========  ====================================

The preamplifier is turned 180 degrees, so that its output and input lines come to its upper right
corner and its nbias pin to its left edge. The turn leaves its common centroid unchanged. Channel A
(1.0 um) lies between the DAC and the bias, channel B (1.4 um) between the bottom row and the DAC,
channel C (3.13 um) between the preamplifier and the latch. Channel B is wider than channel A because
the DAC's vsw well comes within 0.65 um of the DAC's bottom edge, and a well on vdd in the latch must
keep the kit's 1.27 um from it.

Straps and shields
------------------

=============  ===================  ============================================================  ================================
Net            Layer, width         Route                                                         Shield
=============  ===================  ============================================================  ================================
prep, pren     metal4, 0.4 each,    down from the preamplifier's output lines, right under the    vss metal4 line of 0.4 um on
               0.4 apart            latch at y 24.0 and 23.2, up side by side at x 74.96 and      each side, 0.4 um away, closed
                                    75.76 through the latch's inputs and channel B into the       round the pair at the
                                    DAC's output lines; prep keeps the inside of both turns, so   preamplifier and stepping round
                                    no line crosses the other. pren turns off to the latch's inn  each arm at the latch
                                    in an arm of 4.3 um, and prep carries a dead-end arm of the
                                    same length to the other side
ntrim          metal3, 0.4          from the bias's line down through channel A, left along the   vss metal3 each side in the same
                                    DAC's top dummy row, which holds no metal3, and down onto the row, each tied to the vss trunk
                                    top of the DAC's spine                                        at its left end
nbias          metal4, 0.4          from the bias's line left along the bias's bottom row to x    vss metal4 each side, tied to
                                    9, down over the DAC's left ring column, which holds no       the bias's vss at the right end
                                    metal4, and across the free left column to the
                                    preamplifier's nbias line
clk            metal4, 0.4          up from the core's bottom edge at x 83.6 into the latch's     none; 3.1 um from pren's arm,
                                    clk track from below, the side away from the preamplifier     over 60 um from nbias and ntrim
inp, inn       metal2 out of the    from the switches' strips outwards on metal2, then up on      none
               switches, metal4     metal4 from the core's bottom edge (x 12.0 and 19.3) to the
                                    preamplifier's input lines, inp to the left of inn and
                                    above it, so that they never cross
vss, vdd       metal5 trunks of     vss full height on the left edge (x 0.8 to 4.0), vdd on the   none
               3.2 um, spurs of     right (x 90.66 to 93.86); every spur of one net runs away
               1.6 um               from the other net's trunk, so none crosses
=============  ===================  ============================================================  ================================

The core draws about 0.1 mA, so the supply widths are the kit's metal5 least widths, not the
current's. The benches extract capacitance only, so the straps' resistance is in no simulation.

Extracted couplings
-------------------

From the core's extracted layout, by ``signoff extract signoff/kaytrim_core.toml kaytrim_core`` at
commit 33ae13b (capacitance only; the later commits leave the core's GDS unchanged):

=====================  ===========  =====================================================
Between                fF           Note
=====================  ===========  =====================================================
prep and vss           15.1         mostly the shields
pren and vss           14.2
prep and pren          11.6         the pair and the cells' own lines
clk and prep           0.443        through the arms beside the latch's clk track
clk and pren           0.452
nbias and ntrim        2.48         1.24 of it inside the bias; nbias crosses the DAC's
                                    ntrim row lines once on its way down
inp and pren           1.36         inside the preamplifier, equal in the cell's own
                                    extraction
=====================  ===========  =====================================================

Pins
----

The analog pins come to the bottom edge: inp and inn on metal4, vcm and cal on metal2, cal_b on
metal3, clk on metal4. vdd and vss are the metal5 trunks, which reach the top and bottom edges. The
pins that the calibration logic drives or reads stay where they land in their cells: trim0 to trim5
and round on the DAC's metal2 gate lines at x 89.11, outp and outn on the latch's metal3 tracks. The
LEF, build/layout/kaytrim_core.lef, is written by Magic from the script's output and checked by the
sign-off's lef check; no LEF or GDS is committed.
