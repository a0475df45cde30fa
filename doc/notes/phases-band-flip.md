# phases: band choice flipping between two bands

In the whole CI run of commit c540cf8, mismatch sample 7 of the phases bench gave no value. Its plan picked band 24 on the oscillator deck, the ring deck's run at 1.0404 V gave 1.2025 GHz, and the scale from that run moved the plan to band 23. Band 23's ring-deck run at 1.2709 V gave 1.1958 GHz, and its scale moved the plan back to band 24. After three ring-deck runs the bench stopped with "the band still moves".

The cause is that the scale between the two decks differs a little from band to band (1.00207 after band 24's run against 0.99855 after band 23's), while the rate lay close to the middle between the two bands at the middle level. Each band then pointed to the other.

The fix keeps the vctrl that each band's own ring-deck run gives for the rate. When a plan moves back to a band already run, the bench takes the run band whose vctrl lies nearest the middle level (1.2 V), so it needs no third run. A unit test plants two bands whose scales send the plan from one to the other.

| sample 7 at tt, extracted ring | band | vctrl | injection_ghz | spacing_error_deg |
|---|---|---|---|---|
| CI run of commit ae3fae0 (four ring-deck oscillator runs) | 24 | 1.0518 V | 1.2006 | 7.45 |
| CI run of commit c540cf8 | no value | | | |
| fixed bench, sample 7's header and netlist of that run | 23 | 1.2994 V | 1.1998 | 7.53 |

The last row is the bench run outside the sign-off tool on the sample's own header and netlist from the CI run of commit c540cf8 (151 s of processor time). The other nine samples and both corners of that CI run gave their earlier spacing figures within 0.05 degrees.
