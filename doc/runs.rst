Runs and checks
===============

This page keeps the run times of the sign-off and the one-off checks behind
some of the design's choices. The README gives the current results.

Run times
---------

The whole-macro benches run on one core each, with gear integration at
reltol 1e-4, the KLU solver and a maximum step of 0.5 ns, with no
breakpoints on CEN, and the column bench read_access runs at 1 ns. The
pattern's step limit is 50 ns, so its steps grow through its standby. Steps
of 2 ns still stopped reads at slow_fast with 'timestep too small' after the
standby rails were decoupled and CE's fall sharpened (``doc/failures.rst``,
'A NaN behind timestep too small'). Every transient
deck prints ngspice's time points and iterations, which repeat exactly for a
deck and seed where CPU minutes vary by a tenth, so the README's table gives
both (tools/run_counts.py). KLU took
the same time points as Sparse 1.3 in the first 760 ns of the pattern at
typical, in two thirds of the time. Each pattern run took 35 to 37 minutes
in the ``.ci/run`` of commit cad22e8 and 37 to 40 in that of 07bca3c, 29
to 33 minutes with the pacer of behavioural sources that was taken out
again, and 28 to 32 minutes with the pacer of independent sources in that
of 0551041 (``doc/failures.rst``, 'Sign-off over its CPU budget'). The README gives
the CPU minutes by bench of the last ``.ci/run`` (Run times).

The rows of the self-timed design took 437 CPU minutes in the ``.ci/run`` of
commit cad22e8 (75 minutes of wall time), 480 in that of 76ec3c0, which
shared the machine with the datasheet sweeps for 15 minutes, 393 in that of
c07fb75 with a step pacer in the pattern and the model and hold_snm benches
without the stand-in (61 minutes), 388 in that of 1623d92 (59 minutes), and
442 in that of 07bca3c without a pacer (67 minutes), and 378 in that of
0551041 with the pacer built from independent sources (58 minutes). The same
decks took 385 in the run of f41301a (59 minutes), whose table the README
gives.

The ``.ci/run`` of commit ec8a3b3, with no step pacer and no CEN points,
took 4,575 s of wall time, 3,831 s of it in the rows of
``signoff run signoff/tetgate.toml``. Every row met but two: read_energy_budget,
which is pending, and wordline_overlap_mismatch, which was not judged because
its configuration named the row driver as its cell, and the bench holds the
row drivers only inside the decoder. The row now names the decoder.
The ``.ci/run`` of commit 91e41a4 then took 4,599 s, and its rows 484 CPU
minutes, with the same time points and iterations as the later runs whose
counts the README gives.

The table below is the earlier one, from the ``.ci/run`` of commit 03a1ed9,
the design before the self-timed read, in a fresh clone with an empty HOME
on 8 cores.
Each run is timed from its deck being written to its log's last line, in the
run folders under build/signoff/, so waits for a core are not in it. The
command benches (model, bist, bist_reset, bist_flow) are timed the same way,
from their run folder's first file to its last.

The same decks run at very different speeds on this machine. Each pattern
run took 28 minutes in the ``.ci/run`` of 727c140, 56 minutes in that of
3d45206 and 33 minutes in that of 03a1ed9, with no other simulation started
on the machine during the last two. The six pattern runs set the wall time:
they start together and end last but for the queued read_access and wakeup
runs.

=========================== ==== =========== ================== ===============
Bench                       Runs CPU minutes Minutes a run      CPU minutes in
                                                                the run of
                                                                3d45206
=========================== ==== =========== ================== ===============
pattern                     6    196.3       32.7 (at most      336.5
                                             34.7)
read_access                 201  81.8        0.41               66.4
bit_write                   10   50.6        5.1                65.2
model                       5    17.5        3.5 (at most 4.3)  not built
wakeup                      5    11.6        2.3                10.7
hold_snm                    500  6.0         0.01               9.6
bit_write_setup             1    5.3         5.3                not built
half_select                 500  4.1         0.01               3.3
read_snm                    500  3.8         0.01               5.9
bist_flow                   1    2.9         2.9                not built
read_energy                 1    2.6         2.6                4.6
standby_leakage             1    2.4         2.4                4.8
write_trip                  500  2.4         under 0.01         5.8
bist                        1    0.2         0.2                not built
bist_reset                  1    under 0.1   under 0.01         not built
vssl_startup                5    under 0.1   under 0.01         under 0.1
tile_rw (signoff/tile.toml) 5    2.8         0.56               2.1
all benches                      390                            515
=========================== ==== =========== ================== ===============

The model bench is held to 5 CPU minutes a corner because its fault reruns it
at every corner. In the same run its longest corner took 4.3 minutes in the
spec and 4.8 minutes in the fault (pulldown_minimum_width, 18.0 CPU minutes
over the five corners). The other faults rerun short benches: write_trip (3.1
CPU minutes), bist (0.1) and vssl_startup (under 0.1).

read_access runs 200 of its 201 times for read_access_mismatch. Its deck
loads Q1 to Q15 with the kit flop's input stage alone in place of the whole
flop, which no figure reads. At slow it gives 8.054 ns against 8.0548 ns with
the sixteen flops, in 25 s against 42 s (``signoff sim signoff/tetgate.toml
read_access --corner slow --samples 0``, the second run beside two others).

The whole runs took these times:

* ``signoff run signoff/tetgate.toml`` inside the ``.ci/run`` of 03a1ed9: spec
  2,973 s, faults 587 s (4,008 s and 29 s in the run of 3d45206, before the
  model's fault).
* ``signoff run signoff/tile.toml`` inside it: spec 36 s, DRC 6 s, LVS and pex
  1 s each.
* The whole ``.ci/run``: 3,629 s (60 min), under the plan's 90 min with the
  model and the flow. The specification's aim of 30 min is not met, because
  of the pattern runs (4,084 s in the run of 3d45206).

Latch-ground stand-in
---------------------

The bias block's start-up bench (vssl_startup) and hold_snm carry a stand-in
for the array's load on the latch ground (benches/vssl_load.sp), built from
the cell's own devices as one instance of 16 fingers for each row, with the
latch ground's wire. It was checked against the whole macro in standby at
every corner with the 56 um footer and the three-stack clamp. The macro ran
standby_leakage with 20 ms of standby (SETTLE_NS set to 20 ms in a copy of
the bench generator, which also summed the three clamp stacks), then
``signoff sim signoff/tetgate.toml standby_leakage --corner NAME -j 2`` on
the schematic with the extracted tile. This ran before the replica column
and the output latches were added, which are not on the latch ground. The
stand-in's figures come from an operating point of the vssl_startup deck,
whose level equals the one its transients settle at. The current is the
latch ground's, footer and clamp together.

========= ====================== ====================== ==========
Corner    Macro                  Stand-in               Difference
========= ====================== ====================== ==========
typical   2.162 nA at 145.0 mV   2.172 nA at 145.2 mV   +0.5%
slow      0.0895 nA at 139.6 mV  0.0903 nA at 139.8 mV  +0.9%
fast      87.49 nA at 271.6 mV   87.52 nA at 271.7 mV   +0.0%
slow_fast 0.3868 nA at 149.6 mV  0.3893 nA at 149.8 mV  +0.6%
fast_slow 37.13 nA at 215.4 mV   37.15 nA at 215.5 mV   +0.0%
========= ====================== ====================== ==========

With its high-side pull-ups as one instance of 16 fingers a row, the
stand-in came out 11% low at slow_fast and 12% low at slow. The kit's model
gives a finger of such an instance less gate current than a single device of
the same size, and that gate current is half of the latch ground's current
when cold. Each row's pull-ups are now one device of the cell's size with
m=16, which gives the current of 16 single devices. A first stand-in without
the high side's pull-up and the read device came out 12% low at typical and
47% low at slow.

Wire loads: extraction against the estimates
--------------------------------------------

The array generator (``tetgate/array.py``) puts a wire load on every line
for the cells outside the tile. It used estimates of 8 fF for a whole
bitline, 6 fF for a whole wordline and 10 fF for RGND. The extraction of the
drawn tile (``signoff extract signoff/tile.toml tetgate_tile``, Magic, wiring
capacitance only, on the tile as ``layout/tile.py`` draws it now) gave these
totals over the tile:

====== ===================== ================================
Net    Extracted in the tile Cells on it in the tile
====== ===================== ================================
RBL0   6.95 fF               4, and column 0's read path
RBL1   5.15 fF               4 (2.97 fF of it to WBLB1)
WBL0   2.47 fF               4
WBLB0  5.09 fF               4
RWL0   6.19 fF               2
WWL0   6.33 fF               2
RGND   26.6 fF               8
VSSL   37.7 fF               8
====== ===================== ================================

Every line differed from its estimate by more than 20%, so the generator now
takes its loads per cell from the extraction:

===== ======================== ========================== =========================
Line  Estimate per cell before Extracted per cell, now    Whole line now
                               used
===== ======================== ========================== =========================
RBL   0.50 fF                  1.29 fF (0.74 fF of it to  22.4 fF with the read
                               WBLB, kept as a coupling)  path's 1.80 fF
WBL   0.50 fF                  0.62 fF                    9.9 fF
WBLB  0.50 fF                  1.27 fF (0.74 fF of it to  20.4 fF
                               RBL)
RWL   0.375 fF                 3.10 fF                    49.6 fF
WWL   0.375 fF                 3.33 fF                    53.3 fF
RGND  0.04 fF                  3.33 fF                    853 fF
VSSL  none                     4.71 fF                    1,206 fF
===== ======================== ========================== =========================

The wordlines are the furthest off: four Metal4 lines (WWL, RWL, VSSL, RGND)
share each 3.35 um row, and the mirrored rows put two RWLs side by side. With
these loads and the extracted tile, read_access at slow went from 4.82 ns to
8.05 ns (``signoff sim signoff/tetgate.toml read_access --corner slow
--samples 0``), against 15 ns.
