Design notes
============

Each entry records a design failure met while building the channel, with its cause and the fix. Figures name the run that showed them.

Bias
----

Reference switch starved the reference diode
  The first bias block put the enable switch (4/0.13 um) in series with the reference diode. With its source at the diode's 0.62 V, the switch had too little overdrive to carry 100 uA, and the ibias pin rose to 3.7 V in a tt operating point. The second version closed the diode's gate loop through the switch instead. At ss_cold an NMOS switch with its gate at 1.08 V cannot pass the diode's 0.63 V, so the gate charged through subthreshold current, and every block's bias drifted by 4 mV across the chain's window (bias_settle_mv 4.08 in a signoff sim of chain at ss_cold). The diode is now connected directly, and the enable pulls its gate to vss and the PMOS mirror gate to vdd. In a transient of the bias block alone at ss_cold the mirror gate no longer moves between 100 ns and 400 ns.

PMOS mirror in strong inversion
  With 8/1 um PMOS devices, the mirror gate sat 0.88 V below vdd at tt, which left little room for the outputs at ss_cold. The devices are now 20/1 um, which brings Vsg to about 0.7 V and every output within 3% of 100 uA in operating points at the three corners.

Mixer and IF amplifier
----------------------

Switches did not commutate
  The first mixer had 18 um switches at 25 uA/um and 410 ohm loads, and its gain was 0.1 dB in a tt run of mixer_ifamp. With about 0.26 V differential at their gates the switches did not steer the current. The switches are now 48 um wide and the loads 810 ohm, and the IF amplifier was reworked so that the larger load drop still fits.

IF amplifier gain short by 4.5 dB
  An L = 0.13 um input pair sat at 0.25 V of Vds, so its output conductance took a large share of the load, and the loaded gain was 11.5 dB against 16 dB expected. The pair now has L = 0.25 um and is sized from the mixer's load drop, which puts the IF output common mode near 0.8 V rather than the planned 0.6 V.

Mirror currents spread with Vds
  Short mirrors gave a transconductor current of 0.74 to 0.96 mA and an IF tail of 1.23 mA at ff_hot, which pushed the IF input pair toward triode. The IF tail mirror now uses L = 1 um. The mixer mirror at L = 0.13 um still spreads by about -12 % and +7 % over the corners.

Wider switches gave little
  72 um switches gained only 0.4 to 0.7 dB over 48 um for 50 % more LO load, because the RF current lost to the common node's capacitance grows with them. The switches stay at 48 um.

Top level
---------

Image on the wrong side
  The first tt chain run put the 5.21 GHz tone at -20 MHz in I+jQ (sideband_db -90.9 dB), because the divider's Q output leads its I output. The Q mixer now takes the inverted divider output, so Q lags I and an RF above the LO lands at +20 MHz.
