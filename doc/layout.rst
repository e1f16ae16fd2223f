Core tile layout
================

The core tile ``tetgate_tile`` holds rows 0 to 3 of columns 0 and 1 with column
0's precharge, keeper and sense stage. It is typed out as shapes by
``layout/tile.py`` with gdstk, and ``make layout`` writes
``build/layout/tetgate_tile.gds`` and measures it with ``layout/rules.py``.

.. image:: tile_layout.png

Floorplan
---------

The bitcell is 9.5 um by 3.35 um. Odd rows are mirrored, so rows 0 and 1
share a VDD rail and rows 1 and 2 share a VSS rail. Each rail carries its own
tie row (ptap under VSS, ntap under VDD). Both latch halves are the same
translated shapes: the pull-down and pull-up share one vertical gate, the
pull-ups are 0.15/2.0 um and lie over the pull-down and access device. The
read stack and the foot pull-up sit at the right of the cell. The read
periphery is drawn as one more row, flipped below row 0, with the keeper (one
0.15/7.25 um device) in a second PMOS row under its VDD rail.

=========  ==========  ==========================================
Layer      Direction   Nets
=========  ==========  ==========================================
Metal1     both        device straps, VDD and VSS rails, q to rd
Metal2     both        qb to the left gate, RWL and RGND jogs,
                       rail straps at the left edge
Metal3     vertical    WBL, WBLB, RBL; VSSL and RGND straps
Metal4     horizontal  WWL, RWL, VSSL, RGND of each row, VDDZ
=========  ==========  ==========================================

Every port of ``circuits/tetgate_tile.sp`` is labelled on metal in the top
cell: the bitlines on Metal3, the row lines on Metal4, VDD and VSS on their
Metal1 rails, and PCB, SO0, Q0, VDDZ and VSSZ on the sense stage.

Sign-off
--------

You run DRC, LVS and extraction with ``signoff run signoff/tile.toml`` after
``make layout``. The configuration lists the bitcell, precharge and sense
schematics as library cells, so the tile's schematic finds its subcircuits.
``signoff extract signoff/tile.toml tetgate_tile`` writes
``build/extracted/tetgate_tile.spice``.

The tile's own row, ``tile_rw``, runs ``benches/tile_rw.sp`` on the extracted
tile at every corner at 0.72 V. It writes 1 0 0 1 into column 0's four cells
(column 1 gets the inverse) from ideal bitline and wordline sources, reads each
back through the tile's precharge, keeper and sense stage, then does the same
with the inverse data. Each read is sampled on Q0 half a nanosecond before its
read wordline falls. A kit PMOS like the precharge holds column 1's read
bitline, which has no read path in the tile. The row is met at all five
corners (``signoff run signoff/tile.toml``, SIGNOFF PASS).

In ``signoff/tetgate.toml`` the tile has its layout key, so every bench that
holds it simulates this extraction. Its nets are flat there (``xr0c0_q`` for
the schematic's ``xr0c0.q``), so the generated decks name the tile's latch
nodes that way, and standby_leakage takes the tile's current as the supply
current less every other block's, because its devices are renumbered.

The planted fault ``tests/faults/periphery_ntap_missing.patch`` drops the
ntap row of the periphery, which leaves its NWell floating, and LVS must
catch it.

Own rules
---------

``layout/rules.py GDS`` prints two measurements and exits 1 when one fails
and 2 when the file is missing or unreadable.

============  =============================================  ==========
Rule          Measurement                                    Limit
============  =============================================  ==========
LU.b          largest distance from N+ diffusion outside     20 um
              NWell to a contacted substrate tie
M1.e          space beside Metal1 wider than 0.3 um,         0.22 um
              parallel run above 1 um
M2.e to M5.e  space beside Metal2 to Metal5 wider than       0.24 um
              0.39 um, run above 1 um
M1.f to M5.f  width and run above 10 um                      0.6 um
TM2.bR        TopMetal2 wider than 5 um, run above 50 um     5 um
============  =============================================  ==========

The tie distance is found by growing the ties with round corners until they
cover every N+ area, to 0.2 nm. The space is taken between a wide part's own
edge and the facing metal edges whose overlap exceeds the run, so a short
piece of metal in between does not hide a longer neighbour.
