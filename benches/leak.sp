rom16x16 leak bench: supply current in power-down at DC
* PD high, EN and A low; the current into VDD is the header's off-current plus the always-on part
Vdd vdd 0 {vdd}
Vpd pd 0 {vdd}
Ven en 0 0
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
op
let pd_na = -i(vdd)*1e9
let vddi_mv = v(xdut.vddi)*1e3
print pd_na vddi_mv
.endc
.end
