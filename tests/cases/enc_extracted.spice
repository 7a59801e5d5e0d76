* the same core as extracted: devices renumbered, drains and sources as drawn
.subckt core IN OUT VDD VSS
X0 VSS IN xamp_mid VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
X1 xnet_inner xnet_gate IN VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
X2 xamp_mid IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
X3 OUT xamp_bias VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=2
X4 VSS xnet_gate xnet_inner VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=20
X5 xamp_mid VDD OUT VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.6 as=0.4 ps=3.6 w=3 l=0.5
X6 xnet_gate VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=4 l=0.5
C0 IN VSS 5f
.ends core
