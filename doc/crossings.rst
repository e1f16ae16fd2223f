Crossing conditions
===================

The sign-off runs every bench at five corners, each of which ties a device
corner to one supply and one temperature (see signoff/tetgate.limits.toml).
The specification allows any sg13_lv device corner at any supply from 0.72 to
0.88 V and any temperature from 0 to 85 C, with either wire corner. A
crossing is such a combination that none of the five corners covers, for
example ss devices at 85 C. This page gives the figures of each block's
shortest bench at seven crossings, so you can see whether a corner that the
sign-off leaves out is close to a limit.

Every figure was simulated on 2026-12-24 with ``signoff sim``, outside the
CI sign-off, one core a run. The figures come from the schematic. In these
runs the core tile was not drawn yet, its schematic had no wire loads of its
own, and the array carried the wire-load estimates that the extraction later
showed 2.5 to 9 times too low (doc/failures.rst). The wire loads that do
enter are the ``cparasitic`` capacitors of the array, the decoder, the top
level and the benches, which follow the cap corner. Only read_access was run
again at every crossing with the extracted tile and the extracted loads (its
second table below); the other benches' crossing figures are on the
estimates. These runs are not a sign-off and change no row of it.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 8 14 52

   * - Crossing
     - Devices
     - Supply
     - Temp.
     - Wire corner
     - Options
   * - C1
     - ss
     - 0.72 V
     - 85 C
     - wcs
     - ``--corner slow --at temp=85``
   * - C2
     - ff
     - 0.88 V
     - 0 C
     - bcs
     - ``--corner fast --at temp=0``
   * - C3
     - ff
     - 0.72 V
     - 85 C
     - bcs
     - ``--corner fast --at vdd=0.72``
   * - C4
     - sf
     - 0.72 V
     - 85 C
     - none set
     - ``--corner slow_fast --at temp=85``
   * - C5
     - fs
     - 0.72 V
     - 0 C
     - none set
     - ``--corner fast_slow --at temp=0``
   * - C6
     - ff
     - 0.88 V
     - 85 C
     - wcs
     - ``--corner fast_cap_wcs`` of signoff/crossings/caps.toml
   * - C7
     - ss
     - 0.72 V
     - 0 C
     - bcs
     - ``--corner slow_cap_bcs`` of signoff/crossings/caps.toml

The wire corner sets res, cap and hbt together. ``--at`` cannot change it,
so signoff/crossings/caps.toml includes signoff/tetgate.toml and adds the
corners fast_cap_wcs and slow_cap_bcs. ``signoff validate
signoff/crossings/caps.toml`` accepts it ("The keys, types and limits are
valid. No check was run.").

The cell rows (hold_snm, read_snm, half_select, write_trip) and the bit_write
row are held at 0.72 V by their ``at = {vdd = 0.72}``, and the other rows
follow the crossing's supply. At C2 the cell benches were given ``--at
temp=0 --at vdd=0.72``, and signoff ran them at fast, 0 C, 0.72 V. One
option with both names (``--at temp=0,vdd=0.72``) is refused with
``SIGNOFF ERROR: at.temp takes numbers``.

Note that C3 at 0.72 V is the condition at which the sign-off already runs
the fast corner for the cell rows and for bit_write, so those figures repeat
the sign-off's. The one-cell benches are solved at DC, where no wire load
enters, so C6 gives exactly the cell figures of C3.

``signoff sim`` judges every row of a bench at the condition that it is given,
also rows that the sign-off holds to fewer corners. Where such a row is
printed as missed below, its limit does not apply at the crossing.

Each command is run from the project's root. Each run has its own folder
under build/crossings, which holds its decks, its logs and spec/values.csv.

Bit cell: hold_snm
------------------

One cell with its column loads, 100 mismatch samples, at 0.72 V. The figure
is the worse of the enabled and the standby state, mean minus 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - Mean minus 3 sigma
     - Limit
     - State
     - Command
   * - C1
     - 157.2 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml hold_snm --corner slow --at temp=85 --samples 100 -j 1 --out build/crossings/hold_snm_1``
   * - C2
     - 164.0 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml hold_snm --corner fast --at temp=0 --at vdd=0.72 --samples 100 -j 1 --out build/crossings/hold_snm_c2``
   * - C3
     - 145.7 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml hold_snm --corner fast --at vdd=0.72 --samples 100 -j 1 --out build/crossings/hold_snm_c3``
   * - C4
     - 143.4 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml hold_snm --corner slow_fast --at temp=85 --samples 100 -j 1 --out build/crossings/hold_snm_c4``
   * - C5
     - 153.3 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml hold_snm --corner fast_slow --at temp=0 --samples 100 -j 1 --out build/crossings/hold_snm_c5``
   * - C6
     - 145.7 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml hold_snm --corner fast_cap_wcs --samples 100 -j 1 --out build/crossings/hold_snm_c6``
   * - C7
     - 162.9 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml hold_snm --corner slow_cap_bcs --samples 100 -j 1 --out build/crossings/hold_snm_c7``

Bit cell: read_snm
------------------

One cell with its column loads, 100 mismatch samples, at 0.72 V, mean minus
3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - Mean minus 3 sigma
     - Limit
     - State
     - Command
   * - C1
     - 260.5 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml read_snm --corner slow --at temp=85 --samples 100 -j 1 --out build/crossings/read_snm_c1``
   * - C2
     - 258.8 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml read_snm --corner fast --at temp=0 --at vdd=0.72 --samples 100 -j 1 --out build/crossings/read_snm_c2``
   * - C3
     - 207.0 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml read_snm --corner fast --at vdd=0.72 --samples 100 -j 1 --out build/crossings/read_snm_c3``
   * - C4
     - 258.7 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml read_snm --corner slow_fast --at temp=85 --samples 100 -j 1 --out build/crossings/read_snm_c4``
   * - C5
     - 251.8 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/tetgate.toml read_snm --corner fast_slow --at temp=0 --samples 100 -j 1 --out build/crossings/read_snm_c5``
   * - C6
     - 207.0 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml read_snm --corner fast_cap_wcs --samples 100 -j 1 --out build/crossings/read_snm_c6``
   * - C7
     - 295.2 mV
     - at least 100 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml read_snm --corner slow_cap_bcs --samples 100 -j 1 --out build/crossings/read_snm_c7``

Bit cell: half_select
---------------------

A masked bit in a written row (WWL high, both write bitlines high), 100
mismatch samples, at 0.72 V, mean minus 3 sigma. C3 and C6 (ff, 85 C) stay
the lowest, 10 mV above the limit.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - Mean minus 3 sigma
     - Limit
     - State
     - Command
   * - C1
     - 110.8 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/tetgate.toml half_select --corner slow --at temp=85 --samples 100 -j 1 --out build/crossings/half_select_c1``
   * - C2
     - 96.03 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/tetgate.toml half_select --corner fast --at temp=0 --at vdd=0.72 --samples 100 -j 1 --out build/crossings/half_select_c2``
   * - C3
     - 60.43 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/tetgate.toml half_select --corner fast --at vdd=0.72 --samples 100 -j 1 --out build/crossings/half_select_c3``
   * - C4
     - 107.8 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/tetgate.toml half_select --corner slow_fast --at temp=85 --samples 100 -j 1 --out build/crossings/half_select_c4``
   * - C5
     - 95.57 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/tetgate.toml half_select --corner fast_slow --at temp=0 --samples 100 -j 1 --out build/crossings/half_select_c5``
   * - C6
     - 60.43 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml half_select --corner fast_cap_wcs --samples 100 -j 1 --out build/crossings/half_select_c6``
   * - C7
     - 130.6 mV
     - at least 50 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml half_select --corner slow_cap_bcs --samples 100 -j 1 --out build/crossings/half_select_c7``

Bit cell and wordline driver: write_trip
----------------------------------------

One cell whose WWL is driven through tetgate_wl_driver from a rail 20 mV
below VDD, 100 mismatch samples, at 0.72 V, mean minus 3 sigma. This bench
covers the wordline driver too. C7 (ss devices, 0 C) is 3.6 mV above the
limit.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - Mean minus 3 sigma
     - Limit
     - State
     - Command
   * - C1
     - 137.4 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/tetgate.toml write_trip --corner slow --at temp=85 --samples 100 -j 1 --out build/crossings/write_trip_c1``
   * - C2
     - 199.6 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/tetgate.toml write_trip --corner fast --at temp=0 --at vdd=0.72 --samples 100 -j 1 --out build/crossings/write_trip_c2``
   * - C3
     - 254.5 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/tetgate.toml write_trip --corner fast --at vdd=0.72 --samples 100 -j 1 --out build/crossings/write_trip_c3``
   * - C4
     - 152.6 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/tetgate.toml write_trip --corner slow_fast --at temp=85 --samples 100 -j 1 --out build/crossings/write_trip_c4``
   * - C5
     - 187.6 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/tetgate.toml write_trip --corner fast_slow --at temp=0 --samples 100 -j 1 --out build/crossings/write_trip_c5``
   * - C6
     - 254.5 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml write_trip --corner fast_cap_wcs --samples 100 -j 1 --out build/crossings/write_trip_c6``
   * - C7
     - 83.60 mV
     - at least 80 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml write_trip --corner slow_cap_bcs --samples 100 -j 1 --out build/crossings/write_trip_c7``

Latch-ground bias: vssl_startup
-------------------------------

The bias block in standby with its stand-in for the array, started once at
0 V and once at the supply. The figures are the spread of the two settled
levels and the higher settled level. This table was run again with the
three-stack clamp and the stand-in drawn by rows (nominal, schematic).

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 16 8 48

   * - Crossing
     - vssl_spread_mv
     - vssl_mv
     - Limit
     - State
     - Command
   * - C1
     - 0 mV
     - 148.5 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/tetgate.toml vssl_startup --corner slow --at temp=85 --samples 0 -j 1 --out build/crossings/vssl_startup_c1``
   * - C2
     - 0 mV
     - 145.7 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/tetgate.toml vssl_startup --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/vssl_startup_c2``
   * - C3
     - 0 mV
     - 249.4 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/tetgate.toml vssl_startup --corner fast --at vdd=0.72 --samples 0 -j 1 --out build/crossings/vssl_startup_c3``
   * - C4
     - 0 mV
     - 188.4 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/tetgate.toml vssl_startup --corner slow_fast --at temp=85 --samples 0 -j 1 --out build/crossings/vssl_startup_c4``
   * - C5
     - 0 mV
     - 120.7 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/tetgate.toml vssl_startup --corner fast_slow --at temp=0 --samples 0 -j 1 --out build/crossings/vssl_startup_c5``
   * - C6
     - 0 mV
     - 271.7 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml vssl_startup --corner fast_cap_wcs --samples 0 -j 1 --out build/crossings/vssl_startup_c6``
   * - C7
     - 0.0004 mV
     - 139.8 mV
     - spread at most 10 mV, level at most 300 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml vssl_startup --corner slow_cap_bcs --samples 0 -j 1 --out build/crossings/vssl_startup_c7``

The rows vssl_level and vssl_fast take 100 samples, so ``--samples 0``
leaves them out of these runs, and the levels above were read against
300 mV by hand. vssl_fast (at least 250 mV) belongs to the fast corner at
85 C and 0.88 V, where the array leaks most. At C3 (fast at 0.72 V) the
level is 249.4 mV, and the array leaks 78.6 nA (array_na) against the
110 nA that the row protects. At C2 and C5, the cold crossings with fast NMOS, the
level is 145.7 and 120.7 mV with 5.6 and 1.4 nA in the array.

Precharge, sense, decoder, control and tile: read_access
--------------------------------------------------------

Column 0 with the tile and 12 more cells, the real footer, control and
decoder, without mismatch (``--samples 0``). The figure is RWL 50% to the
sense output 50%. The limit is named at slow, 0 C, 0.72 V, and signoff
judged it at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - access_ns
     - Limit
     - State
     - Command
   * - C1
     - 3.620 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner slow --at temp=85 --samples 0 -j 1 --out build/crossings/read_access_c1``
   * - C2
     - 0.9668 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/read_access_c2``
   * - C3
     - 1.544 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast --at vdd=0.72 --samples 0 -j 1 --out build/crossings/read_access_c3``
   * - C4
     - 2.497 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner slow_fast --at temp=85 --samples 0 -j 1 --out build/crossings/read_access_c4``
   * - C5
     - 2.386 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast_slow --at temp=0 --samples 0 -j 1 --out build/crossings/read_access_c5``
   * - C6
     - 1.046 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/crossings/caps.toml read_access --corner fast_cap_wcs --samples 0 -j 1 --out build/crossings/read_access_c6``
   * - C7
     - 4.130 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/crossings/caps.toml read_access --corner slow_cap_bcs --samples 0 -j 1 --out build/crossings/read_access_c7``

The table above was run on the schematic tile and the estimated wire loads.
The same bench was run again at every crossing with the extracted tile in
place (the tile's layout key in signoff/tetgate.toml) and the wire loads per
cell that the generator now takes from the extraction. The figures rose by
70 to 81%, and every one is still met. The sign-off's own slow corner gives
8.05 ns on this netlist.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Crossing
     - access_ns
     - Limit
     - State
     - Command
   * - C1
     - 6.540 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner slow --at temp=85 --samples 0 -j 1 --out build/crossings/read_access_ext_c1``
   * - C2
     - 1.650 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/read_access_ext_c2``
   * - C3
     - 2.624 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast --at vdd=0.72 --samples 0 -j 1 --out build/crossings/read_access_ext_c3``
   * - C4
     - 4.318 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner slow_fast --at temp=85 --samples 0 -j 1 --out build/crossings/read_access_ext_c4``
   * - C5
     - 4.244 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/tetgate.toml read_access --corner fast_slow --at temp=0 --samples 0 -j 1 --out build/crossings/read_access_ext_c5``
   * - C6
     - 1.806 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/crossings/caps.toml read_access --corner fast_cap_wcs --samples 0 -j 1 --out build/crossings/read_access_ext_c6``
   * - C7
     - 7.471 ns
     - at most 15 ns
     - met
     - ``signoff sim signoff/crossings/caps.toml read_access --corner slow_cap_bcs --samples 0 -j 1 --out build/crossings/read_access_ext_c7``

Write driver: bit_write
-----------------------

The whole macro with masked writes over opposite data, each read back at
once, without mismatch. At C2 and C6 signoff ran the bench twice, at 0.72 V
for the bit_write and wwl_droop rows and at 0.88 V for bit_write_supply and
wwl_droop_supply. Each run took 4 to 10 minutes.

.. list-table::
   :header-rows: 1
   :widths: 7 7 8 9 14 11 44

   * - Crossing
     - Supply
     - bit_errors
     - wwl_droop_mv
     - Limit
     - State
     - Command
   * - C1
     - 0.72 V
     - 0 bits
     - 0.8841 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/tetgate.toml bit_write --corner slow --at temp=85 --samples 0 -j 1 --out build/crossings/bit_write_c1``
   * - C2
     - 0.72 V
     - 0 bits
     - 0.8645 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/tetgate.toml bit_write --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/bit_write_c2``
   * - C2
     - 0.88 V
     - 0 bits
     - 0.6228 mV
     - 0 bits, droop at most 20 mV
     - not judged (see below)
     - ``signoff sim signoff/tetgate.toml bit_write --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/bit_write_c2``
   * - C3
     - 0.72 V
     - 0 bits
     - 1.119 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/tetgate.toml bit_write --corner fast --at vdd=0.72 --samples 0 -j 1 --out build/crossings/bit_write_c3``
   * - C4
     - 0.72 V
     - 0 bits
     - 0.8962 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/tetgate.toml bit_write --corner slow_fast --at temp=85 --samples 0 -j 1 --out build/crossings/bit_write_c4``
   * - C5
     - 0.72 V
     - 0 bits
     - 0.8842 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/tetgate.toml bit_write --corner fast_slow --at temp=0 --samples 0 -j 1 --out build/crossings/bit_write_c5``
   * - C6
     - 0.72 V
     - 0 bits
     - 1.084 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml bit_write --corner fast_cap_wcs --samples 0 -j 1 --out build/crossings/bit_write_c6``
   * - C6
     - 0.88 V
     - 0 bits
     - 1.068 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml bit_write --corner fast_cap_wcs --samples 0 -j 1 --out build/crossings/bit_write_c6``
   * - C7
     - 0.72 V
     - 0 bits
     - 0.8607 mV
     - 0 bits, droop at most 20 mV
     - met
     - ``signoff sim signoff/crossings/caps.toml bit_write --corner slow_cap_bcs --samples 0 -j 1 --out build/crossings/bit_write_c7``

At C2 and 0.88 V, signoff did not judge the droop. The log reads:

``row wwl_droop_supply, not measured: wwl_droop_mv is 0.6228 against at most
20 mV, so it seems not to be printed in mV; if it is right, give the
[[bench]] as_printed = ["wwl_droop_mv"]``

The deck computes the figure in mV, so 0.6228 mV is under the limit, but the
row is recorded here as not judged and the run exits with status 1. The
bit_write bench in signoff/tetgate.toml has no ``as_printed`` entry for
wwl_droop_mv yet.

Whole macro: standby_leakage
----------------------------

The whole macro in standby with every input group at its leakiest level,
supply current divided by 256, without mismatch. It was run at C2 and C3
only. The limit of 600 pA per bit is named at fast, 85 C, 0.88 V, so these
figures are for information. The stretch row (at most 300 pA) was printed as
missed at C3 with 382.6 pA.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 20 48

   * - Crossing
     - leakage_pa_per_bit
     - Limit at fast
     - State
     - Command
   * - C2
     - 30.51 pA
     - at most 600 pA
     - for information (row printed met)
     - ``signoff sim signoff/tetgate.toml standby_leakage --corner fast --at temp=0 --samples 0 -j 1 --out build/crossings/standby_leakage_c2``
   * - C3
     - 382.6 pA
     - at most 600 pA
     - for information (row printed met, stretch row missed)
     - ``signoff sim signoff/tetgate.toml standby_leakage --corner fast --at vdd=0.72 --samples 0 -j 1 --out build/crossings/standby_leakage_c3``

