trim dac of each stage into its own mirror at codes 0, 3 and 7

* each stage's bias into its rf device, collector on vcc
.subckt stage1 nbias b0 b1 b2 vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage1_bias
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=10
.ends

.subckt stage2 nbias b0 b1 b2 vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage2_bias
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=7
.ends

.subckt stage3 nbias b0 b1 b2 vcc gnd
xbias nbias b0 b1 b2 base vcc gnd stage3_bias
vcollector vcc collector 0
xq collector base gnd gnd npn13G2 Nx=6
.ends

.include benches/harness.sp

* code 0
xharness0 vcc0 iref0 t1b0_0 t1b1_0 t1b2_0 t2b0_0 t2b1_0 t2b2_0 t3b0_0 t3b1_0 t3b2_0 harness code1=0 code2=0 code3=0
xbias0 iref0 nbias0 vcc0 0 bias_ref
xs10 nbias0 t1b0_0 t1b1_0 t1b2_0 vcc0 0 stage1
xs20 nbias0 t2b0_0 t2b1_0 t2b2_0 vcc0 0 stage2
xs30 nbias0 t3b0_0 t3b1_0 t3b2_0 vcc0 0 stage3

* code 3
xharness3 vcc3 iref3 t1b0_3 t1b1_3 t1b2_3 t2b0_3 t2b1_3 t2b2_3 t3b0_3 t3b1_3 t3b2_3 harness code1=3 code2=3 code3=3
xbias3 iref3 nbias3 vcc3 0 bias_ref
xs13 nbias3 t1b0_3 t1b1_3 t1b2_3 vcc3 0 stage1
xs23 nbias3 t2b0_3 t2b1_3 t2b2_3 vcc3 0 stage2
xs33 nbias3 t3b0_3 t3b1_3 t3b2_3 vcc3 0 stage3

* code 7
xharness7 vcc7 iref7 t1b0_7 t1b1_7 t1b2_7 t2b0_7 t2b1_7 t2b2_7 t3b0_7 t3b1_7 t3b2_7 harness code1=7 code2=7 code3=7
xbias7 iref7 nbias7 vcc7 0 bias_ref
xs17 nbias7 t1b0_7 t1b1_7 t1b2_7 vcc7 0 stage1
xs27 nbias7 t2b0_7 t2b1_7 t2b2_7 vcc7 0 stage2
xs37 nbias7 t3b0_7 t3b1_7 t3b2_7 vcc7 0 stage3

.control
set num_threads=1
save iref3 vcc7
save @n.xs10.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs20.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs30.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids]
save @n.xs13.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs23.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs33.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids]
save @n.xs17.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs27.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] @n.xs37.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids]
save v.xs13.vcollector#branch v.xs23.vcollector#branch v.xs33.vcollector#branch
save xs17.xbias.xbias.ref xs27.xbias.xbias.ref xs37.xbias.xbias.ref
save @n.xs17.xbias.xbias.xdac.xpo.nsg13_lv_pmos[vdss] @n.xs27.xbias.xbias.xdac.xpo.nsg13_lv_pmos[vdss] @n.xs37.xbias.xbias.xdac.xpo.nsg13_lv_pmos[vdss]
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
  meas tran i0 avg @n.xs{$stage}0.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] from=1.5u to=2u
  meas tran i3 avg @n.xs{$stage}3.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] from=1.5u to=2u
  meas tran i7 avg @n.xs{$stage}7.xbias.xbias.xdac.xpo.nsg13_lv_pmos[ids] from=1.5u to=2u
  meas tran iq3 avg v.xs{$stage}3.vcollector#branch from=1.5u to=2u
  meas tran vcc avg v(vcc7) from=1.5u to=2u
  meas tran vref7 avg v(xs{$stage}7.xbias.xbias.ref) from=1.5u to=2u
  meas tran vdsat avg @n.xs{$stage}7.xbias.xbias.xdac.xpo.nsg13_lv_pmos[vdss] from=1.5u to=2u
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
