* lna with off-core inductors
.subckt lna rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss

xcore gate source lna_out sink tap ib_lna ib_sink sink2 sink1 sink0 vdd vss lna_core

* input match
xlg rf_in gate inductor l=8.95n q=30                    ; centres the extracted gate loop between the cap corners
xls source vss inductor l=0.7n q=15                     ; real part of the input near 50 ohm with Lg's loss
xcprf rf_in vss cparasitic c=20f
xcpgate gate vss cparasitic c=10f
xcpsource source vss cparasitic c=10f

* load tank, de-Q'd for gain
xld vdd lna_out inductor l=5.2n q=8
xctune lna_out vdd cap_cmim w=7u l=7u                   ; smallest cmim, Ld takes up the rest
xrdq vdd lna_out vss rppd w=2u l=1.3u b=0               ; 200 ohm, about 17 dB from the incident voltage
xcpout lna_out vss cparasitic c=10f

* sinker feed: resonates the cascode node through Cc, near short at 100 MHz, tapped at 0.8 for M3
xlsk1 sink tap inductor l=1.2n q=15
xlsk2 tap vdd inductor l=4.8n q=15
.ends lna
