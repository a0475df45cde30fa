# model: behavioural pump ran vctrl away in preset

The first behavioural charge pump drove vctrl to vpre with a current of (vctrl - vpre) / 2 kOhm into the vctrl node. A current source in ngspice pushes its value into its second node, so this was positive feedback, and vctrl ran exponentially to several hundred volts within 40 ns of a band measurement. The preset term is now (vpre - vctrl) / 2 kOhm, and the band measurement of the behavioural loop holds vctrl at 1.2 V.
