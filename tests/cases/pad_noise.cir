* matched 6 dB pad at 85 C, noise figure 10 log10(1 + 3 x 358.15 / 290)
.temp 85
.options sparse

* source and load resistors are noiseless, so inoise holds the pad's own noise
vs in 0 dc 0 ac 1
rs in a 50 noisy=0
r1 a m 16.6667
r2 m 0 66.6667
r3 m out 16.6667
rl out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vs lin 1 1e9 1e9
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata pad_noise.txt inoise_spectrum
.endc
.end
