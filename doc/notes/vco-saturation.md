# Oscillator: forward base-collector voltage of the ring HBTs

Every stage of the ring is an input pair and a cross-coupled latch pair with 1.55 kohm loads, which swing about 0.45 V differentially. In the latch pair the base of each device is the other side's collector, so at the peak of the swing the conducting device has its base one full swing above its own collector. The input pairs see the swing of the previous stage less the phase difference between stages, and the output buffer pair sees the last stage against its own load. The HBTs therefore run with a forward base-collector voltage for part of each cycle, in soft saturation.

The vco bench prints the worst forward base-collector voltage over every npn13G2 in the oscillator (vbc_forward_v). It is measured at vctrl = 1.2 V in the band with the lowest and the band with the highest frequency, over the same measurement window as the frequencies, with every device found in the oscillator's netlist. The figure is printed only and gates nothing.

| corner | run | vbc_forward_v |
|---|---|---|
| tt | signoff sim | 0.426 V |
| slow | signoff sim | 0.467 V |
| fast | signoff sim | 0.383 V |

At tt the worst devices are the latch pairs of stages 1 and 2 (xq1c, xq1d, xq2c, xq2d), at 0.426 V in band 0 and 0.419 V in band 31. The input pairs reach 0.36 to 0.38 V and the output buffer pair 0.36 V, and every tail device stays reverse biased (the same run's waveforms). All figures are from the schematic.

## Reasoning

The stage is not redesigned. The forward voltage is set by the swing, which also sets the band table, the gain and the drive of cml_div2. It stays about 0.4 V below the base-emitter voltage of the same devices, so the base-collector junction injects far less charge than the emitter does. Its effect, a larger base charge and a slightly longer stage delay, is part of the model that the band and gain figures are measured with. The model card's limits are vbe_max = 1.6 V and vbc_max = 5.1 V, and neither is approached. Lowering the swing would lower the forward voltage by the same amount, but it would also cut the margin at cml_div2's input and move every band. Emitter followers ahead of the pairs would remove it, at the cost of a follower current in each of six places and a new band plan.

Should a later change raise the swing or the temperature range, this figure shows the effect at every corner.
