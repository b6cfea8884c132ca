goaz closed-loop gain across the input range, fast mode
.param vdd=1.8 vcm=0.9 iref=10u
* Input common mode vcm+vic and source impedance rin of each input; signoff sim --at moves them
.param vic=0 rin=100
.include ../spice/stage.spice
.include fixture.inc
.include phases/function_fast.inc
.csparam t_end={t_end}
.csparam t_first={t_p1_1}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
* The sources of the phase file swing about VCM; vic lifts both.
vicp inp_level inp_source dc {vic}
rinp inp_level inp {rin}
vicn inn_level inn_source dc {vic}
rinn inn_level inn {rin}

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
save outp outn inp inn
tran 0.5n $&t_end
let vod = v(outp)-v(outn)

* SAMPLES AFTER THE FIRST TWO
* Each output is read at the capture instant, 5 ns before P2 falls, against the input held in that
* sample's P1.

let k = 2
while k < 10
  let t_out = t_first + k*200e-9 + 185e-9
  let t_in = t_first + k*200e-9 + 85e-9
  meas tran vout find vod at=$&t_out
  meas tran in_p find v(inp) at=$&t_in
  meas tran in_n find v(inn) at=$&t_in
  let gain = vout/(in_p-in_n)
  echo "gain = $&gain"
  let k = k + 1
end
.endc
.end
