* itadeg loops: follower and common-mode loop margins by double injection
.param vdd=3.3 vcm=1.3 cgnd=0

.include ../cells/itadeg.spice
.include ../cells/itadeg_core.spice
.include ../cells/itadeg_transfer.spice
.include ../cells/itadeg_cmfb.spice
.include ../cells/itadeg_output.spice
.include ../cells/itadeg_bias.spice

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
ven EN 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})

* bridge source, zero differential
vp sp 0 dc {vcm}
vn sn 0 dc {vcm}
rsp sp INP 1k
rsn sn INN 1k

* ADC load, with the sampling capacitors' share from each output to ground
rl OUTP OUTN 20k
cl OUTP OUTN 2p
cgp OUTP 0 {cgnd}
cgn OUTN 0 {cgnd}

* leaf blocks wired as in the top level, with FPD-FP, FND-FN and VCMFB split at the breaks
xcore VDD 0 INP INN XP XN FPC FNC FP FN GP GN OP ON MID VBNF VBP VBN2 ENI ENB itadeg_core
xtransfer VDD 0 GP GN OP ON VCMFB VBNF VBP VBN3 ENB itadeg_transfer
xcmfb VDD 0 OUTP OUTN VCMFBC MID VBP ENB itadeg_cmfb
xoutput VDD 0 OP ON OUTP OUTN VBN ENB itadeg_output
xbias VDD 0 EN ENI ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias

* injection at each break, plus terminal on the probed net
vtian_inp FP FPC dc 0 ac 0
itian_inp 0 FP dc 0 ac 0
vtian_inn FN FNC dc 0 ac 0
itian_inn 0 FN dc 0 ac 0
vtian_cm VCMFB VCMFBC dc 0 ac 0
itian_cm 0 VCMFB dc 0 ac 0

* check that the reference runs and both followers sit in range
.control
* forbid the transient fallback of a failed operating point
optran 1 1 1 0 0 0
op
let vbn_ok = 0
let vbn_ok = v(vbn) gt 0.4
let f_ok = 0
let f_ok = v(fp) gt 0.2 and v(fp) lt 1.2 and v(fn) gt 0.2 and v(fn) lt 1.2
echo loops: bias point vbn $&v(vbn) fp $&v(fp) fn $&v(fn) vcmfb $&v(vcmfb)
if vbn_ok eq 0 or f_ok eq 0
  echo loops: amplifier not biased so the run is void
  quit 1
end
destroy
.endc

* Tian's double injection (Tian, Visvanathan, Hantgan and Kundert, Striving for
* Small-Signal Stability). T is the return ratio, positive at DC for a negative
* feedback loop, so the phase margin is 180 degrees plus its phase at |T| = 1.
* The follower pair's common and differential modes come from the same runs by
* superposition: injecting at both breaks with signs (1, s) gives, in the mode
* coordinate (a + s b)/2, the sum of the own-side terms plus s times the cross terms.
.control
* forbid the transient fallback of a failed operating point
optran 1 1 1 0 0 0

* bias point
op
let opsize = 0
let opsize = length(v(fp))
if opsize lt 1
  echo loops: no operating point so the run is void
  quit 1
end
destroy

* voltage and current injection at each break, plots kept for the pair modes
set vplots = ( )
set iplots = ( )
foreach loop inp inn cm
  alter vtian_$loop acmag = 1
  ac dec 100 10 10g
  alter vtian_$loop acmag = 0
  set vplots = ( $vplots $curplot )
  alter itian_$loop acmag = 1
  ac dec 100 10 10g
  alter itian_$loop acmag = 0
  set iplots = ( $iplots $curplot )
end

set loops = ( inp inn cm pcm pdm )
foreach k 1 2 3 4 5
  set loop = $loops[$k]

  * return ratio of one break, or of a pair mode
  if $k le 3
    set probes = ( fp fn vcmfb )
    set probe = $probes[$k]
    set vrun = $vplots[$k]
    set irun = $iplots[$k]
    let v1 = {$vrun}.v($probe)
    let i1 = {$vrun}.i(vtian_$loop)
    let v2 = {$irun}.v($probe)
    let i2 = {$irun}.i(vtian_$loop)
  else
    let s = 1
    if $k eq 5
      let s = -1
    end
    set vp = $vplots[1]
    set vn = $vplots[2]
    set ip = $iplots[1]
    set in = $iplots[2]
    let v1 = ({$vp}.v(fp) + {$vn}.v(fn) + s*({$vn}.v(fp) + {$vp}.v(fn)))/2
    let i1 = ({$vp}.i(vtian_inp) + {$vn}.i(vtian_inn) + s*({$vn}.i(vtian_inp) + {$vp}.i(vtian_inn)))/2
    let v2 = ({$ip}.v(fp) + {$in}.v(fn) + s*({$in}.v(fp) + {$ip}.v(fn)))/2
    let i2 = ({$ip}.i(vtian_inp) + {$in}.i(vtian_inn) + s*({$in}.i(vtian_inp) + {$ip}.i(vtian_inn)))/2
  end
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * void the run unless both injections reached the probe
  let npts = 0
  let npts = length(tph)
  if npts lt 2
    echo loops: $loop has no probe vectors so the run is void
    quit 1
  end
  if vecmax(mag(i1)) le 0 or vecmax(mag(v2)) le 0
    echo loops: $loop injection missing so the run is void
    quit 1
  end

  * check sign and gain at the lowest frequency
  if abs(tph[0]) gt 45
    echo loops: $loop reads with the wrong sign so the run is void
    quit 1
  end
  if tdb[0] le 0
    echo loops: $loop has no gain above 1 so the run is void
    quit 1
  end

  * count crossings of 0 dB
  let above = tdb gt 0
  let steps = abs(above[1,npts-1] - above[0,npts-2])
  let crossings = mean(steps)*length(steps)
  if crossings ne 1
    echo loops: $loop crosses 0 dB $&crossings times so the run is void
    quit 1
  end

  * crossover and margin
  let fc_{$loop}_hz = 0
  meas ac fc_{$loop}_hz when tdb=0 fall=1
  let fc = fc_{$loop}_hz
  if fc le 0
    echo loops: $loop crossover not found so the run is void
    quit 1
  end
  let ph_{$loop}_deg = -1000
  meas ac ph_{$loop}_deg find tph at=$&fc
  let phc = ph_{$loop}_deg
  let pm = 180 + phc
  * A phase that rises from DC (an open-loop pole in the right half plane) meets
  * the crossover above +180 degrees, and the margin is its distance past +180.
  if phc gt 0
    let pm = phc - 180
  end
  if pm lt -720
    echo loops: $loop phase at crossover not found so the run is void
    quit 1
  end
  let t0 = tdb[0]
  echo pm_{$loop}_deg = $&pm
  echo t0_{$loop}_db = $&t0
end
.endc
.end
