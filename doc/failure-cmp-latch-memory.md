# Comparator latch repeated its last decision

## What failed

The first latch drove a NAND holding latch and a NAND for ready straight from the StrongARM outputs. With 1 mV across the latch inputs, held at the same sign for several strobes after a decision of the other sign, the latch kept the old decision.

## Cause

The gate load on each StrongARM output depended on the state of the holding latch, because the stack and Miller capacitance of a NAND input change with its other input. The held state therefore set an input-referred offset of more than 1 mV in favour of the previous decision. The ready NAND added a fixed imbalance as well, since one output drove the top device of its stack and the other the bottom one.

## Fix

Each StrongARM output now drives exactly one inverter of the same size. The inverters have a trip point near 0.45 V, below the common dip of both outputs early in the evaluation. The holding latch (NOR) and the ready gate are placed behind them. In a scratch run with alternating +1 mV and -1 mV inputs every decision was correct, with 0.42 to 0.47 ns from the strobe to q.
