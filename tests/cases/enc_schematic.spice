* schematic of a small core: a two-finger input device and a stacked sink
.subckt amp IN OUT VDD VSS
XINPUT1  mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  W=4 L=0.5
XINPUT2  mid  IN   VSS  VSS  sky130_fd_pr__nfet_01v8  W=4 L=0.5
XLOAD    OUT  bias VDD  VDD  sky130_fd_pr__pfet_01v8  W=2 L=2
XCAS     OUT  VDD  mid  VSS  sky130_fd_pr__nfet_01v8  W=3 L=0.5
.ends amp
.subckt net IN VSS
XSINK1   IN    gate  inner VSS  sky130_fd_pr__nfet_01v8  W=0.5 L=1
XSINK2   inner gate  VSS   VSS  sky130_fd_pr__nfet_01v8  W=0.5 L=20
XCAP     gate  VSS   sky130_fd_pr__cap_mim_m3_1  W=2 L=2
.ends net
.subckt core IN OUT VDD VSS
Xamp  IN OUT VDD VSS  amp
Xnet  IN VSS          net
.ends core
