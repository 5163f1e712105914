# Common-mode loop gain read at the wrong node

## What failed

The first CMFB loop gain was taken from the impedance of the CMFB node, with the amplifier outputs held as the dead reference. It read a flat -3.2 from 1 kHz to 1 MHz, which looks like positive feedback, while the transient settled cleanly.

## Cause

The steering device and the input pair share the tail, so the amplifier compares the CMFB node with the input common mode. The input common mode follows the output through Cf (beta about 0.23) while the CMFB node follows it through the sense capacitors (about 0.63). Breaking only the sense path leaves the input path closed, and the reading is the ratio of the two paths, not a loop gain. The full loop is the difference of the two paths and is negative.

## Fix

The bench now takes the common-mode loop gain from the common-mode output impedance, once as it is and once with the CMFB node and both amplifier inputs held by large capacitors. This breaks both paths at once. We estimate that holding the nodes changes the output load by about 7 % against a truly dead loop, which we accept for the margin figure.

A related trap sits in the DC closure of the bench. When each input took half of the opposite output, a state with both outputs at the supply and the inputs at 0.6 V starved the tail and also solved the operating point. Each input now takes a tenth of the opposite output, and the operating point lands on the working state at every corner we ran.
