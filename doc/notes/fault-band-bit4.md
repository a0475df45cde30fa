# fault: band bank bit 4 at the wrong weight

The planted fault for the vco bench first drew bit 4 of the band bank at twice its binary weight. At tt it opened a gap of -20.7 % between bands 15 and 16, so osc_overlap failed there. At the slow corner, though, the extra capacitance slowed the lowest band until the bench's 12 ns transient held only three periods after start-up. The bench then stopped with an error, and the sign-off tool counts a crash as no catch.

The fault now draws bit 4 with the bit 3 capacitor, at half its weight. Band 16 then falls below band 15, and the gap is wider than the tuning range. The lowest band gets faster, not slower, so every corner stays measurable. Run directly on a patched copy (vco bench, schematic), the worst overlap is -7.3 % at tt, -8.9 % at slow and -4.7 % at fast, against 10.4 %, 7.6 % and 13.9 % for the clean design.
