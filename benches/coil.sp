coil quality factor at 35 ghz and self-resonance of every coil

* each coil driven at one end without its leads, every other pin of its network grounded
vpad pad 0 dc 0 ac 1
xpad pad 0 0 0 0 input_match leads=0
vin1 in1 0 dc 0 ac 1
xin1 0 in1 0 0 0 input_match leads=0
vneut neut 0 dc 0 ac 1
xneut neut 0 0 neutral_coil leads=0
vchoke1 choke1 0 dc 0 ac 1
xchoke1 choke1 0 0 0 0 0 interstage1 leads=0
vbase2 base2 0 dc 0 ac 1
xbase2 0 base2 0 0 0 0 interstage1 leads=0
vchoke2 choke2 0 dc 0 ac 1
xchoke2 choke2 0 0 0 0 0 interstage2 leads=0
vbase3 base3 0 dc 0 ac 1
xbase3 0 base3 0 0 0 0 interstage2 leads=0
vchoke3 choke3 0 dc 0 ac 1
xchoke3 choke3 0 0 0 output_match leads=0

.control
set num_threads=1
ac lin 1 35g 35g
foreach coil pad in1 neut choke1 base2 choke2 base3 choke3
  let y = -i(v$coil)
  let q35_$coil = -imag(y)/real(y)
  print q35_$coil
end

* self-resonance where the input susceptance crosses zero
ac dec 400 10g 2t
foreach coil pad in1 neut choke1 base2 choke2 base3 choke3
  let b = -imag(i(v$coil))
  let srf = -1
  meas ac srf when b=0 cross=1
  if srf > 0
    let srf_ghz_$coil = srf/1e9
    print srf_ghz_$coil
  end
end
.endc
.end
