rom16x16 read bench: access time over reads in which every bit changes
* Power up, read word 15, then word 0 (every Q rises) and word 15 (every Q falls)
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 0
Ven en 0 pulse(0 {vdd} 20n 50p 50p 2n 10n)
Va0 a0 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 39n 0 39.05n {vdd})
Va1 a1 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 39n 0 39.05n {vdd})
Va2 a2 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 39n 0 39.05n {vdd})
Va3 a3 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 39n 0 39.05n {vdd})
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
tran 20p 50n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise_t trig at=30n targ v(q$bit) val=half rise=1
  meas tran fall_t trig at=40n targ v(q$bit) val=half fall=1
  let worst = max(worst, max(rise_t, fall_t))
end
let access_ns = worst*1e9
print access_ns
.endc
.end
