unilateral transconductance stage between 50 ohm ports
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 50
gm out 0 in 0 60m
rout out 0 100
.control
set num_threads=1
sp lin 199 1g 100g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
