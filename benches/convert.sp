Ludix convert: one conversion at VIN after release from power-down
.include ../ip/core.sp
.include ../ip/nring.sp
.include ../ip/pring.sp
.include ../ip/buf.sp
.include ../ip/hdr.sp
.include clock_load.sp

.include system_supply.sp

* input held at VIN from the start
vsrc vsrc 0 {vin}

.include system_macro.sp

.save v(ready) v(ovr)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* as in the system bench
.options method=gear

.control
set num_threads=1
set xtrtol=7
set numdgt=12

* The run pauses every 100 ns to log its time, which make convert shows.
* signoff's .spiceinit sets norefvalue, and unset cannot clear it, so
* ngspice's own progress line is never printed.
let stop_time = 3.45e-6
let mark = 100e-9
stop when time > $&mark
tran 1n $&stop_time
while mark < stop_time
  let mark_us = mark * 1e6
  echo "progress $&mark_us us"
  delete all
  let mark = mark + 100e-9
  stop when time > $&mark
  resume
end

linearize v(ready) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata convert.txt v(ready) v(ovr) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
