# pll_ctrl: nearer-code compare

Both searches end with a window on the neighbour of the SAR result, so that the nearer of codes k and k + 1 is kept (the architecture, Calibration and control). The last SAR window has already counted one of the two. Which one depends on whether its trial bit was kept.

## Cause

The first version of the compare took the count held from the last SAR window as that of code k when the bit had been dropped, and as that of k + 1 when it had been kept. It is the other way round. A dropped bit leaves k as the result and the count belongs to the trial k + 1, and a kept bit makes the trial itself k. With the two counts exchanged, the compare kept the farther code whenever the two differed by more than a count.

## Fix

The count of the last SAR window is taken as that of k + 1 when its bit was dropped and as that of k when it was kept. The slip is kept as the logic fault of the sign-off configuration.

## Results

Logic bench on the model with the typical corner's oscillator figures (vco bench, schematic). The residual is the oscillator's frequency at vpre, or the ring's free-running frequency, against its target. At ratio 2 trim codes 7 and 8 lie within a count of each other (+1.6 % and -1.7 %), so both versions keep 7.

| ratio | band before | residual | band after | residual | trim before | residual | trim after | residual |
|---|---|---|---|---|---|---|---|---|
| 0 | 13 | +3.3 % | 12 | +0.9 % | 17 | +1.6 % | 18 | -0.8 % |
| 1 | 19 | +2.7 % | 18 | +0.1 % | 11 | +2.5 % | 12 | -0.5 % |
| 2 | 24 | +3.8 % | 23 | +0.6 % | 7 | +1.6 % | 7 | +1.6 % |
