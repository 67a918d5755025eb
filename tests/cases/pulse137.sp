137 MHz test waveforms for the edge measurement, 50 % and 30 % duty
* regenerate with: cd tests/cases && ngspice -b pulse137.sp
Va a 0 PULSE(0 1.2 1.0n 100p 100p 3.54963503649635n 7.2992700729927n)
Vc c 0 PULSE(0 1.2 2.3n 100p 100p 2.08978102189781n 7.2992700729927n)
Ra a 0 1k
Rc c 0 1k
.control
set num_threads=1
tran 1n 60n
wrdata pulse137.txt v(a) v(c)
.endc
.end
