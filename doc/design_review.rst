Design review
=============

The plan was reviewed before design work against the requirements alone.
Concrete cases were worked through it without simulation, and each fault
was reported with its failing case. A second review of the plan, also
without simulation, added cases R2-1 to R2-4. The table keeps each finding,
the fix taken into the design, and the bench or run that covers it now. "Not built yet" means that the part which the test needs does
not exist, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - Write trip at slow_fast, 0.72 V, with a pull-up of L 0.35 um: the
       access device near threshold cannot overcome a fully-on pull-up, so
       the cell trips at 0 to 50 mV.
     - Pull-up 0.15/2.0 um, chosen from the trip-point table at slow_fast
       (192 mV nominal).
     - Row write_trip, 100 samples at every corner;
       sizing/tables/write_trip_slow_fast.csv.
   * - DR-2
     - serious
     - Read of a 1 at slow: the skewed inverter trips in weak inversion, so
       RBL must swing about 0.5 V and a 1 uA stack takes 10 ns for the
       bitline alone.
     - Read stack of 0.30/0.25 um devices, 3.6 uA at slow with 16 stacks on
       the footer (read-stack table); swing budgeted at VDD - abs(Vtp).
     - read_access at slow, printing RBL at the SO crossing and the stack
       current. The model's agreement row is not built yet.
   * - DR-3
     - serious
     - The weakest of 256 cells at slow or slow_fast lies beyond minus
       3 sigma with a probability of 29% and reads in 14 to 20 ns.
     - Wider, longer read stack; keeper set at slow_fast under 10% of the
       stack current.
     - Project row read_access_mismatch, 100 samples at slow and slow_fast.
   * - DR-4
     - serious
     - Standby at fast: the idle periphery gates with full drain voltage
       leak 55 nA or more.
     - Zigzag standby rails VDDZ and VSSZ, each idle output held by its
       ungated side.
     - standby_leakage, printing each switch current and the settled rail
       levels; the pattern reads back after 5 us of standby.
   * - DR-5
     - serious
     - Standby at fast with the real cell widths: about 0.63 nA a cell
       after the bias factors, over the array's share.
     - Latch-ground standby bias (tetgate_vssl_bias), its clamp voltage
       chosen from a table of leakage against biased hold margin.
     - standby_leakage on the whole macro with tetgate_vssl_bias in place
       (448 pA per bit at fast, met); vssl_startup with the rows
       vssl_startup, vssl_level and vssl_fast; hold_snm judges the enabled
       and the standby state; sizing/tables/vssl_standby.csv.
   * - DR-6
     - serious
     - The pattern wrote the inverse before reading after standby, so a
       cell that flips in standby gave no error.
     - Write, 5 us of standby, read back, inverse, read back, with CEN at
       its minimum setup at wake-up.
     - pattern_typical and pattern_corners. The fault that leaves the
       latch-ground clamp open (tests/faults/vssl_clamp_open.patch) is
       caught by vssl_level of the start-up bench, not by a pattern run.
   * - DR-7
     - serious
     - A masked write at fast_slow: 15 half-selected cells pull on the latch
       ground, and the drivers released before the write wordline fell.
     - Driver enable held three stages past WREN, so the bitline rises
       past 10% of VDD after the write wordline has fallen below it: 0.53
       ns (fast) to 1.89 ns (slow) on the estimated wire loads, 0.24 ns
       (slow and fast) to 0.51 ns (fast_slow) on the extracted ones, whose
       53 fF slows the wordline's fall (``signoff sim signoff/tetgate.toml
       bit_write --corner NAME --samples 0``, write_release_ns); one masked
       word in the pattern, read at once.
     - Project rows bit_write at 0.72 V and at each corner's own supply
       (at slow, slow_fast and fast_slow the own supply is 0.72 V, so one
       run serves both rows); half_select at every corner. bit_write prints the latch-ground
       bounce of a fully masked write (vssl_bounce_mv).
   * - DR-8
     - moderate
     - Read of 0xFFFF at slow: 16 stacks share one read-ground footer, and a
       one-column bench misses the drop.
     - read_access reads an all-ones row through the real footer.
     - read_access at slow, printing the RGND peak.
   * - DR-9
     - moderate
     - Access near 15 ns leaves the self-test capture path 3 ns.
     - The controller runs on the falling edge of CLK, registers Q raw
       there and compares it a cycle later.
     - bist_setup_slack and bist_hold_slack with Q's latest arrival of
       15 ns after the rising edge and the macro's setup and hold as port
       budgets (flow/run.py); bit_write_setup runs the published 2 ns setup
       at slow.
   * - DR-10
     - moderate
     - Six long pattern runs and faults on pattern_corners overrun CI.
     - Faults aimed at short benches (the planted fault reruns write_trip).
       The pattern runs at reltol 1e-4 with the KLU solver and steps of
       0.502 ns at most while the macro is enabled, held there by a pacer
       of independent sources outside the macro, and takes about 30 minutes,
       so the plan's budget of 12 minutes on one core is not met
       (doc/failures.rst).
     - CI wall time (59 minutes on 8 cores in the run of f41301a, the
       self-timed design with the pacer, with the model, the flow and four
       faults; 58 in that of 0551041; 75 in the run of cad22e8; 60 in the
       run of 03a1ed9 before the self-timed read) and each bench's CPU
       minutes in the README.
   * - DR-11
     - moderate
     - Cell margins found only after the array is built force every row
       to be rerun.
     - One-cell rows at all five corners first.
     - hold_snm, read_snm, write_trip and half_select ran at all five
       corners before the array existed.
   * - DR-12
     - moderate
     - March C- without a pause or masked writes misses retention and
       bit-write faults.
     - Pause before the last read element and one masked element.
     - bist_bench: retention and stuck-BWEN faults at both levels among
       its 34 cases, each flagged at its word or bit.
   * - DR-13
     - serious
     - With the latch ground at 0.20 V at fast the array leaks 120 nA and
       the macro about 603 pA per bit.
     - Latch ground at 0.25 V or more at fast, periphery 30 nA or less.
     - standby_leakage at fast prints the latch ground and each block;
       project rows vssl_fast, vssl_level and vssl_startup; hold_snm in
       the standby state at the clamp's own level at every corner.
   * - DR-14
     - serious
     - The write driver's data inverter and enable gate leak on full rails
       whatever D and BWEN hold.
     - Stages whose idle level follows an input sit between VDDZ and VSSZ;
       every idle off side behind a standby rail; the bench holds the
       inputs at the state that leaks most.
     - standby_leakage at fast with each input group at both levels and a
       line for each block.
   * - DR-15
     - serious
     - The write wordline drivers sat on VDDZ, which droops during an
       access, so WWL in a write was lower than the write-trip bench
       assumed.
     - A header of the write wordline drivers' own; write trip judged
       through tetgate_wl_driver.
     - Project rows wwl_droop and wwl_droop_supply (20 mV at every
       corner); write_trip through the driver from a rail 20 mV below VDD.
   * - DR-16
     - serious
     - The self-test flow's port budgets must be scaled into the library's
       time by K and K_fast.
     - Divide every port budget by K for setup and by K_fast for hold.
     - bist_setup_slack and bist_hold_slack; flow/run.py measures K and
       K_fast in ngspice (5.21 and 2.29) and prints them with the period.
   * - DR-17
     - serious
     - Faults on pattern runs, mismatch decks with 256 latches and a
       latch ground that settles in milliseconds cost CI time or give
       unsettled levels.
     - Faults on short benches; the mismatch decks carry the bias block
       with a stand-in load and find the latch ground by an operating
       point; the start-up run is a 2 s transient of the bias block alone.
     - vssl_startup from both sides at every corner (5.8 ms to settle at
       slow); both faults on one-cell or bias benches; CI time in the
       README.
   * - R2-1
     - serious
     - A standby of 5 us hardly moves the rails when cold, so the pattern
       passes with any wake-up time. After a long standby RGND, VDDZ,
       VSSZ and the latch ground start far from their rails and the first
       read can return 0 for stored ones.
     - The control block's wake-up run starts from the settled standby
       levels at every corner (4.46 ns at slow, the longest), and the
       published wake-up time is 10 ns. The whole-macro wakeup bench starts
       with the rails beyond any settled level (RGND and VSSZ at VDD, VDDZ
       at 0) and reads four words at once.
     - Project row wakeup at every corner, 0.72 V;
       benches/blocks/control_wakeup.sp.
   * - R2-2
     - moderate
     - The self-test register is clocked by the edge that clears Q, and the
       macro offers no hold time, while the flow checks hold against the
       earlier edge.
     - Publish the shortest delay from CLK falling to Q falling as Q's
       hold, and give it to the flow as a minimum input delay.
     - Superseded by the self-timed read: Q now holds until the next read
       completes, and the controller captures it at the next rising edge.
       Its hold budget is the published shortest CLK to Q (project row
       clk_to_q_min at fast), which flow/run.py takes from
       tetgate/macro.py and bist_hold_slack judges.
   * - R2-3
     - serious
     - A 1 read in the cycle after it was written is still rising on the
       weak pull-up, so a minus 3 sigma stack reads late, while the access
       benches start from settled ones.
     - read_access writes zeros and then ones over them in the cycle just
       before the measured read.
     - read_access at slow and its mismatch row at slow and slow_fast.
   * - R2-4
     - serious
     - The lowest-supply model leaves out the half-select margin, which may
       be as small as 50 mV at mean minus 3 sigma and alone fails a 16 kb
       array at its 0.1% criterion.
     - Add the half-select fit to the bit-failure probability.
     - The model bench fits half-select margin beside hold, write trip and
       read current at three supplies (tests/test_model.py); the planted
       fault pulldown_minimum_width fails model_vmin_256b through it.

Third review: the self-timed read and the landed design
-------------------------------------------------------

The plan for a self-timed macro was reviewed against the requirements, and
the landed design was read and used as a user and an integrator would use
it. Neither review simulated. The first table keeps the findings on the
plan (DR-18 to DR-22), the second those on the landed design (LD-1 to
LD-9). "Next step" marks a finding whose fix comes with the write-back of
masked columns, which this design does not have yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-18
     - serious
     - Replica margin at slow: the column's read has a 3 sigma of 1.44 ns,
       and a replica with a single narrow wordline gate, driver and sense
       adds its own spread, which averaging its stacks does not remove.
     - Replica of four stacks on about five and a half bitlines' load, with four
       keepers of the column's kind; its NAND3 and wordline driver at twice
       a row's widths in the decoder, its sense at four times a column's.
     - Project rows replica_margin (100 samples at slow and slow_fast, mean
       minus 3 sigma) and replica_margin_nominal (every corner).
   * - DR-19
     - serious
     - A masked write's write phase at slow ends past the 20 ns high phase
       of the 40 ns cycle.
     - Next step (write-back). DONE alone is placed here.
     - Project row done_before_fall (DONE 2 ns or more before CLK falls at
       slow, mean plus 3 sigma). The write phase's own row comes with the
       write-back.
   * - DR-20
     - serious
     - With write-back, a write wordline that rises with its drivers
       half-selects every masked cell for about 2 ns.
     - Next step (write-back).
     - Not built yet: half_select on the real write sequence comes with the
       write-back.
   * - DR-21
     - moderate
     - Output latches on VDD leak about 1 nA each at fast.
     - The latches sit on VDDZ and VSSZ and CE clears them, so Q is 0 in
       standby, held by the output stage's ungated pull-down.
     - standby_leakage, with the replica and the latches as line items;
       standby_leakage_stretch (stretch) with the narrower pull-down of the
       next step.
   * - DR-22
     - moderate
     - Ending the wordlines through REN and the NAND3 takes 3.4 ns after
       DONE and leaves the bitlines' swing full.
     - DONE cuts the read wordline drivers' own header, pulls that rail
       down and pulls each wordline down at its driver.
     - read_energy at typical; wordline_overlap at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LD-1
     - serious
     - write_trip at slow passes by 3.6 mV, about half the standard error
       of mean minus 3 sigma at 100 samples.
     - Next step: the narrower pull-down raises the trip point.
     - Not built yet: write_trip_300 comes with the narrower pull-down.
   * - LD-2
     - serious
     - The two minimum clamp devices set every cell's latch ground, with
       a 3 sigma of about 42 mV, while vssl_level and vssl_fast were judged
       nominal only; the start-up deck's two instances were two mismatch
       draws; nothing read the data back after a settled standby.
     - The clamp is three parallel stacks of 0.15/35 um diodes, about the
       old current at fast with a quarter of the spread; vssl_startup starts
       one bias block twice in one run; the wake-up bench starts the latch
       ground above the highest settled level at mean plus 3 sigma;
       standby_leakage reads both words back after its standby.
     - vssl_level and vssl_fast at mean plus and minus 3 sigma over 100
       samples; wakeup at every corner; project row standby_readback at
       fast.
   * - LD-3
     - moderate
     - Back-to-back writes with the inputs changing at the 2 ns hold: no
       bench ran them.
     - bit_write_hold: five back-to-back writes to two rows, each driving
       the bitlines against the row written before, with bits masked in one
       write driven in the next, every input changing 2 ns after CLK falls.
     - Project rows bit_write_hold (bit errors) and bit_write_hold_latch
       (the smallest latch differential of the cells written before) at
       every corner.
   * - LD-4
     - serious
     - The model's read deck tied the other stacks' ground to VSS and
       copied RBL into the other senses with an ideal source; the self-test
       and the flow read an older run's fits and a typed Q time.
     - benches/model_read.sp reads an all-ones word through 16 real read
       paths on the real footer. The self-test bench and the flow take
       every macro number from tetgate/macro.py, which reads the published
       CLK to Q from the rows that check it.
     - model_access_agreement; bist_bench, bist_setup_slack and
       bist_hold_slack with rows clk_to_q and clk_to_q_min.
   * - LD-5
     - serious
     - The datasheet gave the access time (RWL to SO) as the delay from
       CLK to Q, about 3 ns short at slow.
     - read_access measures CLK 50% to Q 50%; the datasheet publishes it at
       every corner with its spread, and each timing figure's reference
       points.
     - read_access clk_to_q_ns; rows clk_to_q (slow, mean plus 3 sigma)
       and clk_to_q_min (fast).
   * - LD-6
     - moderate
     - The 16 kb lowest supply comes from 32 draws extrapolated to 5.3
       sigma, and the model swept the write trip on one bitline.
     - The model bench prints each lowest supply beside its bound with
       every sigma at its upper 95% confidence limit, and sweeps the write
       trip from both bitlines.
     - Model bench figures vmin_256b_bound_v and vmin_16kb_bound_v;
       tests/test_model.py.
   * - LD-7
     - moderate
     - write_trip gave the best figure to a sample whose cell had flipped
       before the sweep.
     - tetgate/write_trip.py reports 0 for a cell that does not hold its
       1 at the start or never flips.
     - tests/test_write_trip.py, with a planted start in the wrong state.
   * - LD-8
     - moderate
     - make ran the pattern twice for an hour without a word; the model had
       no command line; the datasheet gave no leakage at 27 C and no pin
       capacitance; the README named no Magic or Netgen.
     - make says what it runs and runs the pattern once at typical;
       python3 -m tetgate.model; pin_cap and standby leakage at typical in
       the datasheet; the tool list completed.
     - Rows pin_cap_* at typical; the datasheet's typical standby figure
       from standby_leakage at typical (outside the sign-off).
   * - LD-9
     - moderate
     - At slow the precharge turned on about 3 ns before the read wordline
       fell.
     - DONE ends the read and replica wordlines at their drivers.
     - Project row wordline_overlap (RWL and RRWL below 10% of VDD before
       PCB falls below 90%) at every corner; read_energy.


Fourth review: the landed self-timed read
-----------------------------------------

The self-timed read was read as a designer reads it, and read_access was
rerun with its waveforms saved. A bench of the whole macro written outside
the project, in the way an integrator writes one, was run against it. The
plan of the next steps was reviewed by hand. The table keeps the findings
that this design covers. ST-2, ST-7 and DR-23, DR-24, DR-26 and DR-27 come
with the read's margins under mismatch at fast and with the write-back of
masked columns, which this design does not have yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - ST-1
     - serious
     - CEN rising at the hold after a read: CE falls while DONE is high,
       each latch's clear fights its open slave and VDDZ collapses under
       the DONE driver. After a write the clear is a ratioed set against
       the slave's feedback.
     - CE ends DONE through a NAND in the replica's DONE buffer. The
       latch's clear device is gone, and its slave feedback is a NAND with
       CE that sets the slave once it has closed. The datasheet's
       restriction after a read is removed.
     - Project rows standby_entry and standby_entry_q at 0.72 V at every
       corner and standby_entry_supply and standby_entry_q_supply at
       typical and fast, all met in the sign-off run of commit 91e41a4.
   * - ST-3
     - serious
     - One of 100 samples at slow kept its read wordline above 10% of VDD
       0.118 ns after the precharge turned on.
     - Traced to the row's 0.8 um DONE pull-down, alone below the
       pull-up's threshold once VDDR has fallen; now 1.2 um
       (doc/failures.rst, 'Read wordline held up after DONE').
     - Project row wordline_overlap_mismatch on every sample at slow and
       slow_fast; wordline_overlap nominal at every corner. Both met in
       the sign-off run of commit 91e41a4 (0.99 ns to spare at slow).
   * - ST-4
     - moderate
     - Read energy is 0.980 pJ at typical against the specification's 1.0
       pJ while the periphery's wire is still estimated.
     - Not met. The read's charge is split by block in the datasheet, and
       three attempts at 0.90 pJ are recorded (doc/failures.rst, 'Read
       energy over its budget').
     - Project row read_energy_budget (0.90 pJ at typical), pending in
       signoff/pending.
   * - ST-5
     - serious
     - The macro's netlist stopped ngspice in an ordinary bench, in a read
       and at standby entries, and the project's own decks passed only with
       a step pacer and breakpoints on CEN.
     - Junction decouplers on VDDZ and VSSZ, and a CE pull-down that
       ends CE's ramp before the latches clear on it. The CEN points are
       gone, but steps of 2 ns still stop reads at slow_fast, so a bench
       of the macro needs steps of 0.5 ns, or longer steps left to the
       truncation error through a long standby, as the pattern takes them
       (doc/failures.rst, 'A NaN behind timestep too small'). Not
       resolved.
     - Every whole-macro bench in the sign-off, with the settings that
       the README gives for a bench of the macro. The NaN's cause is not
       found.
   * - ST-6
     - minor
     - The sign-off's cost was budgeted in CPU minutes, which vary by a
       tenth between runs of the same decks.
     - Every transient deck prints ngspice's time points and iterations.
     - tools/run_counts.py and the README's run-time table, filled from
       the ``.ci/run`` of commit 91e41a4.
   * - DR-25
     - serious
     - standby_entry as first planned, with every entry followed by the
       rails' settling, costs thousands of CPU minutes.
     - Each entry ends 100 ns after CEN rises. Retention and wake-up from
       settled rails stay with wakeup and standby_leakage's read-back. The
       sweep of entry times ran outside the sign-off (doc/failures.rst,
       'Standby entered while the replica restores').
     - standby_entry; the sweep's record.
   * - DS-1
     - moderate
     - Datasheet rows omitted that reads changing the address or turning Q
       to 1 take more, write energy excludes the write's own restore, and
       more load on Q lengthens CLK to Q.
     - Stated in the rows.
     - Documents only.
