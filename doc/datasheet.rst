tetgate datasheet
=================

tetgate is a 256-bit static RAM of 16 words by 16 bits for IHP SG13G2. It is
built from sg13_lv devices only and works from one supply of 0.72 to 0.88 V
at 0 to 85 C without trim. Each bit is a ten-transistor cell, a 6T latch with
a decoupled single-ended read buffer, so a read never disturbs the latch.
Reads are self-timed: a replica column ends every read and closes a latch on
each output, and Q holds the word last read until the next read completes.
Inputs are not registered, so you hold them steady around CLK. In standby
(CEN high, CLK held low) the periphery is cut off by its own switches and the
latch ground of the array is lifted by a clamp, which brings the macro to
14.2 pA per bit at typical (0.80 V, 27 C) and 444 pA per bit
at 0.88 V and 85 C.

Every figure below names where it comes from: the schematic (the blocks'
hand-written netlists), the extracted tile (the drawn core of rows 0 to 3 and
columns 0 and 1, with column 0's precharge and sense, extracted by Magic with
capacitance only) or the model (``tetgate/model.py``). The whole-macro and
column benches simulate the extracted tile in place of its schematic and
give the rest of the array the wire loads per cell that the extraction
measured.

Ports
-----

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
CLK      input     1     rising edge starts an access; low: precharge phase
CEN      input     1     low: enabled; high: standby
WEN      input     1     low: write; high: read
A        input     4     word address
D        input     16    write data
BWEN     input     16    low: write this bit; high: keep it
Q        output    16    the word last read, from CLK to Q after the read's
                         rising edge until the next read completes; 0 in
                         standby and after wake-up until the first read
VDD, VSS supply          0.72 to 0.88 V
======== ========= ===== =====================================================

Operation
---------

While CLK is low every read bitline, the replica bitline included, is
precharged, every wordline is low and the decoder settles on the address.
When CLK rises the addressed row is read (WEN high) or written (WEN low).

In a read the row's read wordline and the replica wordline rise together.
The replica column discharges its bitline with four stacks against about
five and a half bitlines' load, so its sense stage fires after the slowest cell of the
row has reached its own sense trip. That event is DONE. DONE ends the read
and replica wordlines at their drivers and closes the 16 output latches,
and Q changes to the word read. DONE stays high until CLK falls and the
replica bitline is precharged again.

A write drives every bit whose BWEN is low and keeps every bit whose BWEN is
high. It does not raise the replica wordline, so Q keeps the word last read
through any number of writes.

::

            |<-------------- cycle, 40 ns -------------->|
                                 ___________________
    CLK    _____________________|                   |_____________
                          |<-->|                    |<-->|
    A, WEN,  ----X========|====|=== stable =========|====|====X----
    D, BWEN       setup 2 ns                        hold 2 ns
                                |<--- CLK to Q --->|
    Q      ==== previous word read =================X== word read ==
                                                   (read cycles only)

A, CEN, WEN, D and BWEN must be stable from the setup time before the rising
edge of CLK until the hold time after its falling edge. Capture Q at the next
rising edge of CLK, or at any time from the latest CLK to Q after a read's
rising edge until the earliest CLK to Q after the next read's rising edge.
The macro's own self-test controller captures Q at the next rising edge.

Standby is CEN high with CLK held low. The precharge stays on and every
wordline stays low, so the data are kept. The output latches are cleared
when CEN rises, and Q is 0 in standby and after wake-up until the first read
completes. CEN may rise from the hold time after the falling edge of any
access, a read included, while the replica column still restores its
bitline: CE falling ends DONE at once, and each output latch is cleared
through its own feedback once its slave has closed. CEN must fall at least
the wake-up time before the first rising edge of CLK after standby. After power-up Q is undefined until the first
read or standby.

Timing
------

Every time is taken between 50% crossings of the supply unless the table
says otherwise: CLK, the read wordline (RWL), the sense output of the read
column (SO), DONE and Q.

=========================== ========= ==================================================
Parameter                   Value     Reference points and source
=========================== ========= ==================================================
Cycle (CLK high half)       40 ns     the only cycle that the benches run
Setup of A, CEN, WEN, D,    2 ns      input change to CLK rising; bit_write_setup: masked
BWEN before CLK rises                 writes and reads with every input changing 2 ns
                                      before CLK rises, at slow (schematic, extracted
                                      tile)
Hold after CLK falls        2 ns      CLK falling to input change; every whole-macro
                                      bench changes its inputs 2 ns after CLK falls, and
                                      bit_write_hold runs back-to-back writes that way
CLK to Q, at most           20 ns     CLK rising to Q, with Q driving one flop's D input
                                      (sg13g2_dfrbp_1); more load on Q adds to it. Held
                                      by row clk_to_q at mean plus 3 sigma over 100
                                      mismatch samples at slow; 17.96 ns nominal at slow
CLK to Q, at least          2.5 ns    CLK rising to Q, with the same load on Q, held by
                                      row clk_to_q_min at fast; 3.67 ns nominal at fast,
                                      3.58 ns at mean minus 3 sigma (below)
Read access, RWL to SO, at  15 ns     RWL rising to SO rising (the specification's
most                                  figure, not a port timing); 8.86 ns nominal at
                                      slow, and row read_access_mismatch holds its mean
                                      plus 3 sigma
DONE before CLK falls, at   2 ns      DONE rising to CLK falling at slow, held by row
least                                 done_before_fall at mean minus 3 sigma; 3.49 ns
                                      nominal
Wake-up from standby        10 ns     CEN falling to CLK rising; wakeup: four reads after
                                      the rails start beyond any settled standby level
Access to standby           2 ns      CLK falling to CEN rising, after a read or a write;
                                      standby_entry: CEN rising at the hold and 5 ns
                                      after a read of ones and at the hold after a write,
                                      Q below 10% of VDD 50 ns later, both words read back
=========================== ========= ==================================================

CLK to Q at each corner, from the read_access bench (a read of an all-ones
word into column 0 with the extracted tile in place and Q0 driving one
flop's D input, nominal), in the sign-off run inside the ``.ci/run`` of
commit 91e41a4. No bench measures CLK to Q with another load on Q.

=========================== ======= ======= ======= ========= =========
Figure (ns)                 typical slow    fast    slow_fast fast_slow
=========================== ======= ======= ======= ========= =========
CLK to RWL                  1.323   3.624   0.674   2.130     1.823
RWL to SO (read access)     3.486   8.861   1.986   5.770     4.282
CLK to DONE                 6.235   16.514  3.422   10.440    7.765
DONE less SO (replica       1.425   4.029   0.762   2.539     1.661
margin)
CLK to Q                    6.735   17.958  3.670   11.333    8.406
=========================== ======= ======= ======= ========= =========

At slow and slow_fast the same run draws 100 mismatch samples of column 0,
the replica column and the control, and holds their spread to the rows
clk_to_q, replica_margin, done_before_fall and read_access_mismatch. The
same 100 samples at typical, fast and fast_slow come from the sweeps of
``make datasheet_sweeps`` run on commit 91e41a4 (schematic blocks with the
extracted tile), and no row judges them. Means plus or minus 3
sigma over the 100 samples:

=============================== ======= ======= ======= ========= =========
Figure (ns)                     typical slow    fast    slow_fast fast_slow
=============================== ======= ======= ======= ========= =========
CLK to Q, mean plus 3 sigma     6.981   19.052  3.765   11.979    8.691
CLK to Q, mean minus 3 sigma    6.506   16.984  3.576   10.755    8.133
CLK to DONE, mean plus 3 sigma  6.437   17.353  3.510   10.944    7.999
DONE before CLK falls, mean     13.562  2.629   16.488  9.032     11.999
minus 3 sigma
Replica margin, mean minus 3    0.921   2.203   0.531   1.353     1.072
sigma
Read access, mean plus 3 sigma  3.922   10.427  2.182   6.783     4.788
=============================== ======= ======= ======= ========= =========

The replica margin is thinnest at fast, where its mean minus 3 sigma lies
31 ps above the 0.5 ns that the rows hold at slow and slow_fast. The row
replica_margin_nominal judges fast on its nominal run alone (0.762 ns).

The read wordline and the replica wordline are below 10% of VDD before the
precharge turns on at every corner (row wordline_overlap, nominal), and on
every one of the 100 mismatch samples at slow and slow_fast (row
wordline_overlap_mismatch). Over those samples the later of the two
wordlines fell below 10% of VDD at least 0.99 ns (slow) and 7.76 ns
(slow_fast) before the precharge turned on, 1.88 and 8.29 ns on average.

Electrical characteristics
--------------------------

Corners: typical (tt, 0.80 V, 27 C), slow (ss, 0.72 V, 0 C), fast (ff, 0.88
V, 85 C), slow_fast (sf, 0.72 V, 0 C) and fast_slow (fs, 0.72 V, 85 C). The
margins are taken at 0.72 V at every corner.

=============================== ======= ======= ======= ========= ========= ==============
Figure                          typical slow    fast    slow_fast fast_slow Source
=============================== ======= ======= ======= ========= ========= ==============
Read access, RWL to SO (ns)     3.486   8.861   1.986   5.770     4.282     extracted tile
CLK to Q (ns)                   6.735   17.958  3.670   11.333    8.406     extracted tile
Hold SNM (mV)                   221.3   234.4   153.2   231.0     145.5     schematic
Read SNM (mV)                   265.4   295.2   207.0   295.7     205.2     schematic
Write trip point (mV)           161.3   83.6    254.5   99.5      244.2     schematic
Half-select SNM (mV)            105.7   130.6   60.4    135.7     65.0      schematic
=============================== ======= ======= ======= ========= ========= ==============

The margins are mean minus 3 sigma over 100 fixed-seed mismatch samples of
one cell with its column loads, from the sign-off run inside the
``.ci/run`` of commit 91e41a4, as are the read access and CLK to Q. Hold
SNM is the worse of the enabled and the standby state, with the latch ground
at the level that the bias block settles to. The limits are 100 mV for hold
and read SNM, 80 mV for the write trip point and 50 mV for half-select. The
model's access time, its error and the lowest working supplies of 256 bits
and 16 kb with their bounds come from the model bench of the same run at
every corner (The model, below).

================================= ========= ===================================================
Figure                            Value     Condition and source
================================= ========= ===================================================
Read energy                       0.986 pJ  typical, an all-ones word read after a read of the
                                            same word, supply charge of the cycle (schematic,
                                            extracted tile); limit 1.0 pJ. A read that changes
                                            the address or turns Q from 0 to 1 takes more,
                                            because the decoder and the output latches also
                                            switch.
Write energy                      0.637 pJ  typical, ones written over zeros after a write of
                                            zeros, same bench, over the cycle from the falling
                                            edge before the write to its own, which holds the
                                            bitline restore of the write before it and not its
                                            own; with its own restore a write of ones takes
                                            more.
Standby leakage per bit           444 pA    fast, 0.88 V, 85 C, inputs at the state that leaks
                                            most (schematic, extracted tile); limit 600 pA,
                                            stretch goal 300 pA not met
Standby leakage per bit           42.2 pA   fast, 0.88 V, 0 C; 82.5 pA at 27 C and 184.3 pA at
                                            55 C
Standby leakage per bit           14.2 pA   typical, 0.80 V, 27 C, inputs at the state that
                                            leaks most (schematic, extracted tile); 3.64 nA
                                            for the macro
================================= ========= ===================================================

No bench measures the energy of a read that changes the address or Q, or of
a write with its own restore.

A read's supply charge at typical splits by block as follows. Each block's
supply pins were given their own 0 V source in a copy of the read_energy
deck, run outside the sign-off on the design of commit 627f25c (its CE
pull-down then 1.2 um, which does not switch in a read) with 1 ns steps, and each source's current was integrated over the read's window (the
falling edge before the read to its own). The blocks add up to the supply's
1,232 fC (0.986 pJ), and the switched rails' own share is under 1 fC.

=============================================================== ======= =====
Block                                                           Charge  Share
=============================================================== ======= =====
Read bitlines of columns 1 to 15 (precharge and keeper)         405 fC  33%
Sense stages of columns 1 to 15 (skewed inverter and buffer)    162 fC  13%
Replica sense, DONE buffer and DONE driver                      162 fC  13%
Read wordline drivers and their header (a row and the replica)  149 fC  12%
Replica bitline (precharge and keepers)                         132 fC  11%
Control (PCB, REN, DONE's complement, CE, WEN, WREN)            82 fC   7%
Output latches (16)                                             65 fC   5%
Column 0 in the drawn tile (precharge, sense, eight cells)      40 fC   3%
Cells of the read row outside the tile (foot pull-ups)          22 fC   2%
Decoder's predecoders and NAND3 gates                           9 fC    1%
Replica cells and write drivers                                 6 fC    0%
=============================================================== ======= =====

Every read bitline of an all-ones word is fully discharged by the time DONE
ends the read at typical, because DONE is timed for the slowest cell at
slow, so the bitlines and their sense stages' crowbar current take nearly
half of the read. The schematic's budget of 0.90 pJ (row read_energy_budget),
which leaves room for the wire that drawing the periphery adds, is not met.
doc/failures.rst ('Read energy over its budget') records the attempts.

At typical the supply current splits into 2.25 nA for the 248 cells outside the tile, 0.06 nA for the tile, 0.47 nA for the write drivers, 0.34 nA for the decoder, 0.28 nA for the read paths outside the tile, 0.11 nA for the replica, 0.08 nA for the output latches and 0.04 nA for the control, and the latch ground
settles at 145 mV.

Pin capacitance
---------------

Each input is driven alone from a 100 ps ramp through 100 ohm while the macro
is enabled and idle (CEN low, CLK low, WEN high, A and D at 0, BWEN high). Its
capacitance is the charge into the pin over an edge divided by VDD, and the
table gives the mean of the rising and the falling edge at typical (tt, 0.80
V, 27 C). The charge includes what the first stage behind the pin couples
back while it switches, so CLK's figure holds the start of a read.

========== ========= ====== ====== =====================================================
Pin        Mean (fF) Rise   Fall   Same by construction
========== ========= ====== ====== =====================================================
CLK        6.82      6.79   6.86
CEN        5.34      5.34   5.34
WEN        4.18      4.18   4.18
A0         2.69      2.66   2.72   A2, which drives the upper predecoder as A0 drives
                                   the lower one
A1         2.82      2.87   2.76   A3 likewise; A1 and A3 sit at the foot of their NAND2
                                   stacks
D0         2.61      2.52   2.71   D1 to D15, each on its own copy of the write driver
BWEN0      1.01      0.99   1.04   BWEN1 to BWEN15, likewise
========== ========= ====== ====== =====================================================

The rows pin_cap_* hold each figure to the published maximum: 12 fF for CLK,
6 fF for CEN and WEN, 4 fF for A and D, and 2 fF for BWEN. Each source's
current is counted by a charge meter in the simulator, which reads 1% or
better on known capacitors (tests/test_pin_cap.py).

Where the figures were made:

* Margins, read access and CLK to Q at every corner with their mismatch
  spread at slow and slow_fast, standby leakage at 85 C, read and write
  energy, the pin capacitances and the model's figures: the sign-off run
  inside the ``.ci/run`` of commit 91e41a4 in a fresh clone with an empty
  HOME (``signoff run signoff/tetgate.toml``). The run inside the
  ``.ci/run`` of commit 317e844 gave the same nominal read figures at every
  corner, the same spread at slow and slow_fast and the same model fits.
* Standby leakage at typical and against temperature at fast, read access
  and CLK to Q against supply, and the mismatch spread of the read at
  typical, fast and fast_slow: the commands of ``make datasheet_sweeps`` on
  commit 91e41a4, run with 8 jobs in place of its 2. The leakage bench
  settles for 1 ms, which was chosen at 85 C. Its figures at 85 C and the
  pin capacitances were the sign-off's to the digit.
* The read's charge split by block: the run on commit 627f25c named above.
* The setup run at slow_fast: ``signoff sim signoff/tetgate.toml
  bit_write_setup --corner slow_fast`` on the decks of commit 2646ce8, before
  the self-timed read; the sign-off runs this bench at slow alone.

Curves
------

.. image:: plots/read_access.png

Read access (RWL to SO) and CLK to Q against supply at slow, typical and
fast (``make datasheet_sweeps``, extracted tile). Only the read access at
slow and 0.72 V is held to the 15 ns limit.

.. image:: plots/standby_leakage.png

Standby leakage per bit against temperature at fast, 0.88 V.

.. image:: plots/margins.png

Cell margins at each corner at 0.72 V against their limits (schematic), drawn
by ``tools/plot_datasheet.py --margins`` from the sign-off run inside the
``.ci/run`` of commit 91e41a4.

.. image:: plots/model.png

The model's bit-failure probability against supply, and the lowest working
supply against array size at each corner. Hollow triangles mark a bound. One
that points down means that the array still works at the bottom of the
model's range, and one that points up means that it still fails at the top.

.. image:: tile_layout.png

The drawn core tile (``make plot``).

The model
---------

The figures of this section and ``tetgate/model_fits.csv`` come from the
model bench of the sign-off run inside the ``.ci/run`` of commit 91e41a4
(schematic blocks, extracted tile), taken into the table by ``make
model_table``.

The model predicts the read access time and the probability that a bit
fails, and from it the lowest supply at which an array of a given size works.
Its bench (``python3 -m tetgate.model_bench``, run by signoff at every corner)
takes every term from simulations of the macro's own netlists at that
corner.

The access time is

    t_access = t_wl + C_RBL dV / (I_read - I_keeper) + t_sense

where t_wl is the read wordline's rise from 50% to 90%, driven from CLK
through the control block and the decoder onto a row of 16 read gates and its
wire; C_RBL is the read bitline's capacitance at the middle of its swing
(the tile with its read path, 12 more cells and their wire, by an AC run); dV
is the swing from the supply to the sense stage's trip point; I_read is the
mean stack current over that swing, with the 16 stacks of an all-ones word on
the read-ground footer and the other 15 bitlines at the supply; I_keeper is
the keeper's mean current over the same swing; and t_sense is the time from
the trip point to SO at half the supply in a read of an all-ones word. In
that read every column holds a 1 in the selected row and discharges its own
bitline through its own precharge, keeper and sense stage, all 16 stacks pull
through the control block's read-ground footer, and the 16 sense stages
switch on the standby switches' rails. Columns 1 to 15 carry the wire of a
whole column but not its 15 idle cells, as in the read_access bench. The
bench compares the sum with the read access of column 0 simulated on
transistors (the read_access bench's own deck, with a measure of the replica's
discharge added), within 15% at every corner.

A bit fails when any of four margins fails: hold SNM (the worse of the enabled
and the standby state) or half-select SNM at or below 0, a write trip point at
or below 0 on either side, or a read that ends after DONE allows it. The
write trip point is swept from each side, WBL pulled down with Q high and
WBLB pulled down with QB high, and a sample that holds the wrong state at the
start of a sweep or never flips counts as 0. Each side has its own fit, and
the two tails are added. Each margin is a Gaussian fitted to 32 fixed-seed
mismatch samples of one cell at 0.56, 0.64 and 0.72 V. Between the fitted
supplies the means and sigmas are interpolated linearly and the access terms
as logarithms. An array of N bits fails with probability 1 - (1 - p_bit)^N,
and its lowest working supply is where that reaches 0.1%. The search stays
within 50 mV of the fitted supplies.

A read of a 1 is right only when SO has crossed, and the output latch's
master has settled on it, before DONE rises. The time that DONE allows is

    t_allowed = (t_DONE - t_RWL) - t_setup

where both terms are taken from the model bench's transistor column at the
corner's own supply, each as a ratio to that column's read access, and are
scaled with the model's nominal access time at every other supply. The
model thus assumes that the replica column and the latch slow down with
the supply as the read column does. A bit's access time is the access
equation above with the cell's own stack current, drawn from the stack's
fitted spread applied to the footer-loaded current of the access terms.

DONE has a spread of its own. The replica's four stacks average their
currents, so the sigma of its discharge is the nominal discharge times the
stack's sigma over its mean, divided by sqrt(4). The nominal discharge is
measured on the transistor column, from RRWL at half the supply to RRBL at
the sense trip point, and is scaled with the column's discharge term
(C_RBL dV / (I_read - I_keeper)) at the other supplies. The mismatch of the
replica's wide sense inverter and DONE buffer is left out. The failure
probability of a bit, P(t_access > t_allowed) with both random, is
integrated over DONE by 64-point Gauss-Hermite quadrature. It matches the
closed form of two Gaussians in time within 1e-4 (tests/test_model.py).

============================== ======= ======= ======= ========= =========
At the corner's own supply     typical slow    fast    slow_fast fast_slow
============================== ======= ======= ======= ========= =========
RWL to DONE (ns)               4.912   12.889  2.748   8.309     5.943
Latch setup (ns)               0.458   1.313   0.214   0.737     0.589
RWL to DONE / access           1.409   1.455   1.384   1.440     1.388
Latch setup / access           0.131   0.148   0.108   0.128     0.138
Replica discharge (ns)         3.018   7.531   1.782   4.794     3.692
============================== ======= ======= ======= ========= =========

The fits table holds both ratios and the sigma of DONE (done_ratio,
setup_ratio, done_sigma_ns) at each fitted supply. At slow and 0.72 V, DONE
allows 11.00 ns after RWL with a sigma of 0.244 ns.

A fit of 32 samples leaves sigma uncertain, and a 16 kb array is judged 5.3
sigma out. The bench therefore also prints each lowest supply with every
fitted sigma, DONE's included, raised to its upper 95% confidence limit,
sigma sqrt(31 / 19.281), which is 1.268 times the fitted value
(vmin_256b_bound_v, vmin_16kb_bound_v). The chi-square point is computed in
tetgate/model.py.

The write trip point limits the lowest working supply at slow and
slow_fast, and the read at typical. At slow the 256-bit macro works down to
0.669 V, under the project's 0.72 V, and a 16 kb array down to 0.705 V,
above the stretch goal of 0.65 V. With every sigma raised to its bound these
become 0.724 V, and for 16 kb a supply above 0.77 V, the top of the model's
range. At slow and 0.67 V the model gives a bit a write failure probability
of 3.3e-6 against 6.1e-8 for the read (``python3 -m tetgate.model failure
--supply 0.67 --corner slow``). DONE comes about 1.3 nominal accesses after
RWL once the latch's setup is taken off, so a read fails only for a cell
whose stack current is about a quarter below the mean.

Command line
~~~~~~~~~~~~

The model answers from ``tetgate/model_fits.csv`` without a simulation. Each
command first names the table and the run that made it.

.. code-block:: text

    python3 -m tetgate.model vmin --bits 4096 --corner typical
    python3 -m tetgate.model failure --supply 0.70 --corner slow

``vmin`` prints the lowest working supply of an array of that many bits
(``vmin_v``) and its bound (``vmin_bound_v``). ``failure`` prints the
failure probability of each margin, of one bit and of an array (``--bits``,
256 by default) at one supply. A corner that the table does not hold, a
supply outside the fitted range (0.56 to 0.72 V), a size below one bit or an
array that still fails 50 mV above the fitted range stops the command with
exit code 2 and a message. ``--fits`` reads another table.

Self-test controller
--------------------

``rtl/tetgate_bist.sv`` (module tetgate_bist) runs March C- over the 16 words
with five data backgrounds (solid, checkerboard, row stripes, column stripes
and column pairs). Each background runs any(w0), a masked element up(w with
half of the bits masked, r, w0), up(r0,w1), up(r1,w0), down(r0,w1),
down(r1,w0), a standby pause and any(r0). The masked element alternates the
kept byte by word and by background, so a BWEN bit stuck at either level is
found. The whole test takes 1,078 cycles with a pause of 6 cycles.

============ ========= ===== ====================================================
Port         Direction Width Function
============ ========= ===== ====================================================
clk          input     1     the macro's clock (40 ns, high in the second half)
rst_n        input     1     asynchronous reset, active low
start_pulse  input     1     a rising edge starts a test
pause_cycles input     16    length of the standby pause in cycles (0 gives 1)
Q            input     16    the macro's read data
CEN, WEN, A, output          to the macro, each from a flop
D, BWEN
clock_hold   output    1     high: hold the macro's CLK low (CLK = clk and not
                             clock_hold)
busy         output    1     a test is running
done         output    1     the last test has finished, held until the next start
fail         output    1     the last test found a mismatch, held until the next
                             start
fail_address output    4     word of the first mismatch
fail_bit     output    4     lowest mismatching bit of that word
============ ========= ===== ====================================================

The macro's inputs leave from flops on the falling edge of clk, so they
change inside the window between the macro's hold and setup times. Q is
captured on the rising edge after the read, when the macro holds it, and
compared on the falling edge after that. The controller needs the macro's held
Q: the latest CLK-to-Q (20 ns) must pass before the capturing edge, and the
next read may change Q no sooner than the earliest CLK-to-Q (2.5 ns) after it.
After the last read of a test, CEN stays low with CLK held for one more cycle,
because standby clears Q before the controller's capturing edge. The macro
itself would allow CEN to rise at the hold time after that read. Reset is asynchronous and
gives every output a defined value before the first clock edge.

The controller is checked in Icarus under cocotb (``make bist``). The macro is
a Python memory whose timing comes from ``tetgate/macro.py``. Each read
changes Q once, after a CLK-to-Q drawn with a fixed seed as 2.5 ns, 20 ns or a
point between them, and Q then holds through the falling edge, later writes
and idle cycles. Q clears as CEN rises and stays 0 after wake-up until the
first read. Its 35 cases are a fault-free memory, stuck-at 0 and 1, transition
faults up and down, inversion and idempotent coupling between neighbouring
words and between neighbouring bits in both directions, a retention fault that
appears only across the pause, a BWEN bit stuck at each level, a memory whose
Q shows the inverted word from the earliest CLK-to-Q to the latest (a
controller that samples Q too early fails it), and the bits that the model
predicts to fail at 0.579 V, 90 mV below the macro's lowest working supply at
slow (0.669 V); the bench steps down from 30 mV below it in 10 mV steps until
the model predicts a failing bit. Every case gives its expected verdict, and every access follows March C-
in order. The reset test (21 reset lengths and release phases, every output
sampled twice a cycle for 60 cycles) finds no unknown output. A controller
that captures Q on the falling edge after the read samples it exactly at the
latest CLK-to-Q, which ties in the zero-delay simulation and passes. In the
flow's constraints Q then arrives at the falling edge itself and leaves no
setup time.

The stock OpenROAD flow for sg13g2_stdcell (``python3 flow/run.py``) maps the
controller to 669 cells (10,230 um² after synthesis) and routes it with no
violation. The kit's Liberty stops at 1.08 V, so the flow works in the
library's time: the kit's inverters are K = 5.21 times slower at the macro's
slow corner than at the slow library's condition (ss, 1.08 V, 125 C), and
K_fast = 2.29 times slower at the fast corner than at the fast library's
condition (ff, 1.32 V, -40 C), both measured in ngspice. The period is 40 ns
divided by K, 7.68 ns. Q's latest CLK-to-Q (20 ns) and the macro's setup
(2 ns) are divided by K, and Q's earliest CLK-to-Q (2.5 ns) and the macro's
hold (2 ns) by K_fast. Q is timed from the rising edge of the read to the
rising edge that captures it. With a 5% derate the worst setup slack is
0.148 ns (slow library, on the busy output) and the worst hold slack 0.200 ns
(fast library). These figures come from ``signoff sim signoff/tetgate.toml
bist_flow`` on the routed netlist with the kit's Liberty.
