rom16x16 margin bench: least distance of the sense inputs from their thresholds at the SAE edge
* Power up, read word 0 (0xFFFF, every input falls) at 20 ns and word 15 (0x0000) at 30 ns
* A second transient sweeps all sixteen sense inputs together to find each slice's switching threshold
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 0
Ven en 0 pulse(0 {vdd} 20n 50p 50p 2n 10n)
Va0 a0 0 pwl(0 0 29n 0 29.05n {vdd})
Va1 a1 0 pwl(0 0 29n 0 29.05n {vdd})
Va2 a2 0 pwl(0 0 29n 0 29.05n {vdd})
Va3 a3 0 pwl(0 0 29n 0 29.05n {vdd})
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

* Sweep sources, joined to the sense inputs and VDDI only for the threshold sweep
Vsweep sweep 0 pwl(0 {0.6*vdd} 1n {0.6*vdd} 9n {0.25*vdd})
Vhold hold 0 {vdd}
Rs0 xdut.mo0 sweep 1e15
Rs1 xdut.mo1 sweep 1e15
Rs2 xdut.mo2 sweep 1e15
Rs3 xdut.mo3 sweep 1e15
Rs4 xdut.mo4 sweep 1e15
Rs5 xdut.mo5 sweep 1e15
Rs6 xdut.mo6 sweep 1e15
Rs7 xdut.mo7 sweep 1e15
Rs8 xdut.mo8 sweep 1e15
Rs9 xdut.mo9 sweep 1e15
Rs10 xdut.mo10 sweep 1e15
Rs11 xdut.mo11 sweep 1e15
Rs12 xdut.mo12 sweep 1e15
Rs13 xdut.mo13 sweep 1e15
Rs14 xdut.mo14 sweep 1e15
Rs15 xdut.mo15 sweep 1e15
Rhold xdut.vddi hold 1e15
.control
tran 20p 34n
let supply = v(vdd)[length(v(vdd))-1]
let half = 0.5*supply

* sense inputs and VDDI at each read's SAE edge
let falling = vector(16)
let steady = vector(16)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first find v(xdut.mo$bit) when v(xdut.sae)=half rise=1 from=20n
  meas tran second find v(xdut.mo$bit) when v(xdut.sae)=half rise=1 from=30n
  let falling[$bit] = first
  let steady[$bit] = second
end
meas tran vddi_sae find v(xdut.vddi) when v(xdut.sae)=half rise=1 from=20n
let held = vddi_sae

* join the sweep at VDDI's level at the first SAE edge, with VDD held at its final value
alter @vdd[pwl] = [ 0 $&supply 1e-9 $&supply ]
alter vhold dc = $&held
alter rhold = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rs$bit = 1
end
tran 10p 10n

* each slice's threshold, where its sense node crosses its input
let least = 10
let thresholds = vector(16)
let bit = 0
foreach node xdut.xsense0.sn xdut.xsense1.sn xdut.xsense2.sn xdut.xsense3.sn xdut.xsense4.sn xdut.xsense5.sn xdut.xsense6.sn xdut.xsense7.sn xdut.xsense8.sn xdut.xsense9.sn xdut.xsense10.sn xdut.xsense11.sn xdut.xsense12.sn xdut.xsense13.sn xdut.xsense14.sn xdut.xsense15.sn
  meas tran threshold find v(sweep) when v($node)=v(sweep) cross=1 from=1n
  let reads_one = threshold - tran1.falling[bit]
  let reads_zero = tran1.steady[bit] - threshold
  let least = min(least, min(reads_one, reads_zero))
  let thresholds[bit] = threshold
  let bit = bit + 1
end
let sense_margin_mv = least*1e3
let vddi_sae_mv = tran1.vddi_sae*1e3
print sense_margin_mv vddi_sae_mv
.endc
.end
