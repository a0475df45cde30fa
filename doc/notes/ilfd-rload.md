# ilfd: third-stage load resistor

The rppd load of stage 3 sets the trade between the two limits of the upper locking edge (Frequency Division, section 7.7). A larger resistor raises the loop gain, so the divided component survives to a higher injected rate, but it also raises the output resistance of stage 3, so the phase condition fails earlier and the ring is pulled into a beat. The resistor is sized where the two limits meet, which is where the upper edge is highest.

The sweep `benches/ilfd_rload_sweep.sp` runs the ring core of the block at the capacitance of trim code 8 (the 600 MHz code), typical corner, vddr 1.1 V, with a 0.4 V single-ended injection through 300 Ohm. Each load length (rppd w = 0.75 um) gets a free-running run and eleven injected rates from 0.7 to 1.7 GHz. A rate counts as locked when two windows of 30 output cycles after 100 ns both run at exactly half the injected rate (within 2e-5). The figures come from the schematic.

| rppd length | load | free running | locked injection | upper edge over 2 f0 |
|---|---|---|---|---|
| 3 um | 1.1 kOhm | 656 MHz | 0.9 to 1.4 GHz | +7 % |
| 4.5 um | 1.6 kOhm | 600 MHz | 1.0 to 1.5 GHz | +25 % |
| 6 um | 2.1 kOhm | 583 MHz | 1.0 to 1.5 GHz | +29 % |
| 9 um | 3.1 kOhm | 552 MHz | 1.0 to 1.3 GHz | +18 % |
| 13 um | 4.5 kOhm | 514 MHz | 1.0 to 1.2 GHz | +17 % |

Below 4.5 um the upper edge is gain limited and the output at 1.5 GHz carries no steady half-rate component. Above 6 um it is phase limited and the output beats at a steady fraction of the half rate (0.91 at 1.4 GHz for 9 um). The edges meet between 4.5 and 6 um, and 6 um (about 2.1 kOhm) is used because the sizing grid gave it a lower temperature drift than the longer loads. The lower edge, near 1.0 GHz, hardly moves with the load. Below it the ring follows the injection at the full rate. The 0.1 GHz grid resolves the edges to about 8 %.
