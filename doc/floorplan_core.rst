Core floorplan
==============

The core stacks its cells in one column of the trim DAC's width. The bias is
at the top with its pins on its bottom edge, the DAC below it, and the
preamplifier, latch and input switches share the bottom row. ntrim then runs
only from the bias's bottom edge into the DAC's top row, and the DAC's outputs
reach the latch straight down. nbias is the one bias line
that passes another cell, down the left part of the DAC where the DAC has no
metal4. The core's own script is not written yet, so this plan has been checked
by arithmetic alone, with no DRC, LVS or extraction of the core.

Cells
-----

Each size is the bounding box of the cell's GDS from ``make all`` at commit
98e4e88, read with the klayout module, and includes the guard rings and wells
that stand out of the device frames.

=================  =========  ==========  ===========
Cell               Width      Height      Area (um2)
=================  =========  ==========  ===========
kaytrim_bias       94.50      57.275      5,412.5
kaytrim_trimdac    94.66      62.10       5,878.4
kaytrim_preamp     37.32      46.19       1,723.8
kaytrim_latch      34.21      10.285      351.9
kaytrim_inswitch   4.09       25.86       105.8
=================  =========  ==========  ===========

The five boxes add up to 13,472.4 um2.

Placement
---------

Coordinates are in um from the lower left corner of the core's bounding box,
and each is the lower left corner of the cell's bounding box after its
orientation.

=================  ===============  ===========  ===========  ====================================
Cell               Orientation      x            y            Neighbours
=================  ===============  ===========  ===========  ====================================
kaytrim_inswitch   as drawn         14.50        0            left free column, bottom edge
kaytrim_preamp     turned 180 deg   20.00        0            bottom row, left of channel C
kaytrim_latch      as drawn         60.45        35.905       bottom row, top right corner
kaytrim_trimdac    as drawn         0            47.59        above channel B
kaytrim_bias       as drawn         0            110.69       above channel A, top edge
=================  ===============  ===========  ===========  ====================================

The preamplifier is turned 180 degrees, so that its outputs and inputs come
to its upper right corner (outp near 49.4, 31.98 and outn near 48.6, 32.98)
and its nbias pin to its left edge (20.8, 40.86). The turn leaves its common
centroid unchanged. The latch's inputs (75.06 and 80.06, 38.72) then stand
under the DAC's outp and outn lines (74.96 and 75.76), whose lower ends are at
56.20 and 51.80. The space under the latch is kept free for clk.

Channels
--------

=========  =============================  ===========  ============================================
Channel    Place                          Width        Contents
=========  =============================  ===========  ============================================
A          between DAC and bias           1.00         none, cell spacing only
B          between bottom row and DAC     1.40         prep and pren cross it with their shields
C          between preamplifier and       3.13         vdd spur to the preamplifier's right edge
           latch
left       x 0 to 20.0, bottom row        20.00        nbias on its way down, the input switches
=========  =============================  ===========  ============================================

Channel B is wider than channel A because the DAC's vsw well comes within
0.65 um of the DAC's bottom edge, and a well on vdd in the latch must keep the
kit's 1.27 um from it.

Straps and shields
------------------

=============  ===================  ============================================================  ================================
Net            Layer, width         Route                                                         Shield
=============  ===================  ============================================================  ================================
prep, pren     metal4, 0.4 each,    from the preamplifier's outputs up to y 44.5, right over      vss metal4 line of 0.4 um on
               0.4 apart            the latch, down into its inputs and up through channel B      each side, 0.4 um away
                                    into the DAC's outp and outn lines, side by side on one
                                    path, so that their lengths differ only by their offset at
                                    the bends, which the core's script evens out
ntrim          metal3, 0.4          from the bias's pin (72.60, 111.36) down into the DAC's top   vss metal3 each side in the same
                                    dummy row, which holds no metal3, and left along it to the    row
                                    top of the DAC's spine (1.93, 106.75)
nbias          metal4, 0.4          from the bias's pin (53.05, 111.36) left along the bias's     vss metal4 each side, and a vss
                                    bottom row to x 9, down over the DAC's first unit column,     metal3 line under the run along
                                    whose left part holds no metal4, and through the left         the bias's bottom row, where qa
                                    column to the preamplifier's nbias pin                        runs on metal2
clk            metal3, 0.4          up from the core's bottom edge at x 77.56 into the latch's    none; more than 50 um from nbias
                                    clk pin (77.56, 39.37), from below, the side away from the    and ntrim
                                    preamplifier
vdd, vss       metal5 trunks, 1.6   full height at x 24.0 (vss) and 27.2 (vdd), over the bias's   none
               each, 1.6 apart      reference array, the DAC's second unit column and the left
                                    half of the preamplifier, with metal4 spurs of 0.8 um to
                                    each cell's supply pins
=============  ===================  ============================================================  ================================

The supply trunks are sized for about 100 uA. At 0.029 ohm a square, each
metal5 trunk of 168 um by 1.6 um has 3.0 ohm, so the drop at 100 uA is 0.3 mV. Spurs of vdd keep 2 um from vsw, vref, ntrim, nbias, prep and pren
where they run beside them, as the DAC's own vdd link keeps from vsw, and
cross them only at right angles. The input lines inp and inn come up from the
bottom edge over the preamplifier on metal4 from the input switches, and never
run beside clk.

Prep and pren gain about 40 um of shielded metal4 each, near 4 fF a line,
which the decision and noise benches of the extracted core will show.

Bounding box
------------

=====================  =====================================================
Item                   um
=====================  =====================================================
width                  94.66, the DAC's
bottom row             46.19, the preamplifier's height
channel B              1.40
DAC                    62.10
channel A              1.00
bias                   57.275
height                 167.965
=====================  =====================================================

The core is 94.66 by 167.965 um, 15,899.6 um2, against the budget of 16,000
um2, and taller than it is wide. The margin is 100.4 um2, 0.6 % of the box or
1.06 um of height, so channel A and channel B can grow by about 1 um together
before the core leaves its budget. The preamplifier is the tallest cell of the
bottom row, and turning it by 90 degrees would take 8.87 um off the height, at
the cost of putting its outputs and its nbias pin at opposite ends of its long
side.
