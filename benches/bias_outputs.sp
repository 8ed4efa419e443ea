* bias outputs into their block diodes

* supply, reference current and enable
vdd vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}

xdut ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd 0 bias

* each output into a copy of its block's reference diode, through a 0 V source
vlna ib_lna lna_d 0
xdlna lna_d lna_d 0 0 sg13_lv_nmos w=32u l=0.13u ng=8
vsink ib_sink sink_d 0
xdsink sink_d sink_d 0 0 sg13_lv_nmos w=80u l=1u ng=16
vmixi ib_mix_i mix_i_d 0
xdmixi mix_i_d mix_i_d 0 0 sg13_lv_nmos w=3.4u l=0.13u ng=2
vmixq ib_mix_q mix_q_d 0
xdmixq mix_q_d mix_q_d 0 0 sg13_lv_nmos w=3.4u l=0.13u ng=2
vifi ib_if_i if_i_d 0
xdifi if_i_d if_i_d 0 0 sg13_lv_nmos w=20u l=1u ng=2
vifq ib_if_q if_q_d 0
xdifq if_q_d if_q_d 0 0 sg13_lv_nmos w=20u l=1u ng=2
vdiv ib_div div_d 0
xddiv div_d div_d 0 0 sg13_lv_nmos w=8u l=0.26u ng=4
vvco ib_vco vco_d 0
xdvco vco_d vco_d 0 0 sg13_lv_nmos w=40u l=1u ng=8

.control
set num_threads=1

* enabled: every output current in uA
op
let lna_ua = 1e6*i(vlna)
let sink_ua = 1e6*i(vsink)
let mix_i_ua = 1e6*i(vmixi)
let mix_q_ua = 1e6*i(vmixq)
let if_i_ua = 1e6*i(vifi)
let if_q_ua = 1e6*i(vifq)
let div_ua = 1e6*i(vdiv)
let vco_ua = 1e6*i(vvco)
echo "lna_ua = $&lna_ua"
echo "sink_ua = $&sink_ua"
echo "mix_i_ua = $&mix_i_ua"
echo "mix_q_ua = $&mix_q_ua"
echo "if_i_ua = $&if_i_ua"
echo "if_q_ua = $&if_q_ua"
echo "div_ua = $&div_ua"
echo "vco_ua = $&vco_ua"

* disabled: every output current together in nA
alter ven dc=0
op
let off_na = 1e9*(abs(i(vlna)) + abs(i(vsink)) + abs(i(vmixi)) + abs(i(vmixq)) + abs(i(vifi)) + abs(i(vifq)) + abs(i(vdiv)) + abs(i(vvco)))
echo "off_na = $&off_na"
.endc
.end
