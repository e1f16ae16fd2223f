# tetgate

tetgate is a 256-bit static RAM macro of 16 words by 16 bits on IHP SG13G2, for the always-on scratchpad of an accelerator tile. It is built from sg13_lv transistors only and is designed for one supply of 0.72 to 0.88 V (0.80 V typical) at 0 to 85 C. Its main figure is an error-free read at 0.72 V without trim.

Each bit is a ten-transistor cell: a 6T latch and a decoupled single-ended read buffer. A PMOS pulls the buffer's foot to the supply in every unselected row, so a read never disturbs the latch and an idle cell draws no current from its read bitline. Reads are self-timed. A replica column of four read stacks on a heavier bitline fires DONE after the slowest cell of the row has reached its sense trip. DONE ends the read wordlines at their drivers and closes a latch on every sense output, so Q holds the word last read until the next read completes. A read-ground footer and two standby switches (VDDZ, VSSZ) cut the periphery's leakage while the macro is in standby, and a clamp lifts the latch ground of the array. Each switched rail carries a junction decoupler of about 0.2 pF. CEN may rise at the hold time after any access: CE falling ends DONE at once, and each output latch then clears through its own feedback.

```
            A[3:0]  CEN WEN CLK                 D[15:0] BWEN[15:0]
              |      |   |   |                       |      |
        +-----v------v---v---v------+        +-------v------v--------+
        | control: PCB, REN, WREN,  |------->| write drivers (x16)   |
        | CE, switches, VSSL bias   |        +-----------+-----------+
        +-----+-----------^---------+                    | WBL, WBLB
              |           | DONE                         v
        +-----v--------+  |  RWL, WWL  +------------------------------+-------+
        | NAND decoder |--+----------->| array 16 x 16 ten-transistor | rep-  |
        | + WL drivers |  RRWL ------->| cells (core tile drawn)      | lica  |
        +--------------+               +--------------+---------------+-------+
                                                      | RBL[15:0]     | RRBL
                                       +--------------v---------------v-------+
                                       | precharge + keeper, skewed-inverter  |
                                       | sense (x16)       | replica sense    |
                                       +--------------+---------------+-------+
                                                      | SD[15:0]      | DONE
                                       +--------------v---------------v-------+
                                       | Q latches (x16), closed by DONE      |
                                       +--------------+-----------------------+
                                                      v Q[15:0]
```

## Using the macro

While CLK is low every read bitline is precharged, every wordline is low and the decoder settles on the address. When CLK rises the addressed row is read (WEN high) or written (WEN low). A read changes Q to the word read at CLK to Q after the rising edge, and Q then holds it through the falling edge, through writes and idle cycles, until the next read completes. Capture Q at the next rising edge of CLK. A write never changes Q. In standby Q is 0, and it stays 0 after wake-up until the first read. Inputs are not registered inside the macro.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | rising edge starts an access; low: precharge phase |
| CEN | input | 1 | low: enabled, high: standby |
| WEN | input | 1 | low: write, high: read |
| A | input | 4 | word address |
| D | input | 16 | write data |
| BWEN | input | 16 | low: write this bit, high: keep it |
| Q | output | 16 | the word last read, from CLK to Q after the read's rising edge until the next read completes; 0 in standby |
| VDD, VSS | supply | | 0.72 to 0.88 V |

| Timing | Value | Checked by |
|---|---|---|
| cycle | 40 ns, CLK high for 20 ns | every whole-macro bench |
| setup of A, CEN, WEN, D, BWEN before CLK rises | 2 ns | bit_write_setup |
| hold after CLK falls | 2 ns | every whole-macro bench, bit_write_hold |
| CLK rising to Q, at most | 20 ns | clk_to_q (slow, mean plus 3 sigma) |
| CLK rising to Q, at least | 2.5 ns | clk_to_q_min (fast) |
| CEN falling to the first CLK rise after standby | 10 ns | wakeup |
| CEN rising after any access, a read included | from the hold after CLK falls | standby_entry (at the hold and 5 ns after a read, at the hold after a write) |

Standby is CEN high with CLK held low. Each input loads your driver with about 1 fF (BWEN) to 8 fF (CLK) at typical (rows pin_cap_*). [doc/datasheet.rst](doc/datasheet.rst) is the macro's user guide: its timing with the reference point of every figure, its electrical characteristics at each corner with their sources, its pin capacitances, its main curves, the model and the self-test controller.

### Simulating the macro

circuits/tetgate.sp, with the block files it includes, runs in an ordinary ngspice bench on the kit's models with `.options method=gear reltol=1e-4` and a maximum step of 0.5 ns, or, for a run with a long standby, a step limit of 50 ns that leaves the steps to the truncation error. No pacing source, no breakpoints on CEN and no tighter tolerance are needed. Start the transient with `uic` and set the cells' latches with `.ic`, because an operating point of the whole macro takes minutes and can leave latches metastable, and drive the inputs through buffers with finite edges (the benches use the kit's sg13g2_buf_1). Every whole-macro bench of the sign-off runs this way at every corner, with the KLU solver and a 1 Tohm shunt added: the pattern with its steps limited to 50 ns, the others at 0.5 ns. With 2 ns steps all through, the pattern's 5 us standby at fast did not finish within the bench's 90 minutes, and a copy with 0.5 ns steps was still in that standby after 32 CPU minutes, while standby_leakage, whose steps may grow to 5 us, takes that corner's standby in minutes. standby_entry at typical, with 2 ns steps, also ran through without the solver and the shunt. Trapezoidal integration was not tried on the macro. Longer steps are not safe yet: with 2 ns steps the sign-off's reads at slow_fast stopped with 'timestep too small' (standby_entry and bit_write_hold), and the pattern at fast spent over 90 minutes in its standby, although 2 ns and 50 ns gave the same figures as 0.5 ns at typical in bit_write, bit_write_hold, read_energy, wakeup and standby_entry. doc/failures.rst ('A NaN behind timestep too small') records the attempts; the device whose evaluation gives the NaN is still not known.

## Results

The table between the markers below is written by `make results` from the sign-off run inside the `.ci/run` of commit 5caa51e in a fresh clone with an empty HOME, with no step pacer and no breakpoints on CEN in any bench. Every binding row and every project row is met there but read_energy_budget, which stands in signoff/pending (0.986 pJ against 0.90 pJ), so the verdict of signoff/tetgate.toml is SIGNOFF OPEN and not SIGNOFF PASS; the two stretch rows are printed and gate nothing. The `.ci/run` of commit 317e844 before it gave every figure of the table the same with the same decks, as did that of 91e41a4, whose decks differ only by a comment in pin_cap; the model fits that the self-test's bench reads were taken from the run of 91e41a4. doc/datasheet.rst gives the figures at every corner, each with its run.


<!-- results begin -->
Figures from the signoff 1.6c run of 2026-12-27 07:52 UTC, verdict SIGNOFF OPEN (signoff/tetgate.toml) and the signoff 1.6c run of 2026-12-27 07:53 UTC, verdict SIGNOFF PASS (signoff/tile.toml). Source says whether a figure comes from the schematic, the schematic with the extracted tile in place, an extracted layout or the model.

| Row | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| pattern_typical | at most 0 bits | 0 bits | typical | schematic, extracted tile | met |
| pattern_corners | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| read_access | at most 15 ns | 8.861 ns | slow | schematic, extracted tile | met |
| read_energy | at most 1 pJ | 0.986 pJ | typical | schematic, extracted tile | met |
| hold_snm | at least 100 mV (mean minus 3 sigma) | 145.5 mV | fast_slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| read_snm | at least 100 mV (mean minus 3 sigma) | 205.2 mV | fast_slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| write_trip | at least 80 mV (mean minus 3 sigma) | 83.6 mV | slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| standby_leakage | at most 600 pA | 443.9 pA | fast | schematic, extracted tile | met |
| standby_leakage_stretch | at most 300 pA | 443.9 pA | fast | schematic, extracted tile | stretch, not met |
| model_access_agreement | at most 15 % | 5 % | slow | model against the extracted tile | met |
| model_vmin_16kb | at most 0.65 V | 0.7042 V | slow | model | stretch, not met |
| bist_bench | at most 0 tests | 0 tests | no corner (logic) | RTL in Icarus | met |
| bist_reset | at most 0 outputs | 0 outputs | no corner (logic) | RTL in Icarus | met |
| bist_route | at most 0 violations | 0 violations | one route | routed netlist, kit Liberty | met |
| bist_setup_slack | at least 0 ns | 0.1476 ns | worse of kit slow and fast Liberty, 5% derate | routed netlist, kit Liberty | met |
| bist_hold_slack | at least 0 ns | 0.2003 ns | worse of kit slow and fast Liberty, 5% derate | routed netlist, kit Liberty | met |
| half_select | at least 50 mV (mean minus 3 sigma) | 60.43 mV | fast vdd=0.72, 3sigma of 100 samples | schematic | met |
| read_energy_budget | at most 0.9 pJ | 0.986 pJ | typical | schematic, extracted tile | pending |
| bit_write | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| bit_write_supply | at most 0 bits | 0 bits | all 2 runs | schematic, extracted tile | met |
| bit_write_setup | at most 0 bits | 0 bits | slow | schematic, extracted tile | met |
| read_access_mismatch | at most 15 ns (mean plus 3 sigma) | 10.43 ns | slow, 3sigma of 100 samples | schematic, extracted tile | met |
| clk_to_q | at most 20 ns (mean plus 3 sigma) | 19.05 ns | slow, 3sigma of 100 samples | schematic, extracted tile | met |
| clk_to_q_min | at least 2.5 ns | 3.67 ns | fast | schematic, extracted tile | met |
| wakeup | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| wwl_droop | at most 20 mV | 0.9564 mV | slow vdd=0.72 | schematic, extracted tile | met |
| wwl_droop_supply | at most 20 mV | 0.7117 mV | fast | schematic, extracted tile | met |
| vssl_startup | at most 10 mV | 0.0008 mV | slow | schematic | met |
| vssl_level | at most 300 mV (mean plus 3 sigma) | 148.1 mV | typical, 3sigma of 100 samples | schematic | met |
| vssl_fast | at least 250 mV (mean minus 3 sigma) | 261.8 mV | fast, 3sigma of 100 samples | schematic | met |
| model_vmin_256b | at most 0.72 V | 0.6686 V | slow | model | met |
| replica_margin | at least 0.5 ns (mean minus 3 sigma) | 1.353 ns | slow_fast, 3sigma of 100 samples | schematic, extracted tile | met |
| replica_margin_nominal | at least 0.5 ns | 0.7617 ns | fast | schematic, extracted tile | met |
| done_before_fall | at least 2 ns (mean minus 3 sigma) | 2.629 ns | slow, 3sigma of 100 samples | schematic, extracted tile | met |
| replica_precharge | at least 2 ns | 11.47 ns | slow | schematic, extracted tile | met |
| wordline_overlap | at most 0 ns | 0 ns | all 5 runs | schematic, extracted tile | met |
| wordline_overlap_mismatch | at most 0 ns | 0 ns | all 200 runs | schematic, extracted tile | met |
| bit_write_hold | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| bit_write_hold_latch | at least 500 mV | 672.5 mV | fast_slow | schematic, extracted tile | met |
| standby_readback | at most 0 bits | 0 bits | fast | schematic, extracted tile | met |
| pin_cap_clk | at most 12 fF | 6.824 fF | typical | schematic, extracted tile | met |
| pin_cap_cen | at most 6 fF | 5.343 fF | typical | schematic, extracted tile | met |
| pin_cap_wen | at most 6 fF | 4.178 fF | typical | schematic, extracted tile | met |
| pin_cap_a0 | at most 4 fF | 2.693 fF | typical | schematic, extracted tile | met |
| pin_cap_a1 | at most 4 fF | 2.815 fF | typical | schematic, extracted tile | met |
| pin_cap_d0 | at most 4 fF | 2.614 fF | typical | schematic, extracted tile | met |
| pin_cap_bwen0 | at most 2 fF | 1.011 fF | typical | schematic, extracted tile | met |
| standby_entry | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| standby_entry_q | at most 10 % | 0.001 % | fast vdd=0.72 | schematic, extracted tile | met |
| standby_entry_supply | at most 0 bits | 0 bits | all 2 runs | schematic, extracted tile | met |
| standby_entry_q_supply | at most 10 % | 0.001 % | fast | schematic, extracted tile | met |
| tile_rw | at most 0 bits | 0 bits | all 5 runs | extracted layout | met |
<!-- results end -->

The model bench and the two lowest-supply rows come from tetgate/model.py; the model's access time is judged against column 0 simulated on transistors with the extracted tile in place.

## Standby current

The latch ground (VSSL) is held at VSS by a footer while the macro is enabled. In standby the footer is off and the latch ground rises until the clamp and the footer's own off current carry the array's leakage. The clamp is three parallel stacks of 0.15/35 um devices, each a diode of the pull-down's type with both gates on VSSL over one stacked diode. Every idle stage of the periphery is held by its ungated side, its off side behind VDDZ or VSSZ.

The clamp sets the latch ground of every cell at once, so its mismatch is not averaged over the array. The first clamp, one pair of 0.15/0.13 um diodes, gave the settled level a sigma of 14 mV at fast. The lv NMOS leaks more at longer L, so parallel stacks of the same total current need very long devices: three stacks at L = 35 um carry 43 nA at fast against the old pair's 47 nA, and each device has 270 times the old area. In vssl_startup with 100 samples the level's sigma is 3.4 mV at fast, most of it from the footer and the array's own draws: with one group drawn at a time (an operating point of the bias block and the stand-in, 30 samples at fast) the clamp gave 0.4 mV, the footer 2.8 mV and the stand-in 2.0 mV. Long devices lose less current when cold than the short ones did, so the latch ground now settles at 140 to 150 mV at the cold corners and at typical, where it was 242 to 273 mV.

| Corner | Level, nominal | Sigma, 100 samples | Mean plus 3 sigma | Mean minus 3 sigma |
|---|---|---|---|---|
| fast | 271.7 mV | 3.36 mV | 281.9 mV | 261.8 mV |
| fast_slow | 215.5 mV | 2.77 mV | 224.0 mV | 207.3 mV |
| slow_fast | 149.8 mV | 0.65 mV | 151.8 mV | 147.9 mV |
| typical | 145.2 mV | 0.93 mV | 148.1 mV | 142.5 mV |
| slow | 139.8 mV | 0.63 mV | 141.7 mV | 137.9 mV |

The levels come from `signoff sim signoff/tetgate.toml vssl_startup --corner fast,fast_slow,slow_fast,typical,slow --samples 0` and, with the rows vssl_level and vssl_fast at 100 samples, from the same command without `--samples 0` (schematic).

The breakdown between the markers below is written by `make results` from the same run. Both words written before the standby were read back after it without error (row standby_readback).

<!-- leakage begin -->
Standby current at fast (ff, 0.88 V, 85 C) at the input state that leaks most, from the standby_leakage run of the sign-off (schematic, extracted tile):

| Block | Current | Budget |
|---|---|---|
| array, the 248 cells outside the tile | 90.17 nA |  |
| core tile: 8 cells and column 0's read path (supply less the rest) | 2.99 nA |  |
| write drivers (16) | 4.10 nA |  |
| decoder with its wordline drivers | 11.58 nA |  |
| read paths outside the tile, precharge and sense (15) | 1.57 nA |  |
| replica column, its sense and the DONE buffer | 0.98 nA |  |
| output latches (16) | 0.78 nA |  |
| control, its gates and switches | 1.46 nA |  |
| array and tile together (with the tile's read path) | 93.16 nA | 110 nA |
| periphery outside the tile | 20.47 nA | 30 nA |
| supply current | 113.63 nA | 140 nA |

The tile's share at the other blocks' rates (its 8 cells at the mean of the 248 outside it, its read path at the mean of the other 15) is 3.01 nA; with it in place of the tile's figure the blocks sum to 113.65 nA (+0.02% of the supply current).

Channel current of each switch: read-ground footer 5.04 nA, VDDZ header 8.67 nA, VDDW header 1.41 nA, VSSZ footer 5.15 nA, latch-ground footer 44.22 nA, latch-ground clamp 43.27 nA. The latch ground settles at 272 mV.
<!-- leakage end -->

At typical (tt, 0.80 V, 27 C) the macro draws 3.62 nA in standby, 14.1 pA per bit ([doc/datasheet.rst](doc/datasheet.rst)). vssl_startup and hold_snm carry a stand-in for the array's load on the latch ground, and [doc/runs.rst](doc/runs.rst) records its check against the whole macro.

### Latch-ground capacitance

The latch ground carries about 3.1 pF. AC runs at 1 kHz at typical, at the settled level of 145 mV, split it as follows; the cells' share is one latch of the cell's own single devices, with the kit's junction areas, times 256:

| Part | Capacitance |
|---|---|
| wire, 4.71 fF per cell from the tile's extraction (tetgate/array.py) | 1,206 fF |
| stored-zero nodes, which follow the latch ground through the on pull-downs: the other side's pull-up gates 827 fF, the pull-down gates 126 fF, the read devices' gates 110 fF, drain junctions 74 fF | 1,136 fF |
| on pull-downs' gates and source junctions | 514 fF |
| off pull-downs' source junctions and overlap | 76 fF |
| clamp gates | 97 fF |
| footer drain | 35 fF |
| total | 3,064 fF |

The stand-in's devices share their diffusions between fingers and come to 1,473 fF in place of the cells' 1,726 fF, so vssl_startup charges 2.8 pF. It brings the latch ground to within 10 mV of its level in 11 to 12 us at fast and in 0.9 to 2.8 ms at slow.

## Core tile layout

The core tile (rows 0 to 3 of columns 0 and 1, with column 0's precharge, keeper and sense stage) is drawn by layout/tile.py with gdstk; `make layout` writes build/layout/tetgate_tile.gds and measures LU.b and the wide-metal spacing on it (layout/rules.py). `signoff run signoff/tile.toml` judges its DRC and LVS and its own row, tile_rw: column 0's four cells written with 1 0 0 1 and then the inverse, each read back through the tile's own precharge, keeper and sense stage at 0.72 V, on the extracted tile at every corner. The planted fault tests/faults/periphery_ntap_missing.patch is caught by LVS. doc/layout.rst describes the floorplan.

signoff/tetgate.toml gives the tile its layout key, so every whole-macro bench and read_access simulate the tile's extraction in place of its schematic; the rest of the macro is still its schematic.

![tetgate_tile layout](doc/tile_layout.png)

The array generator takes the wire loads of the cells outside the tile from the tile's extraction. [doc/runs.rst](doc/runs.rst) compares them with the estimates used before the tile was drawn.

## Benches

Every bench is a plain ngspice deck in benches/ that `signoff` runs at the corners of its rows. The whole-macro decks and read_access are typed out by tetgate/decks.py (`python3 -m tetgate.decks`), with their expected samples beside them; the cycles come from tetgate/schedule.py and the macro's numbers from tetgate/macro.py. Inputs come from PWL sources through kit sg13g2_buf_1 cells. Q0 drives the D input of a kit sg13g2_dfrbp_1 and Q1 to Q15 the flop's input stage alone (its three D-side devices). Q is sampled 1 ns before every rising edge of CLK, where it must hold the word last read (0 before the first read and after standby), and once more in each standby.

| Bench | What it runs | Figure |
|---|---|---|
| pattern | whole macro: checkerboard to all 16 words, one read, 5 us of standby (Q must clear), read back, inverse with word 5 masked by BWEN 0x00FF and read at once (Q must keep the last word read through the writes), word 5 rewritten, read back | bit_errors |
| bit_write | whole macro: masked writes over opposite data (one with all 16 bits masked), each read back at once; also the bitline release after the write wordline, the written row's WWL droop below VDD and the latch-ground bounce | bit_errors, write_release_ns, wwl_droop_mv, vssl_bounce_mv |
| wakeup | whole macro: checkerboard stored, standby rails set beyond any settled level (the latch ground at 280 mV), CEN low the wake-up time before the first of four reads | bit_errors |
| read_access | column 0 with the tile and 12 more cells, the rest of row 0 on the real footer, the real control, decoder, replica column and 16 output latches, the array's wire loads on every line it holds; zeros written, ones written over them, then the measured read, and on to the next rising edge. Q0 drives a kit flop; Q1 to Q15 drive the flop's input stage alone | access_ns (RWL to SO), clk_to_q_ns, done_ns, replica_margin_ns (DONE less SO), done_before_fall_ns, latch_setup_ns, capture_margin_ns, wl_overlap_ns, replica_restore_ns, rbl_at_so_mv, stack_ua, rgnd_peak_mv |
| tile_rw (signoff/tile.toml) | the core tile alone at 0.72 V: column 0's cells written from ideal bitline and wordline sources, read back through its own read path | bit_errors, worst_level_pct |
| standby_entry | whole macro: a word of ones written and read, CEN rising at the hold after the read's falling edge, then after another read 5 ns after it (the worst point of the replica's restore in a sweep at slow and fast), then after a write at the hold, each standby 100 ns long; Q checked before, 50 ns into and after each standby, and both words read back after the last wake-up | bit_errors, standby_q_pct (highest Q bit 50 ns after CEN rises, percent of VDD), entry_peak_ua (supply's peak through an entry), standby_done_pct |
| bit_write_setup | the masked writes of bit_write with every input changing 2 ns before CLK rises, the published setup time | bit_errors |
| bit_write_hold | whole macro: five back-to-back writes to two rows, each driving the bitlines against what the row written just before holds, with bits masked in one write driven in the next, every input changing 2 ns after CLK falls; then both words read back | bit_errors, latch_min_mv (smallest differential of the cells written before) |
| read_energy | whole macro: zeros and then ones written to one word, then two reads of it; supply charge of the second write and of the second read, each cycle's window running from the falling edge before it to its own | energy_pj, write_energy_pj |
| standby_leakage | whole macro after two writes, 1 ms of standby with every input group (A, D, BWEN, WEN) at the level that leaks most, then 200 us with each group at its other level; supply current averaged over the last 50 us of each state, the worst state as the figure, and the current of each block and switch; then wake-up and both words read back | leakage_pa_per_bit, blocks_na, each block and switch, bit_errors |
| hold_snm, read_snm, half_select | one cell with its column loads, both transfer curves from one mismatch draw; hold takes the worse of the enabled and the standby state, each with the latch ground at the level that an operating point of the bias block and its stand-in load gives | snm_mv |
| write_trip | one cell, WBL swept down with WBLB high and WWL driven by tetgate_wl_driver from a rail 20 mV below VDD; tetgate/write_trip.py takes the highest WBL level at which the cell has flipped, and 0 for a cell that does not hold its 1 at the start of the sweep or never flips | wtp_mv |
| vssl_startup | one latch-ground bias block in standby with a stand-in for the array built from the cell's devices and the latch ground's wire, started at 0 and then at the supply in the same run, so both starts share one mismatch draw, 2 s of transient each | vssl_mv, vssl_spread_mv, settling times |
| model | command bench (tetgate/model_bench.py): 32 fixed-seed mismatch samples of one cell at 0.56, 0.64 and 0.72 V (benches/model_cell.sp, the write trip swept from both bitlines), the block terms of the access time at those supplies and at the corner's own (benches/model_terms.sp, benches/model_read.sp, an all-ones word read through 16 read paths on the real footer), and column 0 on transistors with the read_access deck and a measure of the replica's discharge | access_error_pct, vmin_256b_v, vmin_16kb_v and their bounds (vmin_256b_bound_v, vmin_16kb_bound_v), the column's clk_to_rwl_ns, done_ns, latch_setup_ns, clk_to_q_ns and replica_discharge_ns, done_ratio, setup_ratio, replica_ratio, each term |
| bist, bist_reset | command benches: the self-test controller in Icarus under cocotb against a memory timed by tetgate/macro.py with 35 cases of injected faults, and its reset test | failures, unknown_outputs |
| bist_flow | command bench (flow/run.py): K and K_fast in ngspice, the stock OpenROAD flow on the controller, and its timing at the kit's slow and fast Liberty with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns, k_slow, k_fast, period_ns |
| pin_cap | whole macro, enabled and idle: CLK, WEN, A0, A1, D0, BWEN0 and CEN each moved alone by a 100 ps ramp through 100 ohm (no kit buffer on these), the charge of each edge counted on its source, divided by VDD. The rows pin_cap_* hold the datasheet's published maxima at typical | cin_clk_ff, cin_cen_ff, cin_wen_ff, cin_a0_ff, cin_a1_ff, cin_d0_ff, cin_bwen0_ff, each with its rise and fall |

The block benches in benches/blocks/ (decoder timing, control wake-up from settled standby levels, column read) were run outside the sign-off while the blocks were sized, and are not part of it.

## Building and testing

You need the tools below on the machine. signoff, the IHP SG13G2 kit (under `$PDK_ROOT/ihp-sg13g2`) and OpenROAD-flow-scripts are installed on the machine image. signoff is not a Python package, so pip cannot install it.

| Tool | Used for | Where it comes from |
|---|---|---|
| ngspice 45 | every simulation | machine image (Debian 13 has ngspice 44 only) |
| signoff | the project's sign-off: it runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. | machine image, with the kit |
| Magic | signoff's extraction of the core tile (wiring capacitance only) | machine image (Debian 13 has no package) |
| Netgen | signoff's LVS of the core tile | machine image (Debian's package netgen is a mesh generator, and signoff reads no verdict from its netgen-lvs 1.5.133) |
| KLayout | the kit's DRC deck, which signoff runs on the tile | Debian package klayout |
| Python 3.11 with pytest | sizing sweeps, generators, measurements and their tests | pip, requirements.txt |
| GNU make, patch, rsync | the build and the planted faults | Debian |
| Icarus Verilog 12 or 13, cocotb | the self-test controller's bench and reset test | Debian package iverilog (12.0; the image has 13.0), cocotb from pip |
| Verilator | `make lint` on the self-test controller | Debian package verilator |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts | the controller's flow; `$FLOW_HOME` names the flow scripts (CI takes /opt/orfs/flow when it is unset) | machine image (Debian's Yosys has no read_slang) |
| matplotlib | the datasheet's plots (`make datasheet_plots`) | pip, requirements.txt |

Two commands cover the work:

- `make` first prints what it runs and how long that takes. It installs the Python packages, types out the array, the top level and the whole-macro benches, sweeps the sizing tables, draws the core tile, and runs the pattern once on the whole macro at typical (0.80 V, 27 C), printing its bit errors. The pattern takes about 35 minutes on one core, and signoff prints nothing until it ends. Its run folder is build/pattern.
- `make test` installs the Python packages, checks that the committed generated files match their generators, lints rtl/tetgate_bist.sv with Verilator (`make lint`), runs the unit tests, then runs `signoff run` whole on each configuration in signoff/ and fails on SIGNOFF FAIL or SIGNOFF ERROR.

`.ci/run` installs from Debian whichever of make, python3, pip, patch, rsync, Icarus Verilog, Verilator and KLayout is missing, after one `apt-get update`, quietly and without questions. It stops with a message that names the machine image when signoff, ngspice 45, Magic, Netgen, Yosys with read_slang, OpenROAD, the flow scripts or the kit is missing. It then installs the Python packages and calls `make test`. It runs with an empty HOME.

After a run, `make results` rewrites the table of results and the pending list below from build/signoff/tetgate. Outside CI, `make bist` runs the controller's bench and reset test, `make datasheet_sweeps` runs the sweeps of read access over the supply and of standby leakage over temperature and takes standby leakage and the pin capacitances at typical, `make datasheet_plots` draws the datasheet's curves, and `make model_table MODEL_RUN=... RUN_NAME=...` takes the model's fits into tetgate/model_fits.csv.

The model answers from its committed fits without a simulation: `python3 -m tetgate.model vmin --bits 4096 --corner slow` prints the lowest working supply of an array of that size and its bound, and `python3 -m tetgate.model failure --supply 0.70 --corner slow` prints the failure probability of each margin, of a bit and of the macro. Both name the table and the run that made it. doc/datasheet.rst describes the model.

## Run times

The `.ci/run` of commit 5caa51e, whose sign-off wrote the table of results, took 5,532 s (92 minutes) on 8 cores in a fresh clone with an empty HOME, with no other run started on the machine during it: the sign-off of signoff/tetgate.toml spent 4,552 s on its rows and 884 s on its four planted faults, and signoff/tile.toml about a minute. The table between the markers below is written by `make results` (tools/run_counts.py) from that run's folders under build/signoff/. For each bench it gives the runs, ngspice's transient time points and Newton iterations summed over them (every transient deck prints them with `rusage`), and the CPU minutes, each run timed from its first file to its last in its run folder, so waits for a core are not in it. Eight runs shared the 8 cores for most of the run. Benches that solve no transient (the DC sweeps of the cell's margins and the logic benches) have no counts. The faults are not in the table.

The `.ci/run` of commit 317e844 took 4,921 s, and its rows 520 CPU minutes against 588 here, with every time point and iteration count of the table the same: the counts repeat exactly, and CPU minutes do not (the pattern took 199.0 CPU minutes there and 246.5 here, wakeup 19.2 there and 15.3 here), so the cost of a change is compared by the counts, and these are the baseline for the runs that follow. The `.ci/run` of commit f41301a, whose pattern paced its steps to 0.5 ns while the macro was enabled, took 385 CPU minutes and printed no counts. The pattern now runs without a pacer, with its steps left to the truncation error up to 50 ns (199 CPU minutes for six runs in the run of 317e844 and 247 here, against 190 there), and standby_entry (seven runs, 42 CPU minutes) is new. doc/runs.rst keeps the run times of earlier runs.

<!-- runs begin -->
| Bench | Runs | Time points | Newton iterations | CPU minutes | Minutes a run (longest) |
|---|---|---|---|---|---|
| read_access | 205 | 146,571 | 588,956 | 132.8 | 0.6 (0.8) |
| pattern | 6 | 103,796 | 407,512 | 246.5 | 41.1 (44.9) |
| tile_rw | 5 | 161,840 | 369,767 | 4.3 | 0.9 (0.9) |
| vssl_startup | 205 | 74,923 | 244,141 | 3.3 | under 0.1 (under 0.1) |
| bist_flow | 1 | 96,104 | 199,849 | 3.6 | 3.6 (3.6) |
| bit_write | 7 | 21,240 | 77,476 | 49.7 | 7.1 (7.4) |
| standby_entry | 7 | 22,093 | 77,125 | 41.7 | 6.0 (6.5) |
| model | 5 | 25,301 | 73,136 | 27.4 | 5.5 (6.1) |
| bit_write_hold | 5 | 10,612 | 38,521 | 20.1 | 4.0 (4.1) |
| wakeup | 5 | 7,268 | 27,836 | 15.3 | 3.1 (3.2) |
| bit_write_setup | 1 | 3,018 | 11,638 | 7.2 | 7.2 (7.2) |
| standby_leakage | 1 | 1,960 | 6,697 | 4.2 | 4.2 (4.2) |
| read_energy | 1 | 1,363 | 4,969 | 3.3 | 3.3 (3.3) |
| pin_cap | 1 | 1,036 | 3,389 | 2.4 | 2.4 (2.4) |
| bist | 1 | none | none | 0.2 | 0.2 (0.2) |
| bist_reset | 1 | none | none | under 0.1 | under 0.1 (under 0.1) |
| half_select | 500 | none | none | 5.5 | under 0.1 (under 0.1) |
| hold_snm | 500 | none | none | 10.6 | under 0.1 (under 0.1) |
| read_snm | 500 | none | none | 5.2 | under 0.1 (under 0.1) |
| write_trip | 500 | none | none | 5.0 | under 0.1 (under 0.1) |
| all rows | | 677,125 | 2,131,012 | 588.3 | |
<!-- runs end -->

## Pending

Every figure not met yet and every part not built yet stands in signoff/pending, which CI prints. Until that list is empty no release is cut. Rows under keys without a colon are parts not built yet.

<!-- pending begin -->
| Key | Reason |
|---|---|
| tetgate:spec:read_energy_budget | 0.986 pJ at typical against the schematic's 0.90 pJ; three attempts (the wordline header removed, the clamp stopped above VSS, a shared DONE complement) reached 0.918 to 0.958 pJ or broke the wordline's end at slow, recorded in doc/failures.rst ('Read energy over its budget'); about half of the read is in the columns' read bitlines and sense stages, and a quarter in the replica (the datasheet's split by block) |
<!-- pending end -->
