# Hold common mode of the summing nodes fell 0.15 V below vcmi

## What failed

With the CMFB settling fast, the residue common mode settled at 0.425 V instead of 0.6 V. The summing nodes sat at 0.145 V in hold instead of vcmi = 0.3 V.

## Cause

The 300 um bottom-plate switch of each MDAC side dumps about 0.18 pC of channel and overlap charge on the summing node when phi1e falls. That is common mode, so it cancels in the residue, but it moves the amplifier's input common mode. The CMFB steers tail current between the input pair and a device whose gate is the CMFB node, so it balances when the CMFB node sits near the input common mode. The refresh capacitors hold the outputs vcm - vcmi above that node, so the output common mode followed the input down.

## Fix

A dummy switch of half the width (150 um, source and drain on the summing node) is driven by phi1e_n and takes the charge back. The hold common mode of the summing nodes is now 0.295 V and the residue common mode 0.608 V at typ. The dummy adds about 0.2 pF to each summing node while it is on, which lowers the feedback factor by about a tenth.

The comparators were left without a dummy. Their bottom plates feed the preamp gates through C_S,offset, where the common-mode step only shifts the preamp's operating point, and the extra junction and channel capacitance of a dummy and a wider switch pulled the divider k from 0.73 down to 0.53.
