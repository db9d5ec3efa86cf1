booster: regulated-cascode loop gain of every OTA in its biquad, both switch states
* ==============================================================================
* booster.sp  --  loop gain of each cascode booster in its biquad
* ==============================================================================

.include build/spice/biquad_core_break.spice
.include benches/fixtures.spice

Vdd     vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Cases: biquad, OTA, phase
* ------------------------------------------------------------------------------

* OTA1 transfers on P1, OTA2 on P2
Xb1t1 vdd 0 boosterbiquad biquad=1 ph1=1
Xb1h1 vdd 0 boosterbiquad biquad=1 ph1=0
Xb1t2 vdd 0 boosterbiquad biquad=1 ph1=0
Xb1h2 vdd 0 boosterbiquad biquad=1 ph1=1
Xb2t1 vdd 0 boosterbiquad biquad=2 ph1=1
Xb2h1 vdd 0 boosterbiquad biquad=2 ph1=0
Xb2t2 vdd 0 boosterbiquad biquad=2 ph1=0
Xb2h2 vdd 0 boosterbiquad biquad=2 ph1=1

.control
set num_threads=1
set first = ( xb1t1 xb1h1 xb2t1 xb2h1 )
set second = ( xb1t2 xb1h2 xb2t2 xb2h2 )

* ------------------------------------------------------------------------------
* Four AC runs: voltage, then current, on the P side, then the N side
* ------------------------------------------------------------------------------

* ac1 and ac2 hold side P, ac3 and ac4 side N
foreach run 1 2 3 4
  if $run < 3
    set s = p
  else
    set s = n
  end
  foreach k 1 2
    if $k = 1
      set cases = ( $first )
    else
      set cases = ( $second )
    end
    foreach c $cases
      alter @v.{$c}.xbst{$k}p.vinj[acmag] = 0
      alter @v.{$c}.xbst{$k}n.vinj[acmag] = 0
      alter @i.{$c}.xbst{$k}p.iinj[acmag] = 0
      alter @i.{$c}.xbst{$k}n.iinj[acmag] = 0
      if $run = 1 or $run = 3
        alter @v.{$c}.xbst{$k}{$s}.vinj[acmag] = 1
      else
        alter @i.{$c}.xbst{$k}{$s}.iinj[acmag] = 1
      end
    end
  end
  ac dec 20 100 1e10
end

* ------------------------------------------------------------------------------
* Margins of each booster
* ------------------------------------------------------------------------------

* worst figures as variables, because vectors live in the plot that made them
set pm_worst = 1000
set ugf_lowest = 1e30
set failed = 0
foreach side 1 2
  if $side = 1
    set s = p
    set pv = ac1
    set pc = ac2
  else
    set s = n
    set pv = ac3
    set pc = ac4
  end
  foreach k 1 2
    if $k = 1
      set cases = ( $first )
    else
      set cases = ( $second )
    end
    foreach c $cases

      * Middlebrook's voltage and current ratios at the booster input
      setplot $pv
      let tv = -v({$c}.xcore.xota{$k}.f{$s}) / v({$c}.sense{$k}{$s})
      setplot $pc
      let iy = i(v.{$c}.xbst{$k}{$s}.vinj)
      let ti = iy / (1 - iy)
      let tt = ({$pv}.tv*ti - 1) / ({$pv}.tv + ti + 2)
      let tmag = db(tt)
      let tph = cph(tt)*180/pi
      let ugf = -1
      let phu = 1000
      meas ac ugf when tmag=0 fall=last
      meas ac phu find tph at=ugf
      let a0 = tmag[0]
      if ugf > 0 and phu < 999
        let pmcase = 180 + phu
        let ugfm = ugf/1e6
        echo "booster_ugf_mhz_{$c}_ota{$k}{$s} = $&ugfm"
        echo "booster_a0_loop_db_{$c}_ota{$k}{$s} = $&a0"
        echo "booster_pm_deg_{$c}_ota{$k}{$s} = $&pmcase"
        if pmcase < $pm_worst
          set pm_worst = $&pmcase
        end
        if ugfm < $ugf_lowest
          set ugf_lowest = $&ugfm
        end
      else
        echo "booster: no crossover in case {$c}, OTA{$k} side {$s}"
        set failed = 1
      end
    end
  end
end

* the worst figures only when every booster crossed
if $failed = 0
  echo "booster_pm_deg = $pm_worst"
  echo "booster_ugf_mhz = $ugf_lowest"
end
.endc
.end
