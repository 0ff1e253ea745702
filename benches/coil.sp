coil quality factor at 35 ghz from y11

* port b grounded, so y11 is the drive current over the drive voltage
vsmall small 0 dc 0 ac 1
xsmall small 0 0 coil l=0.1n
vlarge large 0 dc 0 ac 1
xlarge large 0 0 coil l=2.5n

.control
set num_threads=1
ac lin 1 35g 35g
let ysmall = -i(vsmall)
let ylarge = -i(vlarge)
let q35_small = -imag(ysmall)/real(ysmall)
let q35_large = -imag(ylarge)/real(ylarge)
print q35_small q35_large
.endc
.end
