matched 3 dB resistive pad at 85 C
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 8.57864
r2 mid out 8.57864
r3 mid 0 141.421
rl out 0 50 noisy=0
.temp 85
.control
noise v(out) vs lin 1 1e6 1e6
setplot noise1
print inoise_spectrum onoise_spectrum
.endc
.end
