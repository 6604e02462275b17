* a block with a loop probe left in: check_netlists must reject it
.subckt probed IN OUT VSS
XR1 IN mid VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
Vprobe mid OUT dc 0 ac 0
.ends
