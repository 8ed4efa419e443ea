* lc vco, 10.38 GHz
.subckt vco out_p out_n vtune band1 band0 lo_sel en ib vdd vss

* select gate
* en takes part, so that en low stops the VCO and empties its tail filter whatever lo_sel is.
xmpsen sel_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpslo sel_b lo_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnsen sel_b en sel_mid vss sg13_lv_nmos w=1u l=0.13u ng=1        ; stacked pair, twice the inverter's width
xmnslo sel_mid lo_sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpsel sel sel_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnsel sel sel_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tank inductors, off the core
xlp vdd tank_p inductor l=0.6n q=10 f0=10.38g                  ; 391 ohm per side at Q 10, 1 V differential from 2 mA
xln vdd tank_n inductor l=0.6n q=10 f0=10.38g

* cross-coupled pair
xm1 tank_p tank_n cs vss sg13_lv_nmos w=16u l=0.13u ng=8        ; gm/2 about four times the tank loss at ss_cold, for start-up
xm2 tank_n tank_p cs vss sg13_lv_nmos w=16u l=0.13u ng=8

* tail and its shaping capacitor
* The capacitor carries the pair's current pulses and shunts the tail's noise at 2 f0.
xmt cs tgate vss vss sg13_lv_nmos w=200u l=1u ng=40          ; 5 times the diode, 2 mA, Vdsat about 0.15 V, long for low flicker
xct cs vss cap_cmim w=40u l=40u                               ; 2.4 pF, 3 ohm at 2 f0

* tail bias from the bias block
* Low-frequency noise of the reference chain moves the frequency through the tail current, and unfiltered
* it set 80 to 90 % of the phase noise at 1 MHz, so the tail gates sit behind a filter near 17 kHz.
xmdiode tbias tbias vss vss sg13_lv_nmos w=40u l=1u ng=8     ; takes the 400 uA reference, mirror ratio 5
xmson tbias sel_b ib vdd sg13_lv_pmos w=16u l=0.13u ng=8      ; passes the reference in VCO mode, lets ib rise to vdd when off
xmsoff tbias sel_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; holds the diode off
* The tail gates are the filter's capacitor (about 4 pF), emptied through the closed bypass and xmsoff.
* A 3.8 pF capacitor added to them charged too slowly at start-up, and one tied to vdd would couple the
* supply into the tail.
xrfilt tbias tgate vss rhigh w=0.5u l=40u b=19                 ; about 2.4 Mohm, its own noise 3.4 nV/rtHz at the gates at 1 MHz

* settle detector
* The bypass closes while the tail gates sit more than about 15 mV under the bias diode, whatever the
* speed of the supply or of en and lo_sel, so the tail follows the bias block at start-up and the filter
* only has the last few millivolts to settle. The tail devices' gate leakage through the filter resistor
* leaves the gates 3.5 mV low when settled at ff_hot, inside that threshold by ten times its spread.
xmdref dref tbias vss vss sg13_lv_nmos w=4u l=4u ng=1           ; large, so that the threshold spread stays near 2 mV
xmdpd dref dref vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmdpm far dref vdd vdd sg13_lv_pmos w=4u l=2u ng=1              ; the reference current into the detector node
xmdet far tgate vss vss sg13_lv_nmos w=4.3u l=4u ng=1           ; 7.5 % wider than the reference, so it wins when settled and far falls
xmdon far sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; holds far high with the VCO off, so the bypass is closed when it starts
* Weak drivers turn the bypass off over tens of nanoseconds, so its channel charge drains into the
* diode rather than onto the tail gates, where a fast edge left them 30 mV low.
xmfip far_b far vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmfin far_b far vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xmf2p close far_b vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmf2n close far_b vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* filter bypass
* At ss_cold the diode sits near 0.5 V, where an NMOS switch with its gate at vdd and a PMOS with its
* gate at vss are both near threshold, so both are wide and the PMOS well sits on the diode.
xmbyn tbias close tgate vss sg13_lv_nmos w=40u l=0.13u ng=20
xmbyp tbias far_b tgate tbias sg13_lv_pmos w=80u l=0.13u ng=40

* varactors, gate on the tank, well on vtune
* The kit's quasi-static model gives them a Q over 1000 at 10.38 GHz, so the inductors set the tank loss.
xvarp vtune tank_p vtune vtune sg13_lv_pmos w=21u l=0.5u ng=21 ; a band spans 4.4 % or more, wider than the band step
xvarn vtune tank_n vtune vtune sg13_lv_pmos w=21u l=0.5u ng=21

* fixed tank capacitance
xcfp tank_p vss cap_cmim w=10.84u l=10.84u                     ; 178 fF, band 00 reaches 10.80 GHz at ff with wcs passives
xcfn tank_n vss cap_cmim w=10.84u l=10.84u

* band bit 0
xc0p tank_p b0p cap_cmim w=5.36u l=5.36u                       ; 44 fF, a band step of 3.5 to 4 %
xc0n tank_n b0n cap_cmim w=5.36u l=5.36u
xms0 b0p band0 b0n vss sg13_lv_nmos w=34u l=0.13u ng=17      ; Q near 30 in series with the unit
xrb0p b0p vss vss rppd w=0.5u l=20u b=0                       ; dc for the switch, about 11 kohm
xrb0n b0n vss vss rppd w=0.5u l=20u b=0

* band bit 1
xc1p tank_p b1p cap_cmim w=7.58u l=7.58u                       ; two units
xc1n tank_n b1n cap_cmim w=7.58u l=7.58u
xms1 b1p band1 b1n vss sg13_lv_nmos w=68u l=0.13u ng=34      ; twice bit 0, same Q
xrb1p b1p vss vss rppd w=0.5u l=20u b=0
xrb1n b1n vss vss rppd w=0.5u l=20u b=0

* start-up offset
* Without it the balanced tank holds still until rounding error grows, so a supply ramp alone starts it late.
xmstart tank_p tbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1    ; about 0.3 uA, a 1 uV kick on the inductor's resistance

* output buffer
* It keeps the divider's clock bias and input network off the tank, which halved the swing when tied there directly.
* A resistive load gave 0.16 V per side at the clock gates from 3 mA, because the clock input's capacitance
* sets a pole under 10 GHz, so the load is tuned.
xmbp out_n tank_p btail vss sg13_lv_nmos w=8u l=0.13u ng=4     ; small, so its gate-drain capacitance pulls the tank little
xmbn out_p tank_n btail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmbt btail tgate vss vss sg13_lv_nmos w=130u l=1u ng=26         ; 1.3 mA, 6.4 dB over the divider's need at ss, 85 C, 1.08 V
xlbp vdd out_p inductor l=2.2n q=10 f0=10.38g                    ; resonates with the clock input near 10.4 GHz
xlbn vdd out_n inductor l=2.2n q=10 f0=10.38g
xrqp vdd out_p vss rppd w=2u l=15u b=0                           ; 2 kohm de-Q, the inductor's own loss then sets most of it
xrqn vdd out_n vss rppd w=2u l=15u b=0
xwop out_p vss cparasitic c=10f
xwon out_n vss cparasitic c=10f

* wiring
xwp tank_p vss cparasitic c=10f
xwn tank_n vss cparasitic c=10f
xwcs cs vss cparasitic c=10f
xwfar far vss cparasitic c=2f
.ends vco
