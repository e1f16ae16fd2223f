Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.

Half-select margin at 85 C
--------------------------

The first cell (pull-down 0.30/0.13 um, cell ratio 2) missed the half-select
row at fast and fast_slow, 0.72 V: 21 mV and 28 mV at mean minus 3 sigma
against 50 mV (``signoff sim signoff/tetgate.toml half_select``, 100
samples). At 85 C the access device pulls the stored 0 up further than the
cell ratio of 2 allowed. A longer access device cannot help, because the lv
NMOS is stronger at L 0.18 to 0.35 um than at 0.13 um (on-current table).
The pull-down was widened. At 0.60 um the fast corner gave 50.4 mV and at
0.75 um it gave 60.4 mV, so the cell uses 0.75 um.

Read-stack current at slow
--------------------------

With RA, RD and FN at 0.30/0.13 um the read-stack table gave 1.7 uA at slow
with 16 stacks on a 4 um footer (1.9 uA on 8 um), below the 2.5 uA that the
access budget needs. Because of the reverse short-channel effect the same
width at L 0.25 um gives 3.6 uA on an 8 um footer. The idle stack sees no drain
voltage in standby, so the longer devices cost no standby leakage.

Closed lobe measured as open
----------------------------

The first noise-margin code took each lobe as the largest gap of one sign
anywhere along the rotated axis. Its test with a monostable latch returned
200 mV where the margin is zero, because the single crossing leaves gaps of
both signs on the wrong sides. The lobes are now split at the metastable
crossing nearest u = 0, and the test passes.

Write-driver hold on the wrong edge
-----------------------------------

The first write driver placed its long-channel devices on the stages that
switch when WREN rises, so the enable was delayed at the start of a write
and released with no hold at its end. The long devices were moved to the
pull-down of the second stage and the pull-up of the third, which switch
when WREN falls. Both are on in standby, so they add no leakage.

Whole-macro run time
--------------------

The first masked-write run (340 ns of the whole macro) took 8 minutes on
one core, so the 66-cycle pattern would have taken about an hour against the
12-minute budget. Profiling a 120 ns piece showed two causes. The operating
point took about 105 s with gmin stepping, and ngspice limits its step to
the print step (0.1 ns) when no maximum step is given, so the run took
1,457 time points. Each Newton iteration costs about 26 ms for the 4,099
PSP devices of the macro (3,399) and its bench. The benches now start from the
latch states with uic and give a maximum step of 1 ns (2 ns in the pattern),
which brought the same piece from 144 s to 69 s. The pattern still takes
31 minutes on a lightly loaded machine and 36 to 39 minutes inside a whole
sign-off run, so the 12-minute budget of the plan is not met. The cost is
the PSP evaluation of every device at every iteration, and the bench keeps
its 16 flop loads and 39 input buffers, 700 of the 4,099 devices (17%).
With the model, the flow and four faults, the whole ``.ci/run`` of commit
03a1ed9 took 60 minutes on 8 cores, twice the 30 minutes that the
specification aims at and under the plan's 90; the six pattern runs, 33
minutes each side by side, set it.

Pattern stops at reltol 1e-3
----------------------------

With reltol 1e-3 (and 5e-4) the pattern stopped with 'timestep too small'
3 to 5 ns after a rising edge of CLK in the reads that follow standby, and
at 2.9 ns after the uic start at 0.80 V. Neither an operating point in place
of uic, nor itl4 = 100, nor 0.5 ns source edges, nor rshunt = 1e11 moved
the failure. At
reltol 1e-4 the same deck ran to the end with zero bit errors, so the
pattern keeps reltol 1e-4.

Read-stack table from a start-up transient
------------------------------------------

The first read-stack table took the current 2 ns after a uic start, so the
figure carried the charging of the stack's inner nodes and moved with
unrelated cell sizes (3.2 uA before the pull-down was widened, 2.5 uA
after). The table now takes the current at an operating point with RBL at
the supply and the stored 1 set by nodesets, which is the current at the
start of a read.

Read access run ended before Q fell
-----------------------------------

In the first whole sign-off run the read_access row and the 100 slow samples
of read_access_mismatch gave no value. The deck stopped 4 ns after the last
falling edge of CLK, but at slow Q falls 5.3 ns after it, so the measure of
Q's hold found nothing and voided the run. An earlier version of the same
measure had also started its search at the falling edge that ends the write
cycle, and printed 42.5 ns. The deck now runs 15 ns past the last edge and
searches from the rising edge of the read, which gives 5.28 ns at slow.

Write-trip operating point through the transient fallback
---------------------------------------------------------

Three of the 500 write_trip runs of the first whole sign-off run (two at
fast_slow, one at fast) reached their first operating point only through
ngspice's transient fallback, which can leave a latch unsettled. They still
started from the stored 1, but the deck now allows 1,000 DC iterations, and
the sample that failed reaches its operating point directly.

Wire loads counted twice
------------------------

The top level put 5 fF on REN and 12 fF on WREN for the wires along the
rows, while the decoder already carries 8 fF on each. The top level now
keeps only the 7 fF of WREN's run to the write drivers.

Standby rails droop more than planned
-------------------------------------

The VDDZ header and VSSZ footer were sized against planned loads, which gave
28 mV and 21 mV at slow. With the sense, wordline-driver and write-driver
sizes now in use, the control block's wake-up bench gave 45 mV on VDDZ in an
all-ones read and 48 mV on VSSZ in a 16-bit write at slow, and 107 mV on
VDDZ at fast. The write wordline drivers sat on VDDZ, so WWL in a write was
lower than the one-cell write-trip bench assumed. They now have a header of
their own (VDDW, 4 um at L 0.35 um), and bit_write measures the written
row's WWL at most 0.92 mV below VDD at slow and fast_slow. write_trip now
drives WWL through tetgate_wl_driver from a rail 20 mV below VDD, the most
that the wwl_droop rows allow, and gives 83.6 mV at slow against 80 mV
(103 mV with WWL at VDD). The VDDZ and VSSZ droop itself is unchanged, and
the whole-macro rows meet with it.

Standby leakage
---------------

The specification allows 600 pA per bit at fast. Each attempt below was run
with ``signoff sim signoff/tetgate.toml standby_leakage --corner fast`` on
the whole macro, schematic, at the input state that leaks most.

1. First cut, latch ground tied to VSS: 1,914 pA per bit (489.9 nA with BWEN
   held low; 437.9 nA with BWEN high). The block breakdown showed 280 nA in
   the array and 138 nA in the write drivers, most of it the current that
   their bitline pull-ups pass through the off access devices into the
   stored zeros. The write driver's enable gate added 52 nA with BWEN low
   and its data inverter 12 nA with D high.
2. tetgate_vssl_bias with one 0.15/0.13 um diode clamp and a 16 um footer,
   every idle off side behind VDDZ or VSSZ: 463 pA per bit (118.6 nA,
   latch ground at 252 mV). Met, but a fully masked write lifted the latch
   ground 16.4 mV at slow against the 10 mV of the plan.
3. Two diodes in series and a 32 um footer: 432 pA per bit (110.5 nA). The
   masked write still lifted the latch ground 13.9 mV at fast_slow.
4. A 56 um footer: 448 pA per bit (114.7 nA). The stand-in bench puts the
   latch ground at 262 mV at fast, and the masked write lifts it 5.3 mV at
   slow and 8.2 mV at fast_slow. This is the design.

The stretch figure of 300 pA per bit stays unmet. The array alone draws
about 92 nA (360 pA per bit) at this level, because the 0.75 um pull-down
that half-select needs leaks more than the stretch budget.

Stand-in for the array's latch-ground load
------------------------------------------

An operating point of the whole macro in standby left every latch
metastable (q and qb both at 0.30 V, 207 uA), although nodesets gave the
stored states, because gmin stepping discards them. The standby bench
therefore runs a transient of 1 ms with steps of up to 5 us, which gives the
same figure at 2 ms, and the bias block's own start-up bench runs for 2 s on
a stand-in built from the cell's devices. Its first form started from .ic
with uic and stopped with 'timestep too small' at 10 ps. It now holds the
latch ground with a switch for the operating point and the first
nanosecond.

Wire loads estimated far too low
--------------------------------

The array generator put 8 fF on a whole bitline, 6 fF on a whole wordline
and 10 fF on RGND, typed in before anything was drawn. The extraction of the
drawn tile (``signoff extract signoff/tile.toml tetgate_tile``) gave 1.29 fF
per cell on RBL and 1.27 fF on WBLB, most of it their coupling to each other
side by side on Metal3, 3.10 fF per cell on RWL and 3.33 fF on WWL, because
four Metal4 lines share each 3.35 um row, and 3.33 fF per cell on RGND and
4.71 fF on VSSL, which had no load at all. Every figure that rests on a line's
load was therefore optimistic: read_access at slow was 4.82 ns on the
estimates and is 8.05 ns with the extracted tile and the extracted loads per
cell (``signoff sim signoff/tetgate.toml read_access --corner slow --samples
0``). The generator now takes every load per cell from the extraction and
keeps the RBL to WBLB share as a coupling capacitor. The limit of 15 ns is
still met; the size comments of the wordline driver and the precharge give
the load that their figures were taken on.

Model access time too short
---------------------------

The first model took the sense stage's delay from an ideal voltage ramp on
its input and the wordline's rise from a kit buffer driving the wordline
driver. Against the transistor column it read 11.4% short at slow, 14.2% at
typical and 17.0% at fast (``signoff sim signoff/tetgate.toml model``), so
it missed the 15% limit at fast. The column showed the cause: from the sense
trip to SO at half the supply it took 0.56 ns at fast against 0.30 ns on the
ramp, because SO couples back onto the high-impedance RBL and because VDDZ,
which feeds the sense's pull-up, droops by 100 mV while the 16 senses of an
all-ones word switch together. The sense term is now timed on the column's
own discharge by one selected cell, in the drawn tile, with VDDZ and VSSZ
from the control block's switches and 15 more senses on them, and the
wordline is driven from CLK through the control block and the decoder. The
error is now 0.9% to 7.0% over the five corners.

Model tails below double precision
----------------------------------

The first bit-failure sum took one minus the product of the margins'
survival, which rounds every probability under about 1e-16 to 0, and it
extrapolated the read current linearly, which went negative 50 mV below the
lowest fitted supply and stopped the slow corner's run ("a Gaussian needs a
finite mean and a positive sigma"). The sum now adds logarithms, and the
access terms, which move exponentially near threshold, are interpolated as
logarithms (tests/test_model.py).

Read energy measured without the bitline recharge
-------------------------------------------------

A cycle's supply charge is integrated from the falling edge before it to its
own, so a window holds the restore of the previous cycle's bitlines. The
measured read followed a write, so its window carried the write bitlines'
restore and none of a read's own recharge: 0.638 pJ at typical. It is now the
second of two reads of the same all-ones word, a read after a read, and reads
0.694 pJ (``signoff sim signoff/tetgate.toml read_energy --corner
typical``). The same bench now prints the energy of a write after a write.

Self-test outputs missed hold at fast
-------------------------------------

The first self-test controller decoded D, WEN and BWEN after its registers,
and the first flow run took the macro's setup as 8 ns. The outputs leave on
the falling edge of CLK, so they must change no sooner than the 2 ns hold
(0.87 ns in the fast library's time) and settle 20 ns less the setup after it
(2.3 ns in the slow library's time, K = 5.21). The kit's cells are 2.4 to 2.7 times
slower in the slow library than in the fast one, so no path fitted: hold
missed by 0.33 ns at fast with 38 failing outputs, and BWEN missed setup by
0.03 ns. Every macro input is now driven from a flop, and the setup time that
the macro was run with was measured down: bit_write_setup changes every input
2 ns before CLK rises and reads back every word without error at slow and
slow_fast.

16 kb lowest supply above the stretch goal
------------------------------------------

The model puts the lowest working supply of a 16 kb array of this cell at
0.704 V at slow, against the stretch goal of 0.65 V (model bench, ``signoff
sim signoff/tetgate.toml model --corner slow``). At 0.68 V the write trip
point fails one bit in about a million (a mean of 130 mV with a sigma of 27
mV), and at 0.66 V a read stack too weak to read in 15 ns is nearly as
likely (1.6 in a million, against 9.7 for the write trip point). The
256-bit macro itself works down to 0.669 V. A lower figure would need a
weaker pull-up or a write assist for the write trip point, and a stronger
read stack, each against its own standby leakage. The stretch row gates
nothing and stays printed as not met.

Read wordline held up after DONE
--------------------------------

In the first self-timed column (``signoff sim signoff/tetgate.toml
read_access --corner slow --samples 0``) RWL took 4 ns to fall after DONE
rose, and was still above 10% of VDD when the precharge turned on. DONE cut
the header of the read wordline drivers, but the 16 drivers' sources on that
rail held more charge than the selected row's 0.8 um DONE pull-down could
take, and REN fell only 2.5 ns later through a 0.5 um pull-up in the
control. The rail now has a pull-down of its own at DONE, so the selected
driver takes its wordline most of the way down through its own pull-up, and
the row's small DONE pull-down finishes below the PMOS threshold.

That finish was still too slow in one mismatch sample at slow. In sample 64
of 100 (seed 64) RWL0 stayed above 10% of VDD 4.0 ns after DONE and 0.118 ns
after PCB had fallen below 90% of VDD, while the other 99 samples left
0.03 to 2 ns (mean 1.12 ns, sigma 0.41 ns). A copy of that sample's deck with
the decoder's nodes saved showed the cause: VDDR was below 10% 1.14 ns
after DONE, and the row's pull-up followed it down only to about 0.5 V,
where its gate was still low and it stopped conducting. Below that the
0.8 um DONE pull-down alone sank about 15 uA near threshold, so RWL0 crept
down at 0.17 V/ns, and REN raised the row's NAND3 output only 3.65 ns after
DONE. The sample also had a late DONE (17.04 ns against 16.43 ns
nominal). Doubling the clamp moved the overlap only to 0.098 ns. The DONE
pull-down is now 1.2 um: sample 64 then reaches 10% 2.81 ns after DONE, and
over the 100 samples at slow the smallest margin is 1.08 ns (mean 1.95 ns,
sigma 0.35 ns). The wider device loads DONE, which comes 25 ps later at slow
nominal and CLK to Q 61 ps later (``signoff sim signoff/tetgate.toml
read_access --corner slow`` with 100 samples, before and after). The row
wordline_overlap_mismatch now judges every sample at slow and slow_fast.

DONE edge too slow for its load
-------------------------------

The first replica drove its wordline from a header, driver and NAND3 of its
own at four times a row's widths. The header alone put 38 um of gate on DONE,
about 90 um in all, and DONE took 1.5 ns from 10% to 90% at slow, so the
latches' and the control's inverters of DONE switched late. The replica row
now sits in the decoder on the rows' own header.

Output latch master switched after DONE
---------------------------------------

The first latch put an inverter and a balanced master behind the sense's
buffered output. At slow the PMOS threshold is about 0.55 V, so the master's
inverter began to pull up only once its input was below 0.15 V, and its
output was still low when DONE rose (read_access at slow: CLK to Q 18.9 ns).
The master is now skewed toward a rising input, and the slave's NMOS is
gated by DONE itself, not by the local complement.

Replica margin at the fast PMOS corners
---------------------------------------

With one keeper on the replica bitline the nominal replica margin was 2.62 ns
at slow but 0.41 ns at fast and 1.36 ns at slow_fast, because a strong
keeper slows a column's single stack more than the replica's four. The
replica now has four keepers of the column's own kind, one for each stack.

Read energy over its limit
--------------------------

The first self-timed macro read at 1.10 pJ at typical against the
specification's 1.0 pJ (``signoff sim signoff/tetgate.toml read_energy
--corner typical``). The channel charge of single devices over the read cycle
showed where it went: 169 fC into the replica wordline (a driver of two rows
into two rows' load), 132 fC to restore the replica bitline, 135 fC into DONE
and about 45 fC into the wordline drivers' switched rail. The replica row is
now half a row's driver into half a row's load, the replica's four stacks
are cut from the read ground by the sense's first stage as soon as the sense
trips, and the header, the DONE driver and the latches' transmission gates
were made smaller: 0.98, then 0.945 pJ. The architecture's budget of 0.8 pJ
is not met.

Read energy over its budget
---------------------------

The schematic must read at 0.90 pJ or less at typical, to leave room for
the wire that drawing the periphery adds. It reads at 0.986 pJ (row
read_energy_budget). A split of the read's charge by block (the datasheet's
table) puts 33% in the fully discharged read bitlines of columns 1 to 15
and 13% in their sense stages (column 0's read path, in the drawn tile,
takes 3%), 11% in the replica bitline, whose load and four stacks set the
replica's tracking, and 13% in the replica's sense, DONE buffer and DONE
driver. Three attempts were run on
copies of the design outside the sign-off (``signoff sim
signoff/tetgate.toml read_energy --corner typical`` and ``read_access`` at
slow and fast, nominal):

* The read wordline drivers' header and clamp were removed, so that REN and
  the NAND3 end the wordlines: 0.922 pJ, but the read wordline then stayed
  up 1.8 ns into the precharge at slow. Resized so that it did not, the
  best case read at 0.918 pJ with a replica margin of 0.721 ns at fast
  (0.73 ns before), and CLK to Q at slow rose to 18.14 ns where the margin
  was held. This also undoes the rule that DONE ends the wordlines at
  their drivers, so it was not taken.
* With that rule kept, the clamp was stopped one PMOS threshold above VSS
  and the drivers were drawn with two fingers on a shared VDDR diffusion:
  0.9575 pJ, with every nominal timing figure met but the read wordline
  below 10% only 0.39 ns before the precharge at slow, where the row's
  DONE pull-down had just been widened for a mismatch sample (Read
  wordline held up after DONE). It was not taken.
* One shared complement of DONE for the 16 output latches in place of their
  own inverters saves a further 10 fC (0.949 pJ with the change above),
  measured on a hand-edited copy of the deck with no timing run.

None of these reaches 0.90 pJ. About half of the read's charge is in the
columns' read bitlines and sense stages and a quarter in the replica, so
the budget needs a change of architecture, for example a sense that stops
each column's discharge at its own trip, or a narrower bitline swing.

Model read judged against DONE at slow
--------------------------------------

Once the model judged a read against DONE less the output latch's setup, a
cell about 4.5 sigma weak in read current at slow missed it, and the 256-bit
lowest supply came out at 0.732 V against the project's 0.72 V
(``signoff sim signoff/tetgate.toml model --corner slow``). The latch's master
took its input from the sense's buffered output, which added 1.3 ns of setup
at slow. The master now takes SO itself through its transmission gate (setup
1.42 ns at slow against 2.06 ns), and the replica bitline's load was raised,
which gives 0.6685 V.

Whole-macro runs stopped with 'timestep too small'
--------------------------------------------------

After the replica and the latches were added, mismatch samples of
read_access at slow, read_energy and bit_write at typical and all six
pattern runs stopped with 'timestep too small' (the first ``.ci/run`` of the
self-timed macro, commit 07efef2, and single runs before it). Each had its
own cause, found by dumping every node up to the stop:

* The keeper was two 0.15/3.5 um PMOS in series. Their middle node, a few
  tenths of a femtofarad between two long channels, was thrown to -2.7 V and
  1.2 V at each SO edge. The keeper is now one 0.15/7.25 um device, in the
  schematic and in the drawn tile, whose DRC, LVS and tile_rw pass. With it
  the failing bit_write deck ran through; a shunt of 1 Tohm or 1 Gohm on
  every node and a maximum step of 0.5 ns had not helped.
* The replica's extra bitline load was the kit's MIM capacitor, whose 55
  mohm series resistor makes a node with a time constant of femtoseconds. A
  failing sample ran through with the load drawn as wire. The extra 144 fF
  is now wire beside the replica bitline, which also follows the bitlines'
  wire corner.
* Two of 100 samples stopped when DONE fell and all 16 latch masters took SO
  against their own feedback. The latch's complement of DONE now rises
  faster and its master feedback is weaker.
* A start under uic with DONE's complements at 0 stopped some samples in the
  first 3 ns. The decks now start every node of the read path that idles
  high at the supply.

Every whole-macro deck but the leakage bench also keeps a 1 Tohm shunt on
every node (under 1 pA a node, which no figure of those decks can see), and
the pattern runs at a maximum step of 1 ns. With all of this the pattern at
typical, 0.80 V, still stopped at 745 ns, in the write that follows the read
before standby (``signoff sim signoff/tetgate.toml pattern`` on commit
094a642), so the pattern now runs at reltol 5e-5, which ran a failing
fast_slow deck through to 800 ns at a 2 ns step.

Pin charge read low
-------------------

The pin capacitance bench first integrated the saved source current after
the run, which read 4% low on a known capacitor because the steps are coarse
against the 100 ps edge. The charge is now counted in the simulator by a
1 fF meter.

Standby cleared the self-test's last read
-----------------------------------------

When the self-test controller moved its capture of Q to the rising edge after
a read, CEN still rose on the falling edge before it. Q clears in standby, so
the last read of a test (word 15) was captured as 0 in the cocotb bench. The
controller now holds CLK for one more cycle with CEN low before it raises
CEN.

Model read deck with one stack on the footer
--------------------------------------------

The model's read deck tied the other 15 read stacks to ground and copied RBL
into the other senses with an ideal source, so the read-ground footer carried
one stack. With 16 real read paths on the footer, t_sense at slow grew from
2.92 to 3.44 ns. Holding those cells with nodesets alone lost the stored ones
in dynamic gmin stepping, so they keep their write-port hold and the deck
checks them (stacks_q_v).

Write-trip fit from the worse of two sweeps
-------------------------------------------

Taking the worse of the WBL and WBLB sweeps of each draw gave a narrower
spread than either side (22.6 mV sigma at slow, 0.72 V, against 27.6 and
20.2 mV) and a 16 kb lowest supply of 0.682 V in place of 0.704 V. Each side
is now fitted on its own and their tails are added.

Latch-ground clamp of two minimum diodes
----------------------------------------

The two minimum clamp diodes set every cell's latch ground, with a sigma of
14 mV at fast (vssl_startup, 30 samples). Three parallel stacks of 0.15/35 um
diodes carry about the same current at fast, with a sigma of 3.4 mV over 100
samples, most of it now from the footer and the array's own devices. Long
devices lose less current when cold, so the latch ground now settles near
140 mV at slow, slow_fast and typical in place of 242 to 273 mV. With the
clamp open the latch ground still stays under 300 mV at slow (278 to 286 mV),
because the long devices' gate current still flows, so the planted fault is
caught at the other corners only.

Stand-in low when cold
----------------------

With its high-side pull-ups as one 16-finger instance a row, the latch-ground
stand-in came out 11% low at slow_fast and 12% low at slow against the whole
macro: a finger of such an instance has less gate current than a single
device of the same size, and that gate current is half of the latch ground's
current when cold. Each row's pull-ups are one device with m=16. The standby
operating point of hold_snm also left the cell under test metastable in 72 of
100 samples at slow_fast, which lifted the latch ground by its crowbar
current; a nodeset on the latch ground settles it.

Standby entered while the replica restores
------------------------------------------

With a read just before standby and CEN rising 2 ns after that read's
falling edge, every pattern run but two stopped with 'timestep too small' 5
to 9 ns after CLK fell (the ``.ci/run`` of commit 46df820). CE fell while
DONE was still high, so each output latch's clear fought its open slave,
and VDDZ collapsed under the DONE driver. Even after a write the clear was
a ratioed set of a 0.30 um PMOS against the slave feedback's 0.15 um NMOS on
VSSZ. For a while the pattern put a write between that read and standby, and
the datasheet asked for a whole cycle between a read and standby.

CE now ends DONE through a NAND in the replica's DONE buffer (its foot on
VSSZ, a PMOS on CE from VDD), so the slaves close within a gate delay of CE.
The latch's clear device is gone. Its slave feedback is a NAND of the
slave's complement and CE, so once the slave has closed the feedback itself
drives the slave high, and nothing is left to fight. standby_entry runs the
entry at the hold after a read of ones, at the worst point of the
replica's restore and at the hold after a write. CEN was swept outside the
sign-off every 1 ns after the read's falling edge, from 2 to 9 ns at slow
(DONE is low about 8.4 ns after CLK falls there) and from 2 to 5 ns at
fast, on copies of the standby_entry deck with the first entry moved (0.5 ns
steps). Every point gave 0 bit errors and Q at 0 in standby. The supply's
peak through the entry was 112.1 to 115.5 uA at slow, highest at the hold
and next at 5 ns (114.0 uA), and 238.8 to 241.6 uA at fast, highest at 5 ns.
So 5 ns is the second case of standby_entry.

A NaN behind 'timestep too small'
---------------------------------

After the circuit causes above were mended, whole-macro runs still stopped
with 'timestep too small', each time with the same trouble node, the inner
node of the bench's CLK buffer, which sits still at the supply. Runs of one
stopping deck (bit_write at slow, reltol 1e-3) with ngspice's ngdebug set
printed 'node xbuffer_clk.net1 is nan': the whole solution had become NaN,
and the trouble node is only the first node of the matrix. The same deck
stopped at the same time point, after the same 1,414 iterations at the last
point, with the KLU solver, with pivrel 1e-2, without the 1 Tohm shunt,
with gmin 1e-10, with abstol 1e-10 and vntol 1e-5, and with itl4 40. None of
those settings touches the cause: once an iterate is NaN, every shorter step
that follows starts from it and fails too.

The stops came where the steps were long through a fast event: 1 ns steps
through the sense's switching in that deck, and a step growing past 0.4 ns
at the standby entry of the pattern (typical, 0.80 V, reltol 1e-4, 745 ns).
At a 1 ns step, four of the six pattern runs stopped at reltol 2e-4 (in
reads and at standby entry), two had stopped at 1e-4, and a run at 5e-5
passed but took 58 minutes (typical, 0.72 V, beside seven other runs), near
the bench's limit. The stop of the fast corner at 684 ns ran through with
steps of at most 0.5 ns at reltol 2e-4 and at 1e-4, and with 1 ns steps at
1e-4. The whole-macro benches now run with steps of at most 0.5 ns, the
pattern at reltol 1e-4; read_energy keeps its 1 ns step, with which its
figure was taken.

In the ``.ci/run`` of commit ef355f4, with those settings, the pattern runs at
typical and slow_fast (0.72 V) still stopped at the standby entry, at 747.4
and 748.8 ns, 5 to 7 ns after CEN rose behind a write, where two runs at a 1
ns step had stopped before. That run was ended there. Each of these changes
to the two stopping decks ran them through 765 ns: 50 fF or 200 fF of wire on
VDDZ, VSSZ, VDDW and VDDR, a CE pull-down of 1.2 um in place of 0.30 um, and,
as a probe only, the output latches without their clear. So the stop hangs
on the exact path into standby, and none of these runs shows which one
change removes it. What the entry does is plain, though: CE falls over about
4 ns, and as the VSSZ footer opens the latches' clear drives its current
into VSSZ, which had no wire load in the netlist, only its devices'
junctions. VDDZ and VSSZ now carry an estimate of their wire (35 fF each,
about 230 um of rail), VDDW and VDDR 8 fF each, as the control's other
lines already did. The device whose evaluation first gave the NaN was not
found.

With the rail loads in place, the generated benches were moved to the KLU
solver, which took the same 3,647 time points as Sparse 1.3 in the first 760
ns of the pattern at typical, within 6 nV on Q, in two thirds of the time.
In the ``.ci/run`` of commit 86c2886 the pattern runs at fast and fast_slow
(0.72 V) then stopped with the NaN at the standby entry again, at 744.9 and
746.4 ns: the two solvers round differently, and at those corners that was
enough to move the path through the entry. That run was ended there. The
pattern's CEN source now holds its level through a point every 0.25 ns for
20 ns after it rises. Each point is a breakpoint, after which the simulator
starts again from a short step, so no step through the entry grows past
0.25 ns. Both stopping corners then ran through 780 ns (``signoff sim
signoff/tetgate.toml pattern --corner fast`` and ``--corner fast_slow`` at
0.72 V, with the run cut at 780 ns). The cause of the NaN itself is still
not known, so a stop at another fast event stays possible.

A copy of the pattern without the pacer and the CEN points (typical, 0.80
V, reltol 3e-4, steps of at most 1 ns, cut at 700 ns) stopped 4.8 ns into
its first read, at 684.8 ns, as an integrator's bench had. The read's stop
came from the switched rails. The 16 output latch masters switch their
current into VSSZ at once, and VDDZ and VSSZ carried only their 35 fF of
wire. The same copy ran through 700 ns with 200 fF of wire on each rail
(3,039 time points, 11,638 iterations), with a 130 um2 MIM capacitor on each
(3,023 and 11,631) and with an N+ junction of 15 x 15 um on each (2,864 and
11,182). A gate-oxide decoupler was measured and left out: a 20/0.13 um lv
NMOS gives 11.9 fF and draws 32 nA through its gate at fast and 0.88 V. The
junctions, about 210 fF each at 0 V, are now in the control.

With the junctions in place and neither pacer nor CEN points, the whole
pattern at reltol 1e-4 stopped at typical (0.80 V) at 745.5 ns with steps of
at most 2 ns, 3.5 ns after CEN rose behind the last write. With steps of up
to 50 ns it ran through at typical (17,694 time points, 0 bit errors) but
stopped at fast (0.72 V) at 744.7 ns. Waveforms of the stopping copy showed
CE falling from 0.8 to 0.2 V over 3.1 ns, through a 0.30 um pull-down sized
for CEN's pin capacitance alone. On that ramp the eight latches that held
ones were cleared together while the VSSZ footer turned off under them. With
a 1.2 um pull-down the pattern ran through 800 ns at typical with 2 ns
steps, and at fast with 2 ns and with 50 ns steps, but CEN's pin capacitance
rose from 4.08 to 5.98 fF against its 6 fF. CE's pull-down is now 0.9 um:
CE falls from 90% to 10% in 1.13 ns at typical (0.81 ns at 1.2 um), CEN
loads its driver with 5.34 fF, and the pattern ran through 800 ns with 2 ns
steps at typical (0.80 V) and at fast (0.72 V).

The ``.ci/run`` of commit c13261e then ran every whole-macro bench with steps
of at most 2 ns and no pacer or breakpoints. The pattern passed at typical
(0.80 and 0.72 V), slow, slow_fast and fast_slow (19,659 to 20,878 time
points, 0 bit errors), but two reads at slow_fast stopped with the NaN,
standby_entry at 229.9 ns and bit_write_hold at 287.8 ns, and the pattern at
fast (0.72 V) was ended by its 90-minute limit. Copies of that fast run cut
at 1,000, 2,000 and 2,200 ns took 3,906, 4,406 and 4,506 time points at about
two iterations a point through the standby, with the rails drifting
smoothly (VDDZ at 0.57 V and VSSZ at 0.09 V 1.4 us into the standby), but
the copy cut at 2,500 ns did not finish in twice the time the first 2,200 ns
had taken, so something between 1.46 and 1.76 us after CEN rose holds the
solver there. A copy cut at 2,700 ns with 0.5 ns steps was also still
running after 32 CPU minutes, when it was ended. The whole-macro benches went back to steps of
at most 0.5 ns without the CEN points. The pattern's step limit is 50 ns, so
its steps are left to the truncation error and grow through the standby as
standby_leakage's do (its 1.8 ms of standby at fast takes minutes). A copy
of the fast run with that limit ran to 2,600 ns in 3,735 time points and
13,877 iterations, 10 of the points between 2.1 and 2.6 us. The nodes that
moved most there were the inner nodes of the decoder's NAND stacks and the
write drivers' stacks, which float between off devices, by about 30 mV. Why
short steps stall there was not traced further. The device whose evaluation
gives the NaN, and the cause of the slow standby at fast with short steps,
are not known.

So three attempts at the NaN's cause are recorded here: the solver's
settings under ngdebug, the load on the switched rails with CE's pull-down
and the latch's clear, and the rails' junction decouplers with a sharper CE.
Each moved or removed a stop, and none found the device. A bench of the
macro therefore takes the settings that the README gives ('Simulating the
macro'): steps of at most 0.5 ns, or a limit of 50 ns that leaves them to the
truncation error, not a fixed limit between the two.

A new row and two report tools that no whole run had met
--------------------------------------------------------

In the ``.ci/run`` of commit ec8a3b3 the row wordline_overlap_mismatch was
not judged: it named tetgate_rwl_driver as its cell, and the blocks that
signoff listed for read_access were those that the deck instantiates
itself, while the row drivers sit inside the decoder. The row now names tetgate_decoder. In the next run's
folders, ``make results`` stopped because tools/run_counts.py took only
folders with a run.log as runs, and the commands (bist, model, bist_flow)
write command.log; and ``make datasheet_plots`` stopped on the per-sample
rows ("slow sample 64") that the new row writes. Each tool now reads them,
with tests built on the folder and row layouts of that run.

Sign-off over the landing time
------------------------------

The ``.ci/run`` of commit a1a4828 was ended by its 7,200 s limit during
``signoff run signoff/tetgate.toml``. Its pattern ran at reltol 5e-5 with 1 ns
steps, which took 58 minutes a run beside seven other runs on this machine,
and the sign-off also grew by the replica, the output latches, bit_write_hold
and 100 mismatch samples of vssl_startup. The pattern now runs at reltol
1e-4 with 0.5 ns steps, and every generated bench solves with KLU (above).

Model bench measured the replica before the read
------------------------------------------------

When the read_access bench was changed to write word 0 once before the
measured read, the read moved from 100 ns to 60 ns into the run. The model
bench's column deck, which reuses that deck, still measured the replica's
discharge from 100 ns, so its first measure found no crossing and the model
rows were not measured at any corner (the ``.ci/run`` of commit cd8b8cf, whose
other rows all met). The model bench now takes the read's start from the
same schedule as the bench's deck.

Sign-off over its CPU budget
----------------------------

The rows of the sign-off took 437 CPU minutes in the ``.ci/run`` of commit
cad22e8, against the 379 that the design before the self-timed read was
held to. Three benches had grown.

The pattern's six runs took 214 of them. The global step limit of 0.5 ns
spent about 9,960 of each run's 25,000 to 26,300 time points on the 5 us of
standby, where nothing switches. A step pacer was tried: the step limit
raised to 50 ns, and two 1 pF capacitors outside the macro, driven by a
220 MHz sine and cosine through behavioural sources gated off from 40 ns
after CEN rises to 30 ns before it falls, whose truncation error held the
steps near 0.5 ns (0.473 ns at most alone, at reltol 1e-4) while the macro
was enabled. The six runs then took 16,300 to 17,300 points, 176 of them in
standby, with no bit errors, and 181 to 188 CPU minutes in place of 214
(``signoff sim signoff/tetgate.toml pattern`` and the ``.ci/run`` of commits
c07fb75 and 1623d92). The standby points had been cheap, so the runs shrank
by 12% and not by the third of their points. That pacer was taken out
again: its gated sines were behavioural (B) sources, and a bench holds a
controlled source only to set a start condition or to measure.

The pacer is now built from independent sources alone. Each capacitor's
sine (200 MHz, 0.135 V, which alone holds the steps to 0.474 ns at most at
reltol 1e-4) runs from the start, a second SIN source in series starts on a
whole period 40 ns or more after CEN rises with the opposite phase and
cancels it, and a third starts it again on a whole period 30 ns or more
before CEN falls. In a run of the pacer alone each capacitor held one
constant level through the standby. With it, the pattern at typical took
17,251 time points at 0.80 V and 16,216 at 0.72 V, 102 of them in standby,
with no bit errors, against 26,307 and 25,330 in the ``.ci/run`` of commit
07bca3c, and 31.7 and 30.4 minutes with the two runs alone on the machine
(``signoff sim signoff/tetgate.toml pattern --corner typical``). In the
``.ci/run`` of commit 0551041 the six runs took 15,267 to 17,251 points with
no bit errors, steps of 0.502 ns at most while the macro was enabled (three
steps in all over 0.5 ns) and 183.5 CPU minutes, against 231 in that of 07bca3c, and the
rows took 378 CPU minutes, within the budget of 379 by 1 minute. In the
``.ci/run`` of commit f41301a, whose decks differ from those of 0551041 only
in comments, the pattern took 189.8 and the rows 385 CPU minutes, over the
budget. Runs of the same benches vary by up to a tenth on this machine, so
the budget is met in some runs and missed in others, and it stays open.

Starting read_access's stimulus 15 ns earlier, to cut the idle start from
its 140 ns run, was tried at typical (``signoff sim signoff/tetgate.toml
read_access --corner typical --samples 0`` on a copy with the start moved).
Its figures moved by under 1 ps, but the run took 26.2 s against 24.3 s for
the unchanged deck beside it, so it was not kept.

An attempt to loosen the pattern to reltol 2e-4 as well, with the pacer at
280 MHz for the same steps, stopped with the NaN of 'A NaN behind timestep
too small' at typical (684.7 ns) and fast (684.0 ns), 4 ns into the first
read, and at fast_slow at 5,806 ns in the second read after standby. The
pattern stays at 1e-4.

The model bench's cell decks and hold_snm swept the cell's curves with the
latch-ground bias and the array's stand-in (96 devices) in the circuit,
although the latch ground is held at its level through every curve. The
stand-in took most of each run: 2.6 s against 0.5 s for a model
cell deck, and 1.6 s against 0.5 s for a hold_snm sample. The model bench now
finds the levels first and then sweeps the cell after a reset that leaves
the bias block and the stand-in out, and hold_snm does the same. The cell is
the first instance in each deck, so every reset keeps its mismatch draw. The
model bench at typical printed the same figures as in the run of cad22e8 in
half the time, every write trip and read current of its 96 draws the same
and every noise margin within 6 uV, and five hold_snm samples at five
corners gave their noise margins within 7 uV of that run. The model's levels
were first found in a second deck, a copy of the cell deck's netlist, and
passed to the cell deck as printed figures. Found in the cell deck itself
and kept through the resets in ngspice's const plot, they gave the same
figures and fits at typical as the ``.ci/run`` of commit 07bca3c, every write
trip and read current of the 96 draws the same and every noise margin within
0.3 uV (``signoff sim signoff/tetgate.toml model --corner typical``).

The rows at each corner's own supply, bit_write_supply and
wwl_droop_supply, ran bit_write at slow, slow_fast and fast_slow once more,
with the same deck as the rows bit_write and wwl_droop at 0.72 V, which is
those corners' own supply. They now run at typical and fast alone, and the
rows at 0.72 V judge the other three corners on the one run (the three
runs took 13 CPU minutes in the ``.ci/run`` of commit c07fb75).
