dunkar dc power at code 777

.param code1=7 code2=7 code3=7

* supply, reference and trim pins
.include benches/harness.sp
xharness vcc iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 harness code1={code1} code2={code2} code3={code3}

* ports, and a test current into the supply for its impedance
rin rfin 0 50
rout rfout 0 50
isupplytest 0 vcc dc 0 ac 1

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.control
set num_threads=1
save i(v.xharness.vsupply) xharness.supply vcc
tran 0.2n 200n
let psupply = -v(xharness.supply)*i(v.xharness.vsupply)*1e3
meas tran pdc_mw avg psupply from=150n to=200n

* supply resonance against the feed; reset first, since ngspice 45 writes freed memory in an ac
* that follows a tran of the same circuit (valgrind), which crashed one run
reset
ac dec 200 100meg 10g
let zsupply = mag(v(vcc))
meas ac zsupply_peak_ohm max zsupply
* the peak read where the impedance first rises through 99.9 % of it
meas ac fsupply_hz when zsupply=zsupply_peak_ohm*0.999 rise=1
let fsupply_ghz = fsupply_hz/1e9
print fsupply_ghz
.endc
.end
