6.02 dB resistive pi pad noise with a separate source resistor
.temp 85
vin src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in 0 150
r2 in out 37.5
r3 out 0 150
rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vin lin 1 34g 34g
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
