# loop: the fitted runs could not take run T's vctrl from initial conditions

The fitted runs were to start from run T's vctrl and C1 voltage at the detector's enable. Setting both as initial conditions did not hold them: with the detector off, vctrl and r1_mid settle onto C1 through R1 and C2 within about 10 ns, so by the enable, 100 ns into the fitted run, vctrl lay where the fitted deck's own currents put it, whatever its initial condition. Correcting all three filter nodes by what the slice missed converged on C1 in one step and left vctrl 1.57 mV above run T's at tt in every later slice.

## Cause

At the enable run T holds vctrl 1.91 mV below C1, and the fitted deck 0.34 mV. Over R1 the difference is about 80 nA more drawn from vctrl in the whole transistor deck than in the fitted deck, which has the same pump, filter and bias cells and the filter's 1e8 Ohm shunts. Run T's filter also loses charge faster before the enable (C1 falls by 7.7 uV/ns over run T's pre-roll against 1.5 uV/ns in the fitted slice), and with the detector held off run T's vctrl falls by 0.21 mV a reference cycle. The oscillator's vctrl input draws about 12 nA at 1.19 V on the oscillator deck, so most of it is not the oscillator's DC input current. Where it goes in the whole deck was not found.

A loop holds such a current with fb late by about the current over the pump's, times the reference period. In the single curves of the earlier agreement attempts run T ended about 30 ps later than the fitted run, and with the two signs the half-sums still ended 10.7 ps apart at tt.

## Fix

The fitted runs draw a current from vctrl (`ileak`) that the slices fit together with C1's initial condition: C1 is moved by its miss at the enable, and the current by vctrl's miss against C1's over 20 kOhm, until C1 is within 20 uV and vctrl within 50 uV of run T's. At tt this took three slices and 80.4 nA (`fitted_plus_leak_na`, 84.5 to 85.4 nA at slow and fast), and the fitted half-sum then ended at -2.66 ps against run T's -3.59 ps. The half-difference, which the agreement rows judge, moved by at most 1.2 ps.
