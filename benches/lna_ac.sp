* lna s-parameters, stability and gain
.include ../circuits/inductor.sp
.include ../circuits/lna.sp
.include ../circuits/mixer.sp
.include ../circuits/bias.sp

* supply, sinker code 111, and a separate supply for the bias blocks
vdd vdd 0 {vdd}
vss vss 0 0
vsink sink vss {vdd}
vbias biasvdd 0 {vdd}
ven en vss {vdd}

* bias block from the bench reference, as in the channel
iref biasvdd ibias 100u
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco biasvdd vss bias
rifi ib_if_i vss 4k
rifq ib_if_q vss 4k
rdiv ib_div vss 4k
rvco ib_vco vss 1k

* lna on its 50 ohm port, loaded as in the channel
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50
xdut rf_in lna_out ib_lna ib_sink sink sink sink vdd vss lna

* load: both mixers at transistor level, LO held at the divider's balanced output level
vlo lo_level 0 {vdd-0.41}
vmix vdd_mix 0 {vdd}
xmixi lna_out lo lo if_i_p if_i_n ib_mix_i vdd_mix vss mixer
xmixq lna_out lo lo if_q_p if_q_n ib_mix_q vdd_mix vss mixer
rlo lo_level lo 205
xcpout lna_out vss cparasitic c=20f

* second copy between two 50 ohm ports for the s-parameters, output port dc-blocked
iref2 biasvdd ibias2 100u
xbias2 ibias2 en ib_lna2 ib_sink2 ib_mix_i2 ib_mix_q2 ib_if_i2 ib_if_q2 ib_div2 ib_vco2 biasvdd vss bias
rifi2 ib_if_i2 vss 4k
rifq2 ib_if_q2 vss 4k
rdiv2 ib_div2 vss 4k
rvco2 ib_vco2 vss 1k
vport1 emf1 0 dc 0 ac 1
rport1 emf1 port1 50
xtwoport port1 port2 ib_lna2 ib_sink2 sink sink sink vdd vss lna
xmixi2 port2 lo2 lo2 if_i_p2 if_i_n2 ib_mix_i2 vdd_mix vss mixer
xmixq2 port2 lo2 lo2 if_q_p2 if_q_n2 ib_mix_q2 vdd_mix vss mixer
rlo2 lo_level lo2 205
xcpout2 port2 vss cparasitic c=20f
cblock2 port2 port2b 10n
rport2 port2b emf2 50
vport2 emf2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* supply current of one lna, without its two bias inputs
let supply_ma = -1e3*i(vdd)/2
echo "supply_ma = $&supply_ma"

* input match and gain at 5.2 GHz, lna_out over the incident voltage
ac lin 1 5.2g 5.2g
let s11_db = db(2*v(rf_in) - 1)
let gain_db = db(v(lna_out)/0.5)
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db"

* s11 curve for the plot
ac lin 121 2g 8g
let s11_db = db(2*v(rf_in) - 1)
wrdata s11.txt s11_db

* forward drive, then reverse drive
ac dec 50 0.1g 20g
let s11 = 2*v(port1) - 1
let s21 = 2*v(port2)
alter vport1 acmag=0
alter vport2 acmag=1
ac dec 50 0.1g 20g
let s12 = 2*v(port1)
let s22 = 2*v(port2) - 1

* Edwards-Sinsky mu from the two sweeps
let s11 = ac3.s11
let s21 = ac3.s21
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*s21))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
wrdata mu.txt mu
.endc
.end
