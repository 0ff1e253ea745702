trim dac of each stage into its own mirror at codes 0, 3 and 7

* stage mirrors as at idle, collectors on vcc
* keep these in step with the xdac, xqr, xrr, xcf and xrb lines of circuits/dunkar_core.sp
.subckt stage1_bias nbias b0 b1 b2 vcc gnd
xdac nbias b0 b1 b2 out vcc gnd trim_dac wout=460u
vdac out ref 0
xqr ref bref gnd gnd npn13G2 Nx=1
xrr ref bref gnd rppd w=0.5u l=58.78u b=0
xcf ref gnd cap_cmim w=36.46u l=36.46u
xrb ref base gnd rppd w=0.5u l=5.63u b=0
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=10
.ends

.subckt stage2_bias nbias b0 b1 b2 vcc gnd
xdac nbias b0 b1 b2 out vcc gnd trim_dac wout=700u
vdac out ref 0
xqr ref bref gnd gnd npn13G2 Nx=1
xrr ref bref gnd rppd w=0.5u l=13.5u b=0
xcf ref gnd cap_cmim w=36.46u l=36.46u
xrb ref base gnd rppd w=0.5u l=1.69u b=0
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=7
.ends

.subckt stage3_bias nbias b0 b1 b2 vcc gnd
xdac nbias b0 b1 b2 out vcc gnd trim_dac wout=980u
vdac out ref 0
xqr ref bref gnd gnd npn13G2 Nx=1
xrr ref bref gnd rppd w=0.5u l=9.19u b=0
xcf ref gnd cap_cmim w=36.46u l=36.46u
xrb ref base gnd rppd w=0.5u l=1.3u b=0
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=6
.ends

* code 0
vsupply0 supply0 0 {vdd}
rfeed0 supply0 feed0 0.5
lfeed0 feed0 vcc0 0.5n
iref0 0 iref0 10u
rirefpar0 iref0 0 1meg
xbias0 iref0 nbias0 vcc0 0 bias_ref
vbit00 bit00 0 0
vbit01 bit01 0 0
vbit02 bit02 0 0
rbit00 bit00 b00 1k
rbit01 bit01 b01 1k
rbit02 bit02 b02 1k
xs10 nbias0 b00 b01 b02 vcc0 0 stage1_bias
xs20 nbias0 b00 b01 b02 vcc0 0 stage2_bias
xs30 nbias0 b00 b01 b02 vcc0 0 stage3_bias

* code 3
vsupply3 supply3 0 {vdd}
rfeed3 supply3 feed3 0.5
lfeed3 feed3 vcc3 0.5n
iref3 0 iref3 10u
rirefpar3 iref3 0 1meg
xbias3 iref3 nbias3 vcc3 0 bias_ref
vbit30 bit30 0 {vdd}
vbit31 bit31 0 {vdd}
vbit32 bit32 0 0
rbit30 bit30 b30 1k
rbit31 bit31 b31 1k
rbit32 bit32 b32 1k
xs13 nbias3 b30 b31 b32 vcc3 0 stage1_bias
xs23 nbias3 b30 b31 b32 vcc3 0 stage2_bias
xs33 nbias3 b30 b31 b32 vcc3 0 stage3_bias

* code 7
vsupply7 supply7 0 {vdd}
rfeed7 supply7 feed7 0.5
lfeed7 feed7 vcc7 0.5n
iref7 0 iref7 10u
rirefpar7 iref7 0 1meg
xbias7 iref7 nbias7 vcc7 0 bias_ref
vbit70 bit70 0 {vdd}
vbit71 bit71 0 {vdd}
vbit72 bit72 0 {vdd}
rbit70 bit70 b70 1k
rbit71 bit71 b71 1k
rbit72 bit72 b72 1k
xs17 nbias7 b70 b71 b72 vcc7 0 stage1_bias
xs27 nbias7 b70 b71 b72 vcc7 0 stage2_bias
xs37 nbias7 b70 b71 b72 vcc7 0 stage3_bias

.control
set num_threads=1
save iref3 vcc7
save v.xs10.vdac#branch v.xs20.vdac#branch v.xs30.vdac#branch
save v.xs13.vdac#branch v.xs23.vdac#branch v.xs33.vdac#branch
save v.xs17.vdac#branch v.xs27.vdac#branch v.xs37.vdac#branch
save v.xs13.vcollector#branch v.xs23.vcollector#branch v.xs33.vcollector#branch
save xs17.ref xs27.ref xs37.ref
save @n.xs17.xdac.xpo.nsg13_lv_pmos[vdss] @n.xs27.xdac.xpo.nsg13_lv_pmos[vdss] @n.xs37.xdac.xpo.nsg13_lv_pmos[vdss]
tran 10n 2u

* a failed measure keeps the value set here, and a window past a cut-short run reads zero,
* so every input is checked before anything is printed from it
let failed = -1e30
let complete = time[length(time)-1] gt 1.99e-6

let vref = failed
meas tran vref avg v(iref3) from=1.5u to=2u
if complete * (vref gt 0)
  let vref_v = vref
  print vref_v
end

foreach stage 1 2 3
  let i0 = failed
  let i3 = failed
  let i7 = failed
  let iq3 = failed
  let vcc = failed
  let vref7 = failed
  let vdsat = failed
  meas tran i0 avg v.xs{$stage}0.vdac#branch from=1.5u to=2u
  meas tran i3 avg v.xs{$stage}3.vdac#branch from=1.5u to=2u
  meas tran i7 avg v.xs{$stage}7.vdac#branch from=1.5u to=2u
  meas tran iq3 avg v.xs{$stage}3.vcollector#branch from=1.5u to=2u
  meas tran vcc avg v(vcc7) from=1.5u to=2u
  meas tran vref7 avg v(xs{$stage}7.ref) from=1.5u to=2u
  meas tran vdsat avg @n.xs{$stage}7.xdac.xpo.nsg13_lv_pmos[vdss] from=1.5u to=2u
  let valid = complete * (i0 gt 0) * (i3 gt 0) * (i7 gt 0) * (iq3 gt 0) * (vcc gt 0) * (vref7 gt 0) * (vdsat gt 0)
  if valid
    let span_low_s{$stage}_pct = 100*i0/i3
    let span_high_s{$stage}_pct = 100*i7/i3
    let idac_s{$stage}_ma = i3*1e3
    let iq_s{$stage}_ma = iq3*1e3
    let vds_s{$stage}_v = vcc - vref7
    let vdsat_s{$stage}_v = vdsat
    let headroom_s{$stage}_v = vcc - vref7 - vdsat
    print span_low_s{$stage}_pct span_high_s{$stage}_pct idac_s{$stage}_ma iq_s{$stage}_ma vds_s{$stage}_v vdsat_s{$stage}_v headroom_s{$stage}_v
  else
    echo "stage $stage: a measure failed, no figures"
  end
end
.endc
.end
