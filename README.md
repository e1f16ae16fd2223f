# tetgate

tetgate is a 256-bit static RAM macro of 16 words by 16 bits on IHP SG13G2, for the always-on scratchpad of an accelerator tile. It is built from sg13_lv transistors only and works from one supply of 0.72 to 0.88 V (0.80 V typical) at 0 to 85 C. Its main figure is an error-free read at 0.72 V without trim.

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
<!-- results end -->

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

A, CEN, WEN, D and BWEN must be stable from a setup time before the rising edge of CLK until a hold time after its falling edge. The benches use 18 ns of setup and 2 ns of hold in a 40 ns cycle. Standby is CEN high with CLK held low. CEN must fall at least the wake-up time of 10 ns before the first rising edge of CLK.

## Building and testing

You need the tools below on the machine. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| signoff | the project's sign-off: it runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. |
| Python 3.11 with pytest | sizing sweeps, generators, measurements and their tests |
| GNU make, patch | the build and the planted faults |

Two commands cover the work:

- `make` types out the array, the top level and the whole-macro benches, sweeps the sizing tables, and runs the typical pattern on the whole macro, printing its bit errors.
- `make test` checks that the committed generated files match their generators, runs the unit tests, then runs `signoff run` whole on each configuration in signoff/ and fails on SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what is missing and calls it.

## Pending

Every figure not met yet and every part not built yet stands in signoff/pending, which CI prints. Until that list is empty no release is cut.
