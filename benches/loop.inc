* CONTROL FRAGMENT: LOOP GAINS OF THE HELD STATES
* Included inside the .control block of loop_fast.sp and loop_slow.sp, which set phase_start (the
* starting level of each phase), ac_stop (the top of the AC sweep) and mode_offset (0 fast, 1 slow) first.
* Needs: holds.inc and a hold_* phase file with the schedules azc, azo and amp.
set wr_singlescale
set wr_vecnames

* HELD STATES
* The third sample stops and every phase holds, at tick 3 (azc, auto-zero with PR restoring), tick 7
* (azo, auto-zero with the nested path live) or tick 15 (amplification), so the circuit rests there. The
* amplification phase is held at differential outputs of 0 (amp), +1 V (ampp) and -1 V (ampn).
set states = ( azc azo amp ampp ampn )
set schedules = ( azc azo amp amp amp )
set inputs = ( 0 0 0 0.5 -0.5 )
set indices = ( 1 3 5 5 5 )
let k = 1
while k <= $#states
  set state = $states[$&k]
  set schedule = $schedules[$&k]
  foreach other azc azo amp
    alterparam sel_$other=0
  end
  alterparam sel_$schedule=1
  alterparam vin=$inputs[$&k]
  let index_now = $indices[$&k] + $mode_offset
  set hold_index = $&index_now
  reset
  * Steps of up to 2 ns with Gear's rule (set in the deck) read the three margins at tt, ss_cold and
  * ff_cold within 0.9 deg of trapezoidal steps of up to 0.5 ns; with trapezoidal steps of up to 5 ns
  * the slow-mode held states failed the hold check.
  tran 0.5n $&t_end 0 2n
  set tran_stop = $&t_end
  let vod_held = v(outp)[length(time)-1] - v(outn)[length(time)-1]
  let vid_held = v(inp)[length(time)-1] - v(inn)[length(time)-1]
  echo "vod_held = $&vod_held"
  echo "vid_held = $&vid_held"
.include hold_pin.inc

  * DIFFERENTIAL LOOP
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  ac dec 20 10 $ac_stop
  let tv = -(v(aop)-v(aon))/(v(outp)-v(outn))
  let beta = mag((v(xdut.tp)-v(xdut.tn))/(v(outp)-v(outn)))
  meas ac feedback_factor find beta at=1e6
  echo "feedback_factor_{$state} = $&feedback_factor"
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 20 10 $ac_stop
  let ir = i(vinjp)-i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  let held = 0*ti + $gap_ok
  wrdata loop_{$state}_dm.dat tv ti held
  alter iinjp ac = 0
  alter iinjn ac = 0

  * OUTPUT COMMON-MODE LOOP
  alter vinjp ac = 0.5
  alter vinjn ac = 0.5
  ac dec 20 10 $ac_stop
  let tv = -(v(aop)+v(aon))/(v(outp)+v(outn))
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = 0.5
  ac dec 20 10 $ac_stop
  let ir = i(vinjp)+i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  let held = 0*ti + $gap_ok
  wrdata loop_{$state}_cm.dat tv ti held
  alter iinjp ac = 0
  alter iinjn ac = 0

  * FIRST-STAGE COMMON-MODE LOOP
  alter vinjt ac = 1
  ac dec 20 10 $ac_stop
  let tv = -v(cmtc)/v(cmtg)
  set voltage_plot = $curplot
  alter vinjt ac = 0
  alter iinjt ac = 1
  ac dec 20 10 $ac_stop
  let ir = i(vinjt)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  let held = 0*ti + $gap_ok
  wrdata loop_{$state}_ct.dat tv ti held
  alter iinjt ac = 0

.include hold_release.inc
  let k = k + 1
end
