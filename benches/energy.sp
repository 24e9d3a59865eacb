rom16x16 energy bench: energy drawn from VDD over one read cycle, with and without the loads' share
* Power up, read word 15, then word 0 (every Q rises) and word 15 (every Q falls), one read each 10 ns
* Each read's window runs from EN rising to the next address change, 9 ns later; the energy
* that the address change draws in the nanosecond before EN is printed on its own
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
tran 10p 49n
let supply = v(vdd)[length(v(vdd))-1]
let half = 0.5*supply
let load = 20e-15*supply*supply
let idrawn = -i(vdd)

* idle current, after the first read has restored everything
meas tran idle_q integ idrawn from=26n to=28.9n
let idle = idle_q/2.9e-9

* each read: charge drawn less idle, loads charged, precharge restored at the end
let total = 0
let internal = 0
let address = 0
let restored = 1
foreach start 30e-9 40e-9
  let stop = $start + 9e-9
  let change = $start - 1e-9
  meas tran drawn integ idrawn from=$start to=$&stop
  meas tran decoded integ idrawn from=$&change to=$start
  let rising = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran before find v(q$bit) at=$start
    meas tran after find v(q$bit) at=$&stop
    let rising = rising + ((before lt half) and (after gt half))
    meas tran mo find v(xdut.mo$bit) at=$&stop
    let restored = restored and (mo gt 0.98*supply)
  end
  meas tran rbl find v(xdut.rbl) at=$&stop
  let restored = restored and (rbl gt 0.98*supply)
  let energy = supply*(drawn - idle*9e-9)
  let total = max(total, energy)
  let internal = max(internal, energy - rising*load)
  let address = max(address, supply*(decoded - idle*1e-9))
end

* refuse a window that ends before precharge has restored the read
if restored
  let read_pj = internal*1e12
  let read_total_pj = total*1e12
  let address_pj = address*1e12
  let idle_ua = idle*1e6
  print read_pj read_total_pj address_pj idle_ua
else
  echo a read window ended before the mux outputs and the replica bitline were restored
end
.endc
.end
