rom16x16 wake sequence bench: a read cut off by power-down leaves no stale request
* Power up, request word 15 (0x0000) at 20 ns and cut the read off with PD 0.5 ns after EN; set
* A to word 0 (0xFFFF) while powered down, release PD at 45 ns, and raise EN 3.05 ns later, 0.7 ns
* after reset was released in the extracted macro at ss_hot. Q must stay clamped low until that
* EN, then show word 0.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 pwl(0 0 20.475n 0 20.525n {vdd} 44.975n {vdd} 45.025n 0)
Ven en 0 pwl(0 0 19.975n 0 20.025n {vdd} 22n {vdd} 22.05n 0 48.025n 0 48.075n {vdd} 50n {vdd} 50.05n 0)
Va0 a0 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
Va1 a1 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
Va2 a2 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
Va3 a3 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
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
tran 20p 65n
let half = 0.5*v(vdd)[length(v(vdd))-1]

* reset released after the wake, and the wake's EN
meas tran release when v(pd)=half fall=1 from=40n
meas tran good when v(xdut.rst)=half fall=last from=45n
meas tran request when v(en)=half rise=1 from=45n

* bits high before the request, and bits not showing word 0 at the end
let early = 0
let wrong = 0
let last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran before find v(q$bit) at=$&request
  meas tran final find v(q$bit) at=65n
  let early = early + (before gt half)
  let wrong = wrong + (final lt half)
end

* time to word 0 on Q, when every bit shows it
if wrong eq 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran valid when v(q$bit)=half rise=last from=45n
    let last = max(last, valid)
  end
  let wake_stale_ns = (last - release)*1e9
  let wake_stale_errors = early
  let en_after_good_ns = (request - good)*1e9
  print wake_stale_ns wake_stale_errors en_after_good_ns
else
  echo Q did not show word 0 at the end
  let wake_stale_errors = early + wrong
  print wake_stale_errors
end
.endc
.end
