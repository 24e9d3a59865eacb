rom16x16 wake sequence bench: a wake with no EN must leave only leakage
* Power up and read word 0, then take the idle current after that read as the reference; power
* down from 45 ns to 65 ns and wake with EN low. The current 20 ns after VDDI is good (reset
* released) must be leakage only: no read may start and no Q driver may fight its clamp.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 pwl(0 0 45n 0 45.05n {vdd} 64.975n {vdd} 65.025n 0)
Ven en 0 pwl(0 0 20n 0 20.05n {vdd} 22n {vdd} 22.05n 0)
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Xdut a0 a1 a2 a3 en pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rom16x16
C0 q0 0 20f
C1 q1 0 20f
C2 q2 0 20f
C3 q3 0 20f
C4 q4 0 20f
C5 q5 0 20f
C6 q6 0 20f
C7 q7 0 20f
C8 q8 0 20f
C9 q9 0 20f
C10 q10 0 20f
C11 q11 0 20f
C12 q12 0 20f
C13 q13 0 20f
C14 q14 0 20f
C15 q15 0 20f
.control
tran 20p 95n
let half = 0.5*v(vdd)[length(v(vdd))-1]

* idle current after the read of word 0
meas tran read_idle avg i(vdd) from=38n to=43n

* reset released after the wake, then the idle current 20 ns on
meas tran good when v(xdut.rst)=half fall=last from=65n
let start = good + 20n
let stop = good + 25n
meas tran wake_idle avg i(vdd) from=$&start to=$&stop

* every Q must still be clamped low
let high = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran final find v(q$bit) at=$&stop
  let high = high + (final gt half)
end
if (stop lt 95n) and (high eq 0) and (read_idle lt 0)
  let idle_after_wake_na = -wake_idle*1e9
  let idle_after_read_na = -read_idle*1e9
  let idle_after_wake_ratio = wake_idle/read_idle
  let good_after_release_ns = (good - 65n)*1e9
  print idle_after_wake_na idle_after_read_na idle_after_wake_ratio good_after_release_ns
else
  echo reset was not released in time, a Q was high, or no current flowed after the read
  print high
end
.endc
.end
