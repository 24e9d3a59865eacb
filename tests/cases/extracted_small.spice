* small extracted netlist for the capacitance parser, written for its tests
.subckt blk WL0 MO0 SAE VSS
X0 MO0 WL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 WL0 VSS 2.5e-15
C1 MO0 WL0 1f
Cw2 xarray_bl3 VSS 0.75e-15
C3 SAE SAE 0.5f
.ends blk
