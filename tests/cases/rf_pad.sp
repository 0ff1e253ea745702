6.02 dB resistive pi pad between 50 ohm ports
.temp 85
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
.control
set num_threads=1
sp lin 199 1g 100g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
noise v(out) vin lin 1 34g 34g
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
