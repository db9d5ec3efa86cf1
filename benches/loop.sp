loop: OTA loop gain in its own biquad network, both switch states
* ==============================================================================
* loop.sp  --  loop gain of every OTA in its biquad, both switch states
* ==============================================================================
* Eight cases: each OTA of each biquad, in its transfer phase and in its hold
* phase, with the loop broken at its inputs. Every case is a biquad of its
* own, so no injection reaches another case.

.include spice/biquad_core.spice
.include benches/fixtures.spice

Vdd     vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Cases: biquad, OTA, phase
* ------------------------------------------------------------------------------

* OTA1 transfers on P1, OTA2 on P2
Xb1t1 vdd 0 loopbiquad biquad=1 ph1=1
Xb1h1 vdd 0 loopbiquad biquad=1 ph1=0
Xb1t2 vdd 0 loopbiquad biquad=1 ph1=0
Xb1h2 vdd 0 loopbiquad biquad=1 ph1=1
Xb2t1 vdd 0 loopbiquad biquad=2 ph1=1
Xb2h1 vdd 0 loopbiquad biquad=2 ph1=0
Xb2t2 vdd 0 loopbiquad biquad=2 ph1=0
Xb2h2 vdd 0 loopbiquad biquad=2 ph1=1

.control
set num_threads=1
set first = ( xb1t1 xb1h1 xb2t1 xb2h1 )
set second = ( xb1t2 xb1h2 xb2t2 xb2h2 )

* ------------------------------------------------------------------------------
* Four AC runs: voltage and current injection, CMFB node and output drives
* ------------------------------------------------------------------------------

foreach k 1 2
  if $k = 1
    set cases = ( $first )
  else
    set cases = ( $second )
  end
  foreach c $cases
    alter @v.{$c}.xbrk{$k}.vinjp[acmag] = 0.5
    alter @v.{$c}.xbrk{$k}.vinjn[acmag] = -0.5
  end
end
ac dec 20 100 1e10
foreach k 1 2
  if $k = 1
    set cases = ( $first )
  else
    set cases = ( $second )
  end
  foreach c $cases
    alter @v.{$c}.xbrk{$k}.vinjp[acmag] = 0
    alter @v.{$c}.xbrk{$k}.vinjn[acmag] = 0
    alter @i.{$c}.xbrk{$k}.iinjp[acmag] = 0.5
    alter @i.{$c}.xbrk{$k}.iinjn[acmag] = -0.5
  end
end
ac dec 20 100 1e10
foreach k 1 2
  if $k = 1
    set cases = ( $first )
  else
    set cases = ( $second )
  end
  foreach c $cases
    alter @i.{$c}.xbrk{$k}.iinjp[acmag] = 0
    alter @i.{$c}.xbrk{$k}.iinjn[acmag] = 0
    alter c.{$c}.xbrk{$k}.ccmt = 1
    alter @v.{$c}.xbrk{$k}.vcmt[acmag] = 1
  end
end
ac dec 20 100 1e10
foreach k 1 2
  if $k = 1
    set cases = ( $first )
  else
    set cases = ( $second )
  end
  foreach c $cases
    alter c.{$c}.xbrk{$k}.ccmt = 1e-18
    alter @v.{$c}.xbrk{$k}.vcmt[acmag] = 0
    alter c.{$c}.xbrk{$k}.ccop = 1
    alter c.{$c}.xbrk{$k}.ccon = 1
    alter @v.{$c}.xbrk{$k}.vcmo[acmag] = 1
  end
end
ac dec 20 100 1e10

* ------------------------------------------------------------------------------
* Margins of each case
* ------------------------------------------------------------------------------

* Vectors live in the plot that made them: the worst margins stay in ac4.
setplot ac4
let pm_worst = 1000
let cm_worst = 1000
set failed = 0
foreach k 1 2
  if $k = 1
    set cases = ( $first )
    set sp = x1p
    set sn = x1n
    set bp = i1p
    set bn = i1n
    set op = outp
    set on = outn
  else
    set cases = ( $second )
    set sp = x2p
    set sn = x2n
    set bp = i2p
    set bn = i2n
    set op = v2p
    set on = v2n
  end
  foreach c $cases

    * differential: Middlebrook's voltage and current ratios
    setplot ac1
    let tv = -(v({$c}.{$sp}) - v({$c}.{$sn})) / (v({$c}.{$bp}) - v({$c}.{$bn}))
    setplot ac2
    let iy = i(v.{$c}.xbrk{$k}.vinjp) - i(v.{$c}.xbrk{$k}.vinjn)
    let ti = iy / (1 - iy)
    let tt = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
    let tmag = db(tt)
    let tph = cph(tt)*180/pi
    let ugf = -1
    let phu = 1000
    meas ac ugf when tmag=0 cross=1
    meas ac phu find tph at=ugf
    let a0 = tmag[0]
    if ugf > 0 and phu < 999
      let pmcase = 180 + phu
      let ugfm = ugf/1e6
      echo "ugf_mhz_{$c}_ota{$k} = $&ugfm"
      echo "a0_loop_db_{$c}_ota{$k} = $&a0"
      echo "pm_deg_{$c}_ota{$k} = $&pmcase"
      setplot ac4
      if ac2.pmcase < pm_worst
        let pm_worst = ac2.pmcase
      end
    else
      echo "loop: no crossover in case {$c}"
      set failed = 1
    end

    * common mode: forward gain from the CMFB node, return from the outputs
    setplot ac3
    let gfw = -((v({$c}.{$op}) + v({$c}.{$on}))/2)
    setplot ac4
    let hret = v({$c}.xcore.xota{$k}.cmfb) / ((v({$c}.{$op}) + v({$c}.{$on}))/2)
    let tc = ac3.gfw*hret
    let cmag = db(tc)
    let cphs = cph(tc)*180/pi
    let ugfc = -1
    let phc = 1000
    meas ac ugfc when cmag=0 cross=1
    meas ac phc find cphs at=ugfc
    let a0c = cmag[0]
    if ugfc > 0 and phc < 999
      let cpm = 180 + phc
      let ugfcm = ugfc/1e6
      echo "cm_ugf_mhz_{$c}_ota{$k} = $&ugfcm"
      echo "cm_a0_loop_db_{$c}_ota{$k} = $&a0c"
      echo "cm_pm_deg_{$c}_ota{$k} = $&cpm"
      if cpm < cm_worst
        let cm_worst = cpm
      end
    else
      echo "loop: no common-mode crossover in case {$c}"
      set failed = 1
    end
  end
end

* the worst margins only when every case crossed
setplot ac4
if $failed = 0
  echo "pm_deg = $&pm_worst"
  echo "cm_pm_deg = $&cm_worst"
end
.endc
.end
