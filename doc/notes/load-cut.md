# Column load cut part-way down the coarse ramp

Review row R1 of the plan asks for a whole-circuit run in which the load that the other columns
put on the bus leaves it part-way down the coarse ramp, as it does on silicon when those columns
trip. In the benches that load is one 5 pF cmim between the bus and VREF, where the other
columns' CH sit. A column that has tripped opens its FBSW and keeps SADC1 closed, so its CH stays
on VREF but no longer follows the bus.

## The study bench

sweeps/load_cut.patch makes a copy of the conversion bench (never a sign-off bench, and no
switch in the product) in which the 5 pF is split in two halves of 2.5 pF. One half stays on the
bus. The other half reaches the bus through a transmission gate of hv devices (10u/0.45u nmos,
20u/0.4u pmos, gates driven through 500 ohm), which opens 0.5 ns after edge 40 and closes again
0.5 ns after the falling edge of cycle 0 of the next conversion, with the column's own FBSW. At
edge 40 the bus is about to step to coarse level 16, which the mid-scale conversion holds when it
trips at edge 41, so the cut falls on the level that conversion holds; the three top conversions
(D1 = 30 and 31) then follow the lighter bus for 15 more levels. The copy stops with an error if
the cut half follows the bus by more than a tenth of its movement after the cut (the switch did not
open) or sits more than 1 mV off the bus at edge 24 of the next conversion (it was not put back).
Both checks passed.

## Results

`make load-cut`, tt, extracted slice, no mismatch (runs of the working tree on top of commit
bdf0f15, whose circuit is that of commit a5f247c):

| Run | Codes for x = 527.46, 980.45, 992.45, 1004.45 | Resolved x (LSB) | boundary_error (LSB) |
|---|---|---|---|
| conversion bench unchanged | 532, 986, 998, 1010 | 532.297, 986.702, 998.519, 1010.597 | 1.414 |
| half the load cut at edge 40 | 532, 986, 998, 1010 | 532.296, 986.702, 998.533, 1010.635 | 1.415 |

The cut moves the mid-scale conversion, whose held level settles while the load changes, by
0.001 LSB, and the top conversions by at most 0.038 LSB. Both buffers are stiff enough that the
bus and VREF do not depend on how many columns still follow the bus. The power is the same,
4.36 mW. The boundary error itself is the open row of the design note on the open rows, and the
cut leaves it where it was.

This was run at tt alone. The corners, where the ramp buffer is slower (ss_hot) and its phase
margin smallest (ff_hot), were not run with the cut.
