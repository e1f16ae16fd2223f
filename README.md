# tetgate

tetgate is a 256-bit static RAM macro of 16 words by 16 bits on IHP SG13G2, for the always-on scratchpad of an accelerator tile. It is built from sg13_lv transistors only and is designed for one supply of 0.72 to 0.88 V (0.80 V typical) at 0 to 85 C. Its main figure is an error-free read at 0.72 V without trim.

Each bit is a ten-transistor cell: a 6T latch and a decoupled single-ended read buffer. A PMOS pulls the buffer's foot to the supply in every unselected row, so a read never disturbs the latch and an idle cell draws no current from its read bitline. A read-ground footer and two standby switches (VDDZ, VSSZ) cut the periphery's leakage while the macro is in standby.

```
            A[3:0]  CEN WEN CLK                D[15:0] BWEN[15:0]
              |      |   |   |                      |      |
        +-----v------v---v---v-----+        +-------v------v-------+
        | control: PCB, REN, WREN, |------->| write drivers (x16)  |
        | CE, footer, VDDZ, VSSZ   |        +----------+-----------+
        +-----+--------------------+                   | WBL, WBLB
              |                                        v
        +-----v--------+  RWL[15:0]  +--------------------------------+
        | NAND decoder |------------>|  array 16 x 16 ten-transistor  |
        | + WL drivers |  WWL[15:0]  |  cells (tile = rows 0-3,       |
        +--------------+------------>|  columns 0-1, with column 0's  |
                                     |  precharge and sense)          |
                                     +---------------+----------------+
                                                     | RBL[15:0]
                                     +---------------v----------------+
                                     | precharge + keeper (x16)       |
                                     | skewed-inverter sense (x16)    |
                                     +---------------+----------------+
                                                     v Q[15:0]
```

## Results

<!-- results begin -->
Figures from the signoff 1.6c run of 2026-12-25 01:53 UTC, verdict SIGNOFF PASS (signoff/tetgate.toml) and the signoff 1.6c run of 2026-12-25 01:53 UTC, verdict SIGNOFF PASS (signoff/tile.toml). Source says whether a figure comes from the schematic, the schematic with the extracted tile in place, an extracted layout or the model.

| Row | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| pattern_typical | at most 0 bits | 0 bits | typical | schematic, extracted tile | met |
| pattern_corners | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| read_access | at most 15 ns | 8.054 ns | slow | schematic, extracted tile | met |
| read_energy | at most 1 pJ | 0.6939 pJ | typical | schematic, extracted tile | met |
| hold_snm | at least 100 mV (mean minus 3 sigma) | 126.3 mV | fast_slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| read_snm | at least 100 mV (mean minus 3 sigma) | 205.2 mV | fast_slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| write_trip | at least 80 mV (mean minus 3 sigma) | 83.6 mV | slow vdd=0.72, 3sigma of 100 samples | schematic | met |
| standby_leakage | at most 600 pA | 447.9 pA | fast | schematic, extracted tile | met |
| standby_leakage_stretch | at most 300 pA | 447.9 pA | fast | schematic, extracted tile | stretch, not met |
| model_access_agreement | at most 15 % | 6.97 % | slow | model against the extracted tile | met |
| model_vmin_16kb | at most 0.65 V | 0.7038 V | slow | model | stretch, not met |
| bist_bench | at most 0 tests | 0 tests | no corner (logic) | RTL in Icarus | met |
| bist_reset | at most 0 outputs | 0 outputs | no corner (logic) | RTL in Icarus | met |
| bist_route | at most 0 violations | 0 violations | one route | routed netlist, kit Liberty | met |
| bist_setup_slack | at least 0 ns | 0.1497 ns | worse of kit slow and fast Liberty, 5% derate | routed netlist, kit Liberty | met |
| bist_hold_slack | at least 0 ns | 0.1943 ns | worse of kit slow and fast Liberty, 5% derate | routed netlist, kit Liberty | met |
| half_select | at least 50 mV (mean minus 3 sigma) | 60.43 mV | fast vdd=0.72, 3sigma of 100 samples | schematic | met |
| bit_write | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| bit_write_supply | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| bit_write_setup | at most 0 bits | 0 bits | slow | schematic, extracted tile | met |
| read_access_mismatch | at most 15 ns (mean plus 3 sigma) | 9.489 ns | slow, 3sigma of 100 samples | schematic, extracted tile | met |
| wakeup | at most 0 bits | 0 bits | all 5 runs | schematic, extracted tile | met |
| wwl_droop | at most 20 mV | 0.8936 mV | slow_fast vdd=0.72 | schematic, extracted tile | met |
| wwl_droop_supply | at most 20 mV | 0.8936 mV | slow_fast | schematic, extracted tile | met |
| vssl_startup | at most 10 mV | 0.0007 mV | slow_fast | schematic | met |
| vssl_level | at most 300 mV | 273.3 mV | slow_fast | schematic | met |
| vssl_fast | at least 250 mV | 262.7 mV | fast | schematic | met |
| model_vmin_256b | at most 0.72 V | 0.6685 V | slow | model | met |
| tile_rw | at most 0 bits | 0 bits | all 5 runs | extracted layout | met |
<!-- results end -->

The tetgate.toml run of 2026-12-25 01:53 UTC is the sign-off inside the `.ci/run` of commit 03a1ed9 in a fresh clone with an empty HOME. The model bench and the two lowest-supply rows come from tetgate/model.py; the model's access time is judged against column 0 simulated on transistors with the extracted tile in place.

## Using the macro

The macro is timed by the two phases of CLK. While CLK is low every read bitline is precharged, every wordline is low and the decoder settles on the address. While CLK is high the addressed row is read (WEN high) or written (WEN low). Q rises at the access time of a read of a 1, stays valid until CLK falls, and returns to 0 while CLK is low, so your logic must capture Q before CLK falls. No input or output is registered inside the macro.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | high: access phase, low: precharge phase |
| CEN | input | 1 | low: enabled, high: standby |
| WEN | input | 1 | low: write, high: read |
| A | input | 4 | word address |
| D | input | 16 | write data |
| BWEN | input | 16 | low: write this bit, high: keep it |
| Q | output | 16 | read data, valid from the access time until CLK falls |
| VDD, VSS | supply | | 0.72 to 0.88 V |

A, CEN, WEN, D and BWEN must be stable from a setup time of 2 ns before the rising edge of CLK until a hold time of 2 ns after its falling edge, in a 40 ns cycle. The whole-macro benches change their inputs 2 ns after CLK falls, and bit_write_setup changes them 2 ns before CLK rises. Standby is CEN high with CLK held low. CEN must fall at least the wake-up time of 10 ns before the first rising edge of CLK.

doc/datasheet.rst is the macro's user guide: its timing, its electrical characteristics at each corner with their sources, its main curves, the model and the self-test controller.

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

<!-- leakage begin -->
Standby current at fast (ff, 0.88 V, 85 C) at the input state that leaks most, from the standby_leakage run of the sign-off (schematic, extracted tile):

| Block | Current | Budget |
|---|---|---|
| array, the 248 cells outside the tile | 93.54 nA |  |
| core tile: 8 cells and column 0's read path (supply less the rest) | 3.12 nA |  |
| write drivers (16) | 4.25 nA |  |
| decoder with its wordline drivers | 10.50 nA |  |
| read paths outside the tile, precharge and sense (15) | 1.81 nA |  |
| control, its gates and switches | 1.43 nA |  |
| array and tile together (with the tile's read path) | 96.66 nA | 110 nA |
| periphery outside the tile | 17.99 nA | 30 nA |
| supply current | 114.65 nA | 140 nA |

The tile's share at the other blocks' rates (its 8 cells at the mean of the 248 outside it, its read path at the mean of the other 15) is 3.14 nA; with it in place of the tile's figure the blocks sum to 114.67 nA (+0.02% of the supply current).

Channel current of each switch: read-ground footer 5.02 nA, VDDZ header 8.47 nA, VDDW header 1.41 nA, VSSZ footer 6.77 nA, latch-ground footer 43.52 nA, latch-ground clamp 47.26 nA. The latch ground settles at 263 mV.
<!-- leakage end -->

The bias block's start-up bench (vssl_startup) and hold_snm carry a stand-in for the array's load on the latch ground (benches/vssl_load.sp), built from the cell's own devices as one instance of 16 fingers for each row, with the latch ground's wire. It was checked against the whole macro in standby at every corner with the 56 um footer and the three-stack clamp. The macro ran standby_leakage with 20 ms of standby: SETTLE_NS set to 20 ms in a copy of benches/gen_benches.py, which also summed the three clamp stacks, then `signoff sim signoff/tetgate.toml standby_leakage --corner NAME -j 2` on the schematic with the extracted tile. The stand-in's figures come from an operating point of the vssl_startup deck, whose level equals the one its transients settle at. The current is the latch ground's, footer and clamp together.

| Corner | Macro | Stand-in | Difference |
|---|---|---|---|
| typical | 2.162 nA at 145.0 mV | 2.172 nA at 145.2 mV | +0.5% |
| slow | 0.0895 nA at 139.6 mV | 0.0903 nA at 139.8 mV | +0.9% |
| fast | 87.49 nA at 271.6 mV | 87.52 nA at 271.7 mV | +0.0% |
| slow_fast | 0.3868 nA at 149.6 mV | 0.3893 nA at 149.8 mV | +0.6% |
| fast_slow | 37.13 nA at 215.4 mV | 37.15 nA at 215.5 mV | +0.0% |

With its high-side pull-ups as one instance of 16 fingers a row, the stand-in came out 11% low at slow_fast and 12% low at slow. The kit's model gives a finger of such an instance less gate current than a single device of the same size, and that gate current is half of the latch ground's current when cold. Each row's pull-ups are now one device of the cell's size with m=16, which gives the current of 16 single devices.

A first stand-in without the high side's pull-up and the read device came out 12% low at typical and 47% low at slow, where their gate current is half of the total.

### Latch-ground capacitance

The latch ground carries about 3.1 pF. AC runs at 1 kHz at typical, at the settled level of 145 mV, split it as follows; the cells' share is one latch of the cell's own single devices, with the kit's junction areas, times 256:

| Part | Capacitance |
|---|---|
| wire, 4.71 fF per cell from the tile's extraction (circuits/gen_array.py) | 1,206 fF |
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

### Wire loads: extraction against the estimates

The array generator (circuits/gen_array.py) puts a wire load on every line for the cells outside the tile. It used estimates of 8 fF for a whole bitline, 6 fF for a whole wordline and 10 fF for RGND. The extraction of the drawn tile (`signoff extract signoff/tile.toml tetgate_tile`, Magic, wiring capacitance only, on the tile as layout/tile.py draws it now) gave these totals over the tile:

| Net | Extracted in the tile | Cells on it in the tile |
|---|---|---|
| RBL0 | 6.95 fF | 4, and column 0's read path |
| RBL1 | 5.15 fF | 4 (2.97 fF of it to WBLB1) |
| WBL0 | 2.47 fF | 4 |
| WBLB0 | 5.09 fF | 4 |
| RWL0 | 6.19 fF | 2 |
| WWL0 | 6.33 fF | 2 |
| RGND | 26.6 fF | 8 |
| VSSL | 37.7 fF | 8 |

Every line differed from its estimate by more than 20%, so the generator now takes its loads per cell from the extraction:

| Line | Estimate per cell before | Extracted per cell, now used | Whole line now |
|---|---|---|---|
| RBL | 0.50 fF | 1.29 fF (0.74 fF of it to WBLB, kept as a coupling) | 22.4 fF with the read path's 1.80 fF |
| WBL | 0.50 fF | 0.62 fF | 9.9 fF |
| WBLB | 0.50 fF | 1.27 fF (0.74 fF of it to RBL) | 20.4 fF |
| RWL | 0.375 fF | 3.10 fF | 49.6 fF |
| WWL | 0.375 fF | 3.33 fF | 53.3 fF |
| RGND | 0.04 fF | 3.33 fF | 853 fF |
| VSSL | none | 4.71 fF | 1,206 fF |

The wordlines are the furthest off: four Metal4 lines (WWL, RWL, VSSL, RGND) share each 3.35 um row, and the mirrored rows put two RWLs side by side. With these loads and the extracted tile, read_access at slow went from 4.82 ns to 8.05 ns (`signoff sim signoff/tetgate.toml read_access --corner slow --samples 0`), against 15 ns.

## Benches

Every bench is a plain ngspice deck in benches/ that `signoff` runs at the corners of its rows. The whole-macro decks and read_access are typed out by benches/gen_benches.py, with their expected samples beside them. Inputs come from PWL sources through kit sg13g2_buf_1 cells, each Q drives the D input of a kit sg13g2_dfrbp_1, and Q is sampled 1 ns before each falling edge of CLK.

| Bench | What it runs | Figure |
|---|---|---|
| pattern | whole macro: checkerboard to all 16 words, 5 us of standby, read back, inverse with word 5 masked by BWEN 0x00FF and read at once, word 5 rewritten, read back | bit_errors |
| bit_write | whole macro: masked writes over opposite data (one with all 16 bits masked), each read back at once; also the bitline release after the write wordline, the written row's WWL droop below VDD and the latch-ground bounce | bit_errors, write_release_ns, wwl_droop_mv, vssl_bounce_mv |
| wakeup | whole macro: checkerboard stored, standby rails set beyond any settled level (the latch ground at 280 mV), CEN low the wake-up time before the first of four reads | bit_errors |
| read_access | column 0 with the tile and 12 more cells, the rest of row 0 on the real footer, the real control and decoder, the array's wire loads on every line it holds; zeros written, ones written over them, then the measured read. Q0 drives a kit flop; Q1 to Q15 drive the flop's input stage alone (its three D-side devices), which no figure reads | access_ns, rbl_at_so_mv, stack_ua, rgnd_peak_mv, q_hold_ns |
| tile_rw (signoff/tile.toml) | the core tile alone at 0.72 V: column 0's cells written from ideal bitline and wordline sources, read back through its own read path | bit_errors, worst_level_pct |
| bit_write_setup | the masked writes of bit_write with every input changing 2 ns before CLK rises, the published setup time | bit_errors |
| read_energy | whole macro: zeros and then ones written to one word, then two reads of it; supply charge of the second write and of the second read, each cycle's window running from the falling edge before it to its own | energy_pj, write_energy_pj |
| standby_leakage | whole macro after two writes, 1 ms of standby with every input group (A, D, BWEN, WEN) at the level that leaks most, then 200 us with each group at its other level; supply current averaged over the last 50 us of each state, the worst state as the figure, and the current of each block and switch | leakage_pa_per_bit, blocks_na, each block and switch |
| hold_snm, read_snm, half_select | one cell with its column loads, both transfer curves from one mismatch draw; hold takes the worse of the enabled and the standby state, each with the latch ground at the level that an operating point of the bias block and its stand-in load gives | snm_mv |
| write_trip | one cell, WBL swept down with WBLB high and WWL driven by tetgate_wl_driver from a rail 20 mV below VDD | wtp_mv |
| vssl_startup | one latch-ground bias block in standby with a stand-in for the array built from the cell's devices and the latch ground's wire, started at 0 and then at the supply in the same run, so both starts share one mismatch draw, 2 s of transient each | vssl_mv, vssl_spread_mv, settling times |
| model | command bench (tetgate/model_bench.py): 32 fixed-seed mismatch samples of one cell at 0.56, 0.64 and 0.72 V (benches/model_cell.sp), the block terms of the access time at those supplies and at the corner's own (benches/model_terms.sp, benches/model_read.sp), and column 0 on transistors with the read_access deck | access_error_pct, vmin_256b_v, vmin_16kb_v, q_hold_ns, each term |
| bist, bist_reset | command benches: the self-test controller in Icarus under cocotb against a memory timed by the model with 34 cases of injected faults, and its reset test | failures, unknown_outputs |
| bist_flow | command bench (flow/run.py): K and K_fast in ngspice, the stock OpenROAD flow on the controller, and its timing at the kit's slow and fast Liberty with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns, k_slow, k_fast, period_ns |

The block benches in benches/blocks/ (decoder timing, control wake-up from settled standby levels, column read) were run outside the sign-off while the blocks were sized, and are not part of it.

## Building and testing

You need the tools below on the machine. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| signoff | the project's sign-off: it runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. |
| Python 3.11 with pytest | sizing sweeps, generators, measurements and their tests |
| GNU make, patch | the build and the planted faults |
| Icarus Verilog 13, cocotb | the self-test controller's bench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts | the controller's flow; `$FLOW_HOME` names the flow scripts (CI takes /opt/orfs/flow when it is unset) |
| matplotlib | the datasheet's plots (`make datasheet_plots`) |

Two commands cover the work:

- `make` types out the array, the top level and the whole-macro benches, sweeps the sizing tables, and runs the typical pattern on the whole macro, printing its bit errors.
- `make test` installs the Python packages of requirements.txt, checks that the committed generated files match their generators, runs the unit tests, then runs `signoff run` whole on each configuration in signoff/ and fails on SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what is missing and calls it.

After a run, `make results` rewrites the table of results and the pending list below from build/signoff/tetgate. Outside CI, `make bist` runs the controller's bench and reset test, `make datasheet_sweeps` runs the sweeps of read access over the supply and of standby leakage over temperature, `make datasheet_plots` draws the datasheet's curves, and `make model_table MODEL_RUN=... RUN_NAME=...` takes the model's fits into tetgate/model_fits.csv.

## Run times

The whole-macro benches run on one core each, with gear integration at reltol 1e-4 and a maximum step of 1 ns (2 ns in the pattern). Looser tolerances stop with 'timestep too small' in the reads after standby (doc/failures.rst). Each Newton iteration costs about 28 ms for the 4,099 PSP devices of the macro (3,399) and its bench, so the 66-cycle pattern with its 5 us of standby misses the plan's budget of 12 minutes on one core.

CPU time of each bench in the whole sign-off, from the `.ci/run` of commit 03a1ed9 in a fresh clone with an empty HOME on 8 cores: each run's time from its deck being written to its log's last line, in the run folders under build/signoff/. Waits for a core are not in it. The command benches (model, bist, bist_reset, bist_flow) are timed the same way, from their run folder's first file to its last.

The same decks run at very different speeds on this machine: each pattern run took 28 minutes in the `.ci/run` of 727c140, 56 minutes in that of 3d45206 and 33 minutes in that of 03a1ed9, with no other simulation started on the machine during the last two. The six pattern runs set the wall time: they start together and end last but for the queued read_access and wakeup runs.

| Bench | Runs | CPU minutes | Minutes a run | CPU minutes in the run of 3d45206 |
|---|---|---|---|---|
| pattern | 6 | 196.3 | 32.7 (at most 34.7) | 336.5 |
| read_access | 201 | 81.8 | 0.41 | 66.4 |
| bit_write | 10 | 50.6 | 5.1 | 65.2 |
| model | 5 | 17.5 | 3.5 (at most 4.3) | not built |
| wakeup | 5 | 11.6 | 2.3 | 10.7 |
| hold_snm | 500 | 6.0 | 0.01 | 9.6 |
| bit_write_setup | 1 | 5.3 | 5.3 | not built |
| half_select | 500 | 4.1 | 0.01 | 3.3 |
| read_snm | 500 | 3.8 | 0.01 | 5.9 |
| bist_flow | 1 | 2.9 | 2.9 | not built |
| read_energy | 1 | 2.6 | 2.6 | 4.6 |
| standby_leakage | 1 | 2.4 | 2.4 | 4.8 |
| write_trip | 500 | 2.4 | under 0.01 | 5.8 |
| bist | 1 | 0.2 | 0.2 | not built |
| bist_reset | 1 | under 0.1 | under 0.01 | not built |
| vssl_startup | 5 | under 0.1 | under 0.01 | under 0.1 |
| tile_rw (signoff/tile.toml) | 5 | 2.8 | 0.56 | 2.1 |
| all benches | | 390 | | 515 |

The model bench is held to 5 CPU minutes a corner because its fault reruns it at every corner: in the same run its longest corner took 4.3 minutes in the spec and 4.8 minutes in the fault (pulldown_minimum_width, 18.0 CPU minutes over the five corners). The other faults rerun short benches: write_trip (3.1 CPU minutes), bist (0.1) and vssl_startup (under 0.1).

read_access runs 200 of its 201 times for read_access_mismatch. Its deck loads Q1 to Q15 with the kit flop's input stage alone in place of the whole flop, which no figure reads: at slow it gives 8.054 ns against 8.0548 ns with the sixteen flops, in 25 s against 42 s (`signoff sim signoff/tetgate.toml read_access --corner slow --samples 0`, the second run beside two others).

| Run | Time |
|---|---|
| `signoff run signoff/tetgate.toml` inside the `.ci/run` of 03a1ed9 | spec 2,973 s, faults 587 s (4,008 s and 29 s in the run of 3d45206, before the model's fault) |
| `signoff run signoff/tile.toml` inside it | spec 36 s, DRC 6 s, LVS and pex 1 s each |
| the whole `.ci/run` | 3,629 s (60 min), under the plan's 90 min with the model and the flow; the specification's aim of 30 min is not met, for the pattern runs (4,084 s in the run of 3d45206) |

## Pending

Every figure not met yet and every part not built yet stands in signoff/pending, which CI prints. Until that list is empty no release is cut. Rows under keys without a colon are parts not built yet.

<!-- pending begin -->
Nothing is pending: signoff/pending holds no row.
<!-- pending end -->
