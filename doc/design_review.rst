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
     - Project rows bit_write at 0.72 V and at each corner's own supply;
       half_select at every corner. bit_write prints the latch-ground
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
       The pattern runs at reltol 1e-4 with a 2 ns maximum step and takes
       28 to 58 minutes, so the plan's budget of 12 minutes on one core is
       not met (doc/failures.rst).
     - CI wall time (60 minutes on 8 cores in the run of 03a1ed9 with the
       model, the flow and four faults; 68 in the run of 3d45206 and 40 in
       that of 727c140 before them) and the pattern times recorded in the
       README.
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
     - The model bench prints q_hold_ns at every corner (0.98 ns at fast,
       the shortest); the flow takes it as Q's minimum input delay from
       the falling edge, and bist_hold_slack judges it.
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
