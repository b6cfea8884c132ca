* CONTROL FRAGMENT: LOOP GAIN OF THE HELD STATES
* Included inside the .control block of loop_fast.sp and loop_slow.sp, which set phase_start (the
* starting level of p1 p1e p2 pr pre mode) and ac_stop (the top of the AC sweep) first.
* Needs: holds.inc and a hold_* phase file with the schedules azc, azo and amp.
set wr_singlescale
set wr_vecnames

* HELD STATES
* The fifth sample stops and every phase holds, at tick 3 (azc, auto-zero with PR closed), tick 7
* (azo, auto-zero with the nested path live) or tick 15 (amp, amplification), so the circuit settles there.
set states = ( azc azo amp )
let k = 1
while k <= $#states
  set state = $states[$&k]
  foreach other $states
    alterparam sel_$other=0
  end
  alterparam sel_$state=1
  reset
  tran 0.1n $&t_end
.include hold_pin.inc

  * DIFFERENTIAL LOOP
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  ac dec 20 10k $ac_stop
  let tv = -(v(aop)-v(aon))/(v(outp)-v(outn))
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 20 10k $ac_stop
  let ir = i(vinjp)-i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  * A held state whose operating point is not the transient's gives no loop data.
  if $gap_ok
    wrdata loop_{$state}_dm.dat tv ti
  else
    echo "note: operating point of $state is $gap_mv mV from the transient, no dm loop data"
  end

  * COMMON-MODE LOOP
  alter iinjp ac = 0
  alter iinjn ac = 0
  alter vinjp ac = 0.5
  alter vinjn ac = 0.5
  ac dec 20 10k $ac_stop
  let tv = -(v(aop)+v(aon))/(v(outp)+v(outn))
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = 0.5
  ac dec 20 10k $ac_stop
  let ir = i(vinjp)+i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  * A held state whose operating point is not the transient's gives no loop data.
  if $gap_ok
    wrdata loop_{$state}_cm.dat tv ti
  else
    echo "note: operating point of $state is $gap_mv mV from the transient, no cm loop data"
  end

.include hold_release.inc
  let k = k + 1
end
