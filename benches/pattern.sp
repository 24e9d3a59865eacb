rom16x16 pattern bench: every word of the CI image read once at the stated cycle time
* Written by benches/make_pattern.py from tests/cases/rom16x16_ci.hex; cycle 5 ns
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 0
Ven en 0 pulse(0 {vdd} 20n 50p 50p 2n 5n 16)
Va0 a0 0 pwl(0 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0 34n 0 34.05n {vdd} 39n {vdd} 39.05n 0 44n 0 44.05n {vdd} 49n {vdd} 49.05n 0 54n 0 54.05n {vdd} 59n {vdd} 59.05n 0 64n 0 64.05n {vdd} 69n {vdd} 69.05n 0 74n 0 74.05n {vdd} 79n {vdd} 79.05n 0 84n 0 84.05n {vdd} 94n {vdd} 94.05n 0)
Va1 a1 0 pwl(0 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0 39n 0 39.05n {vdd} 49n {vdd} 49.05n 0 59n 0 59.05n {vdd} 69n {vdd} 69.05n 0 79n 0 79.05n {vdd} 89n {vdd} 89.05n 0 94n 0 94.05n {vdd})
Va2 a2 0 pwl(0 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0 29n 0 29.05n {vdd} 34n {vdd} 34.05n 0 49n 0 49.05n {vdd} 69n {vdd} 69.05n 0 89n 0 89.05n {vdd})
Va3 a3 0 pwl(0 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0 29n 0 29.05n {vdd} 34n {vdd} 34.05n 0 69n 0 69.05n {vdd})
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
tran 50p 100n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let errors = 0
* word 15 = 0x0000, sampled at 24.5 ns
compose expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=24.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 0 = 0xFFFF, sampled at 29.5 ns
compose expected values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=29.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 12 = 0x5555, sampled at 34.5 ns
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=34.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 1 = 0xAAAA, sampled at 39.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=39.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 2 = 0xAAAA, sampled at 44.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=44.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 3 = 0x5555, sampled at 49.5 ns
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=49.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 4 = 0x5555, sampled at 54.5 ns
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=54.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 5 = 0xAAAA, sampled at 59.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=59.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 6 = 0x00FF, sampled at 64.5 ns
compose expected values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=64.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 7 = 0x0F0F, sampled at 69.5 ns
compose expected values 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=69.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 8 = 0x3333, sampled at 74.5 ns
compose expected values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=74.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 9 = 0x5555, sampled at 79.5 ns
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=79.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 10 = 0xAAAA, sampled at 84.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=84.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 11 = 0x5555, sampled at 89.5 ns
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=89.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 13 = 0xAAAA, sampled at 94.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=94.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
* word 14 = 0xAAAA, sampled at 99.5 ns
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q find v(q$bit) at=99.5n
  let got = q gt half
  let errors = errors + abs(got - expected[$bit])
end
print errors
.endc
.end
