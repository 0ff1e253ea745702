asymmetric resistive l pad between 50 ohm ports, analyses from the sparam bench
.temp 27
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50
rseries rfin rfout 25
rshunt rfout 0 75
