rom16x16 wake sequence bench: a read requested inside a short power-down
* Power up and read word 15 (0x0000), power down from 30 ns to 70 ns, and request word 0 (0xFFFF)
* with EN 20 ns into the power-down. The requested word must be on Q within the wake time of PD
* falling, so every Q rises from its clamped low level.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 pwl(0 0 30n 0 30.05n {vdd} 69.975n {vdd} 70.025n 0)
Ven en 0 pwl(0 0 20n 0 20.05n {vdd} 22n {vdd} 22.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0)
Va0 a0 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Va1 a1 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Va2 a2 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Va3 a3 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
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
tran 20p 85n
let half = 0.5*v(vdd)[length(v(vdd))-1]

* the last Q to rise after PD falls, each Q's last rise so that a glitch cannot count
meas tran release when v(pd)=half fall=1 from=60n
let last = 0
let settled = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran valid when v(q$bit)=half rise=last from=70n
  meas tran final find v(q$bit) at=85n
  let last = max(last, valid)
  let settled = settled and (final gt half)
end
if settled
  let wake_short_pd_ns = (last - release)*1e9
  print wake_short_pd_ns
else
  echo a Q did not end high after the wake
end
.endc
.end
