dunkar input 1 db compression at 34 ghz, code 333

.param code1=3 code2=3 code3=3

.param freq=34g
.csparam freq={freq}

* supply and reference
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vcc 0.5n
iref 0 iref 10u
rirefpar iref 0 1meg

* trim pins
vt1b0 s1b0 0 {vdd*(code1-2*floor(code1/2))}
vt1b1 s1b1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vt1b2 s1b2 0 {vdd*floor(code1/4)}
vt2b0 s2b0 0 {vdd*(code2-2*floor(code2/2))}
vt2b1 s2b1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vt2b2 s2b2 0 {vdd*floor(code2/4)}
vt3b0 s3b0 0 {vdd*(code3-2*floor(code3/2))}
vt3b1 s3b1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vt3b2 s3b2 0 {vdd*floor(code3/4)}
rt1b0 s1b0 t1b0 1k
rt1b1 s1b1 t1b1 1k
rt1b2 s1b2 t1b2 1k
rt2b0 s2b0 t2b0 1k
rt2b1 s2b1 t2b1 1k
rt2b2 s2b2 t2b2 1k
rt3b0 s3b0 t3b0 1k
rt3b1 s3b1 t3b1 1k
rt3b2 s3b2 t3b2 1k

* ports
* the available power in dbm is the level of vlevel, which the control section steps
vlevel level 0 dc -100
bsource drive 0 v = 20*pow(10, (v(level)-30)/20)*sin(2*3.141592653589793*freq*time)
rsource drive rfin 50
rout rfout 0 50

.include circuits/dunkar.sp
xdut rfin rfout vcc 0 iref t1b0 t1b1 t1b2 t2b0 t2b1 t2b2 t3b0 t3b1 t3b2 dunkar

.control
set num_threads=1
set output = rfout
save v(drive) v($output)

* available power in dbm, rising so each level starts from the bias of the one before
* each value is in parentheses because compose reads -55 -50 as one difference
* every corner is still below 1 db of compression at -23 dbm, and the 1 db step to -18 dbm only
* confirms a crossing at -19 dbm, which a small step does sooner than a 2 db one
compose schedule values (-48) (-44) (-23) (-21) (-19) (-18) (-16) (-14)
let levels = length(schedule)

* hold
* the bias feeds and the thermal nodes take 5 to 15 ns to follow a step in drive, so each level is held
* until the output fundamental moves by no more than tolerance (db) in each of two chunks, and the sweep
* ends at a level that does not settle within longest
* the bias drift left at a level is about tolerance times its 4.4 ns time constant over chunk, 0.026 db,
* which puts ip1db 0.1 to 0.15 db high, and a thermal tail near 60 ns that is not waited for can add
* as much again
let chunk = 0.5n
let pi = 3.141592653589793
let shortest = 1.5n
let longest = 20n
let tolerance = 0.003

* 32 steps a period, which moved ip1db by 0.05 db against 64
* the sign-off reltol of 1e-4 is kept, because 1e-3 saved only 8 % of the run and moved ip1db by 0.07 db at ff_cold
let period = 1/freq
let tstep = period/32
let tstop = levels*longest + chunk

alter vlevel dc = schedule[0]
stop when time > $&chunk
tran $&tstep $&tstop 0 $&tstep
set tranplot = $curplot

let pavs_w = vector(levels)*0
let pout_w = vector(levels)*0
let pout_early_w = vector(levels)*0
let hold_s = vector(levels)*0
let index = 0
let stopped = 0
let compressed = 0
let start = 0
let older_w = 0
let old_w = 0

* benches/section_compression.py writes this loop out as a run of passes under its condition before it
* runs the deck, because ngspice 45 garbles the stored text of a while loop that resumes a transient
while index < levels & stopped = 0 & compressed < 2

  * fundamentals over the last two periods of the chunk
  * the fundamentals come from a hann-weighted transform over the last two periods, integrated on the
  * transient's own time points; the hann window has nulls at dc and every harmonic over two whole
  * periods, and tapers to zero where the window cuts a time step
  let finish = time[length(time) - 1]
  let opening = finish - 2*period
  let weight = (time ge opening)*sin(pi*(time - opening)/(2*period))^2
  let omega_t = 2*pi*freq*time
  let norm = integ(weight)
  let drive_re = integ(v(drive)*weight*cos(omega_t))
  let drive_im = integ(v(drive)*weight*sin(omega_t))
  let out_re = integ(v($output)*weight*cos(omega_t))
  let out_im = integ(v($output)*weight*sin(omega_t))
  let last = length(time) - 1
  let source_v = 2*sqrt(drive_re[last]^2 + drive_im[last]^2)/norm[last]
  let out_v = 2*sqrt(out_re[last]^2 + out_im[last]^2)/norm[last]
  let now_in_w = source_v^2/400
  let now_w = out_v^2/100

  * settling
  let held = finish - start
  let settled = 0
  if held >= shortest
    if abs(10*log10(now_w/old_w)) <= tolerance & abs(10*log10(old_w/older_w)) <= tolerance
      let settled = 1
    end
  end
  if held >= longest
    let stopped = 1
  end

  * record the level and step to the next
  if settled = 1 | stopped = 1
    let pavs_w[index] = now_in_w
    let pout_w[index] = now_w
    let pout_early_w[index] = older_w
    let hold_s[index] = held
    let index = index + 1
    let start = finish

    * the second level compressed by 1 db or more confirms the first and ends the sweep
    if index > 2
      let gain = 10*log10(now_w/now_in_w)
      let small = (10*log10(pout_w[0]/pavs_w[0]) + 10*log10(pout_w[1]/pavs_w[1]))/2
      if small - gain >= 1
        let compressed = compressed + 1
      end
    end
    if index < levels
      alter vlevel dc = schedule[index]
    end
  end
  let older_w = old_w
  let old_w = now_w

  if index < levels & stopped = 0 & compressed < 2
    let next = finish + chunk
    delete all
    stop when time > $&next
    resume
  end
end

* one row per level held, read by benches/compression.py
let recorded = index
setplot new
let level = vector({$tranplot}.recorded) + 1
setscale level
let pavs_w = {$tranplot}.pavs_w[0, {$tranplot}.recorded - 1]
let pout_w = {$tranplot}.pout_w[0, {$tranplot}.recorded - 1]
let pout_early_w = {$tranplot}.pout_early_w[0, {$tranplot}.recorded - 1]
let hold_s = {$tranplot}.hold_s[0, {$tranplot}.recorded - 1]
set wr_singlescale
set wr_vecnames
wrdata levels.txt pavs_w pout_w pout_early_w hold_s
.endc
.end
